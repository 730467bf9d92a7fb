"""Select logic benches in Icarus."""

import os
import re
import shutil
import subprocess
import sys

DEFAULT_RTL = "rtl/select_ctrl.sv"
DEFAULT_FOLDER = "build/logic/sim"

# bench name, testbench file, figure it prints
BENCHES = [
    ("select_ctrl_tb", "benches/logic/select_ctrl_tb.sv", "failures"),
    ("select_ctrl_reset_tb", "benches/logic/select_ctrl_reset_tb.sv", "reset_unknowns"),
]


class LogicError(RuntimeError):
    """A bench that could not give its figure."""


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def parse_figure(text, name):
    """Read exactly one 'name = N' line with a whole number N of zero or more."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not lines:
        raise LogicError(f"no '{name} = N' line in the bench output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name} =' lines in the bench output")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"garbled figure line '{name} = {value}'")
    return int(value)


def run_tool(command, folder, log_path):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log_path, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{output}")
    sys.stderr.write(output)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}")
    return output


def run_bench(name, testbench, figure, rtl, folder):
    log_path = os.path.join(folder, f"{name}.log")
    image = os.path.join(folder, f"{name}.vvp")
    open(log_path, "w").close()

    log(f"compiling {name}")
    run_tool(["iverilog", "-g2012", "-s", name, "-o", image, testbench, rtl], folder, log_path)

    log(f"running {name}")
    output = run_tool(["vvp", "-n", image], folder, log_path)
    return parse_figure(output, figure)


def main():
    root = os.getcwd()
    rtl = os.path.join(root, os.environ.get("SELECT_CTRL_RTL") or DEFAULT_RTL)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, DEFAULT_FOLDER)

    # Tools and sources
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    missing += [path for path in [rtl] + [os.path.join(root, bench[1]) for bench in BENCHES]
                if not os.path.isfile(path)]
    if missing:
        log(f"missing {' '.join(missing)}")
        return 2

    os.makedirs(folder, exist_ok=True)
    log(f"RTL {rtl}, work folder {folder}")

    # Both benches before any figure
    figures = []
    try:
        for name, testbench, figure in BENCHES:
            value = run_bench(name, os.path.join(root, testbench), figure, rtl, folder)
            log(f"{name} gives {figure} = {value}")
            figures.append((figure, value))
    except (LogicError, OSError) as error:
        log(str(error))
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
