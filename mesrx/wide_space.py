"""Space beside wide metal, notches included (rules M1.e, M1.f, Mn.e and Mn.f).

The kit's KLayout deck measures these rules between separate shapes only, so a
slot cut into one shape beside a wide line passes it. This check measures every
space and notch and keeps those that face wide metal over the rule's run.
"""
import json
import os
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def kit_rules():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    with open(path) as handle:
        values = json.load(handle)["drc_rules"]
    rules = []
    for metal in METALS:
        prefix = "M1" if metal == "Metal1" else "Mn"
        for letter in "ef":
            key = f"{prefix}_{letter}"
            rules.append((f"M{metal[-1]}.{letter}", metal, values[key], values[key + "_w"], values[key + "_cr"]))
    return rules


def wide_space(region, dbu, space, width, run):
    """Edge pairs closer than space over more than run, one side on metal wider than width."""
    to_dbu = lambda um: int(round(um / dbu))
    region = region.merged()
    half = to_dbu(width / 2)
    wide_edges = region.sized(-half).sized(half).edges()
    pairs = region.space_check(to_dbu(space), False, db.Metrics.Projection, None, to_dbu(run) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]) & wide_edges
            if beside.length() > to_dbu(run):
                found.append(pair)
                break
    return found


def check(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    indexes = {metal: layout.find_layer(*number) for metal, number in METALS.items()}
    if all(index is None for index in indexes.values()):
        raise ValueError(f"{gds} holds no Metal1 to Metal5")
    misses = []
    for name, metal, space, width, run in kit_rules():
        if indexes[metal] is None:
            continue
        region = db.Region(top.begin_shapes_rec(indexes[metal]))
        for pair in wide_space(region, layout.dbu, space, width, run):
            box = pair.bbox().to_dtype(layout.dbu)
            gap = pair.distance() * layout.dbu
            misses.append(f"{name}: {gap:.3f} um beside metal wider than {width} um at ({box.center().x:.2f}, {box.center().y:.2f}), limit {space} um")
    return misses


def main():
    if len(sys.argv) != 2 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: python -m mesrx.wide_space LAYOUT.gds (the file must exist)")
    try:
        misses = check(sys.argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"wide_space: {error}")
    for line in misses:
        print(line)
    print(f"wide metal space: {len(misses)} errors in {sys.argv[1]}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
