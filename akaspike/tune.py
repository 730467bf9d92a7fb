"""Spike-mode tuning: search vtune within 0 V to vdd for a 300 Hz low cut-off."""

import math
import os
import re
import subprocess
import sys

from akaspike.channel import placement

TARGET_HZ = 300.0
ITERATIONS = 14
SWEEP_START_HZ = 0.1

DECK = """\
akaspike tune: channel low cut-off at vtune = {vtune:.6f} V
.include {header}
.include {netlist}
.option method=gear reltol=1e-4
{placement}
Vs0 s0 tissue dc 0 ac 1
Vtune vtune_dac 0 {vtune}
Rtune vtune_dac vtune 10k
Rrst rst 0 1k
Rrst_b rst_b vdd 1k

.control
save out_p out_n
ac dec 20 {sweep_start} 100k
let gain = vdb(out_p, out_n)
meas ac gain_db find gain at=5k
let edge = gain_db - 3
meas ac fl_hz when gain=$&edge rise=1
set wr_singlescale
wrdata response.txt gain
.endc
.end
"""


class TuneError(RuntimeError):
    """A simulation that gave no cut-off."""


def parse_figure(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise TuneError(f"no '{name} = number' in the simulator output")
    return float(match.group(1))


def search(cutoff, low, high, target=TARGET_HZ, iterations=ITERATIONS):
    """Bisect vtune on log f_L, which rises with vtune, for a fixed number of steps."""
    f_low, f_high = cutoff(low), cutoff(high)
    if not f_low < target < f_high:
        raise TuneError(f"target {target} Hz outside {f_low:.3g} to {f_high:.3g} Hz over {low} to {high} V")
    best = min(((abs(math.log(f / target)), v, f) for v, f in ((low, f_low), (high, f_high))))
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        f_middle = cutoff(middle)
        best = min(best, (abs(math.log(f_middle / target)), middle, f_middle))
        if f_middle < target:
            low = middle
        else:
            high = middle
    return best[1], best[2]


def simulate(vtune, env, root):
    folder = env["SIGNOFF_DIR"]
    deck = os.path.join(folder, "tune_run.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(vtune=vtune, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                 placement=placement(env["SIGNOFF_NETLIST"], root), sweep_start=SWEEP_START_HZ))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "tune_run.log"), "a") as log:
        log.write(f"--- vtune = {vtune:.6f} V\n{output}")
    if result.returncode != 0:
        raise TuneError(f"ngspice exited with {result.returncode} at vtune = {vtune:.4f} V")
    parse_figure(output, "gain_db")
    try:
        figure = parse_figure(output, "fl_hz")
    except TuneError:
        # no crossing inside the sweep: the cut-off lies below its first point
        figure = SWEEP_START_HZ / 10
    print(f"tune: vtune = {vtune:.4f} V gives fl = {figure:.4g} Hz", file=sys.stderr)
    return figure


def main():
    env = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not env.get(name)]
    if missing:
        print(f"tune: missing {' '.join(missing)}", file=sys.stderr)
        return 2
    root = os.getcwd()
    vdd = float(env["SIGNOFF_VDD"])
    try:
        vtune, cutoff = search(lambda v: simulate(v, env, root), 0.0, vdd)

        # Keep the response at the chosen setting for the datasheet
        simulate(vtune, env, root)
    except TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    folder = env["SIGNOFF_DIR"]
    os.replace(os.path.join(folder, "response.txt"), os.path.join(folder, "spike_response.txt"))
    print(f"vtune_spike_v = {vtune:.5f}")
    print(f"fl_spike_hz = {cutoff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
