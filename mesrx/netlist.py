from pathlib import Path


class NetlistError(Exception):
    """A cell file that cannot be read or a subcircuit that is not defined."""


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(paths):
    """Map of subcircuit name to (ports, instance lines) from the given files."""
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = cells[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current[1].append(words)
    return cells


def instance_parts(words):
    """Name, nets and subcircuit of an instance line."""
    plain = [w for w in words if "=" not in w]
    return plain[0], plain[1:-1], plain[-1]


def devices(cells, top, prefix, top_nets, kind="npn13g2"):
    """Flattened instances of one subcircuit kind below top, with ngspice's hierarchical net names.

    top_nets maps the top's ports to the nets they meet in the bench.
    """
    if top not in cells:
        raise NetlistError(f"subcircuit {top} is not defined")
    ports, lines = cells[top]
    if len(ports) != len(top_nets):
        raise NetlistError(f"{top} has {len(ports)} ports, {len(top_nets)} nets given")
    mapping = dict(zip(ports, top_nets))

    def net(name):
        return mapping.get(name, f"{prefix}.{name}")

    found = []
    for words in lines:
        name, nets, cell = instance_parts(words)
        path = f"{prefix}.{name}"
        if cell == kind:
            found.append((path, [net(n) for n in nets]))
        elif cell in cells:
            found += devices(cells, cell, path, [net(n) for n in nets], kind)
    return found


def ground(name):
    """ngspice's name for a net, with the bench's ground as 0."""
    return "0" if name in ("0", "gnd") else name


def hbt_terminals(paths, top, instance, nets):
    """Collector, base and emitter nets of every npn13G2 below a top instance, from the given netlist files."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise NetlistError("no netlist files given")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise NetlistError(f"netlist files missing: {missing}")
    cells = read_subcircuits(paths)
    return [(path, ground(c), ground(b), ground(e)) for path, (c, b, e, *_) in devices(cells, top, instance, nets)]
