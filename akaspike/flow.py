"""select_ctrl through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ROOT / "scripts" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "select_ctrl"
VARIANT = "base"
CORES = 2
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")

# Slack beyond this many ns means that no path was timed (OpenSTA reports 1e30).
SLACK_BOUND_NS = 1e6


class FlowError(RuntimeError):
    """A flow step, report or figure that can't be trusted."""


def parse_slacks(text):
    """Return (setup, hold) worst slack in ns from the corner timing output."""
    slacks = []
    for check in ("setup", "hold"):
        lines = re.findall(rf"^corner slack {check} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"expected one '{check}' slack line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"unreadable {check} slack '{lines[0].strip()}'") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise FlowError(f"{check} slack {lines[0].strip()} means no path was timed")
        slacks.append(value)
    return tuple(slacks)


def parse_violations(report, log):
    """Count the detailed router's violations and check them against its log."""
    count = 0
    for line in report.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unexpected line in the route violation report: '{stripped}'")

    # Take the router's own count after its last iteration
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the route report lists {count} violations, its log {counts[-1]}")
    return count


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def make_command(work):
    return ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={FLOW_FILES / 'config.mk'}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}"]


def flow_environment():
    env = dict(os.environ)
    # Yosys's abc hangs on a long TMPDIR
    env["TMPDIR"] = "/tmp"
    return env


def run_stage(stage, work, env):
    start = time.monotonic()
    print(f"flow: {stage} running", flush=True)
    log_path = work / f"make_{stage}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(make_command(work) + [stage], cwd=work, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{stage} failed with exit code {result.returncode}, see {log_path}")
    print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def flow_libraries(work, env):
    """Ask the flow for its slow and fast Liberty lists."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(work) + [f"print-{name}" for name in names],
                            cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow did not give its Liberty lists: {result.stderr.strip()}")
    libraries = {}
    for corner, name in zip(CORNERS, names):
        found = re.findall(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
        files = found[-1].split() if found else []
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{name} must name one Liberty file that exists, got {files}")
        libraries[corner] = files[0]
    return libraries


def time_corner(corner, liberty, results, work, env):
    print(f"flow: timing at {corner}", flush=True)
    corner_env = dict(env)
    corner_env.update(FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
                      FLOW_SDC=str(FLOW_FILES / "constraint.sdc"),
                      FLOW_SPEF=str(results / "6_final.spef"))
    log_path = work / f"timing_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
               str(FLOW_FILES / "time_corner.tcl")]
    result = subprocess.run(command, cwd=work, env=corner_env, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed with exit code {result.returncode}, see {log_path}")
    return parse_slacks(result.stdout)


def run(work):
    env = flow_environment()
    work.mkdir(parents=True, exist_ok=True)

    # Remove this script's earlier results so that make rebuilds every stage
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    # Run the stock stages
    for stage in STAGES:
        run_stage(stage, work, env)

    # Check the final database and extraction
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # Time each corner on its own
    figures = {}
    libraries = flow_libraries(work, env)
    for corner in CORNERS:
        setup, hold = time_corner(corner, libraries[corner], results, work, env)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    # Count route violations
    print("flow: reading the route violation report", flush=True)
    report = read_text(work / "reports" / PLATFORM / DESIGN / VARIANT / "5_route_drc.rpt")
    log = read_text(work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log")
    figures["route_violations"] = parse_violations(report, log)
    return figures


def main():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    missing += [tool for tool in ("make", "yosys", "openroad", "klayout") if not shutil.which(tool)]
    if missing:
        print(f"flow: missing {' '.join(missing)}", file=sys.stderr)
        return 2

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    start = time.monotonic()
    try:
        figures = run((base / "flow").resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print figures
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
