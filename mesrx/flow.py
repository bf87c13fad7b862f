import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "selftest"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_MINUTES = 30
CORNER_MINUTES = 5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def worst_slack(text, side):
    """Worst slack in ns from OpenSTA's report_worst_slack, side max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"worst slack {side} is not a number: {found[0]}")
    return float(found[0])


def route_violations(text):
    """Violations left by the detailed router: its last count, once routing is complete."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count from the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    return int(counts[-1])


def tail(path, lines=40):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def run_logged(command, log, minutes, env, cwd):
    """Run a command into a log; a failure or a time-out raises FlowError with the log's end."""
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                  timeout=minutes * 60, start_new_session=True)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, log {log}") from None
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, log {log}:\n{tail(log)}")


def run_flow(work, cores, env):
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}", "FLOW_VARIANT=base", f"NUM_CORES={cores}"]
    run_logged(command, work / "flow.log", FLOW_MINUTES, env, cwd=orfs)
    return orfs / "results" / PLATFORM / DESIGN / "base", orfs / "logs" / PLATFORM / DESIGN / "base"


def time_corner(corner, results, work, env):
    liberty = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    inputs = {"FLOW_LIBERTY": liberty, "FLOW_ODB": results / "6_final.odb",
              "FLOW_SPEF": results / "6_final.spef", "FLOW_SDC": SDC}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")
    report = work / f"timing_{corner}.rpt"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)], report, CORNER_MINUTES,
               env | {key: str(path) for key, path in inputs.items()}, cwd=work)
    text = report.read_text(errors="replace")
    errors = re.findall(r"^\[?ERROR.*$|^Error:.*$", text, re.MULTILINE)
    if errors:
        raise FlowError(f"{corner} corner: {errors[0]}")
    return worst_slack(text, "max"), worst_slack(text, "min")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mesrx.flow",
        description="The sequencer through the kit's stock OpenROAD flow, timed at its slow and fast Liberty corners.")
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    work = (args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # yosys-abc writes its temporary files under TMPDIR
    env = os.environ | {"TMPDIR": "/tmp"}
    figures = {}
    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not env.get(name):
                raise FlowError(f"{name} is not set")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")

        start = time.monotonic()
        results, logs = run_flow(work, args.cores, env)
        print(f"flow: finished in {time.monotonic() - start:.0f} s, in {work}", file=sys.stderr)

        for corner in ("slow", "fast"):
            setup, hold = time_corner(corner, results, work, env)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold

        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"missing {route_log}")
        violations = route_violations(route_log.read_text(errors="replace"))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
