"""Transient measurements: tone amplitudes, THD, settling, channel identity and start-up."""

import math
import os
import sys

import numpy as np

GAIN_TARGET_DB = 52.0
GAIN_WINDOW_DB = 1.0
ISOLATION_DB = 40.0
HARMONICS = 5


class MeasureError(RuntimeError):
    """A record or parameter file that cannot give the figure."""


# Files written by the decks

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(header) < 2 or len(rows) < 4:
        raise MeasureError(f"{path}: too few columns or rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_params(path):
    """Read 'name value' lines that a deck echoed."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            try:
                params[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return params


def column(table, name):
    if name not in table:
        raise MeasureError(f"record has no column {name}; it has {sorted(table)}")
    return table[name]


def need(params, name):
    if name not in params:
        raise MeasureError(f"parameter {name} missing")
    return params[name]


# Spectral figures

def window_slice(time, value, start, stop):
    """Samples of a uniformly sampled record within [start, stop)."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    step = np.diff(time)
    if len(step) == 0 or np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasureError("record is not uniformly sampled; linearize it first")
    keep = (time >= start - 0.5 * step[0]) & (time < stop - 0.5 * step[0])
    if time[0] > start + step[0] or time[-1] < stop - 2 * step[0]:
        raise MeasureError(f"record {time[0]} to {time[-1]} s does not cover {start} to {stop} s")
    return time[keep], value[keep]


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone by a Hann-windowed projection over [start, stop).

    Tones a whole number of cycles in the window and two or more bins apart are orthogonal
    under the Hann window, so neighbouring channels' tones do not leak into each other.
    """
    t, v = window_slice(time, value, start, stop)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(t)) / len(t))
    phasor = np.exp(-2j * np.pi * frequency * (t - start))
    return 2.0 * abs(np.sum(window * v * phasor)) / np.sum(window)


def thd_db(time, value, fundamental, start, stop, harmonics=HARMONICS):
    """Total harmonic distortion from the 2nd to the given harmonic, in dB."""
    first = tone_amplitude(time, value, fundamental, start, stop)
    if first <= 0:
        raise MeasureError("no fundamental")
    rest = [tone_amplitude(time, value, k * fundamental, start, stop) for k in range(2, harmonics + 1)]
    return 20 * math.log10(math.sqrt(sum(a * a for a in rest)) / first)


# Settling

def settling_time(time, value, start, band, final_from, final_to):
    """Time from start until the record last leaves final +- band.

    The final value is the mean over [final_from, final_to]. A record that ends outside the
    band, or that is still outside at final_from, has not settled. The last exit is placed by
    linear interpolation between the simulator's time points, which grow to about 1 us once
    the record is quiet.
    """
    keep = (time >= final_from) & (time <= final_to)
    if not np.any(keep):
        raise MeasureError("no samples in the final-value window")
    final = float(np.mean(value[keep]))
    span = (time >= start) & (time <= final_to)
    if not np.any(span):
        raise MeasureError("no samples after the start edge")
    outside = np.abs(value[span] - final) > band
    if not np.any(outside):
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    times = time[span]
    if times[last] >= final_from:
        raise MeasureError(f"not settled within {band} by {final_from} s")
    error = np.abs(value[span] - final) - band
    before, after = error[last], error[last + 1]
    exit_time = times[last] + (times[last + 1] - times[last]) * before / (before - after)
    return float(exit_time - start), final


# Offset over whole cycles

def cycle_means(time, value, frequency, start, stop):
    """Mean of each whole cycle of the tone from start, up to stop."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole cycle of {frequency} Hz between {start} and {stop} s")
    means = []
    for cycle in range(count):
        _, part = window_slice(time, value, start + cycle * period, start + (cycle + 1) * period)
        means.append(float(np.mean(part)))
    return np.array(means)


def drift_rate(means, frequency):
    """Slope of the cycle means against time, per second."""
    if len(means) < 2:
        raise MeasureError("drift needs two cycles or more")
    centres = (np.arange(len(means)) + 0.5) / frequency
    return float(np.polyfit(centres, means, 1)[0])


def worst_offset(means):
    """The cycle mean farthest from zero, with its sign."""
    if len(means) == 0:
        raise MeasureError("no cycle means")
    return float(means[int(np.argmax(np.abs(means)))])


# Settling after power-up

def power_up_settling(time, value, start, band, fraction, final_from, final_to):
    """Settling times to an absolute band and to a fraction of the largest excursion.

    Returns both times from start, the final value and the largest excursion from it, with sign.
    """
    absolute, final = settling_time(time, value, start, band, final_from, final_to)
    deviation = value[time >= start] - final
    excursion = float(deviation[int(np.argmax(np.abs(deviation)))])
    if excursion == 0.0:
        raise MeasureError("record never leaves its final value")
    relative, _ = settling_time(time, value, start, fraction * abs(excursion), final_from, final_to)
    return absolute, relative, final, excursion


# Channel identity over a multiplexer sweep

def slot_figures(time, value, params, slot):
    """Gains, THD and the worst rejected tone of one multiplexer slot."""
    channels = int(need(params, "channels"))
    start = need(params, f"slot{slot}_start")
    stop = need(params, f"slot{slot}_stop")
    figures = {}
    rejected = []
    for channel in range(channels):
        for kind in ("spike", "lfp"):
            frequency = need(params, f"{kind}{channel}_hz")
            amplitude = params.get(f"{kind}{channel}_amp", need(params, f"{kind}_amp"))
            gain = tone_amplitude(time, value, frequency, start, stop) / amplitude
            gain_db = 20 * math.log10(gain) if gain > 0 else -300.0
            if channel == slot:
                figures[f"{kind}_gain_db"] = gain_db
            else:
                rejected.append(gain_db)
    figures["thd_db"] = thd_db(time, value, need(params, f"lfp{slot}_hz"), start, stop)
    figures["isolation_db"] = min(figures["spike_gain_db"], figures["lfp_gain_db"]) - max(rejected)
    return figures


def slot_ok(figures):
    in_window = all(abs(figures[f"{kind}_gain_db"] - GAIN_TARGET_DB) <= GAIN_WINDOW_DB
                    for kind in ("spike", "lfp"))
    return in_window and figures["isolation_db"] >= ISOLATION_DB


# Bench entry points

def run_thd(folder):
    table = read_table(os.path.join(folder, "thd.txt"))
    params = read_params(os.path.join(folder, "thd_params.txt"))
    time, value = column(table, "time"), column(table, "vout")
    start, stop = need(params, "window_start"), need(params, "window_stop")
    result = thd_db(time, value, need(params, "fsig"), start, stop)
    gain = tone_amplitude(time, value, need(params, "fsig"), start, stop) / need(params, "amp")
    means = cycle_means(time, value, need(params, "fsig"), start, stop)
    print(f"thd_gain_db = {20 * math.log10(gain):.3f}")
    print(f"thd_offset_mv = {np.mean(means) * 1e3:.3f}")
    if len(means) > 1:
        print(f"thd_drift_mv_per_s = {drift_rate(means, need(params, 'fsig')) * 1e3:.2f}")
    print(f"thd_db = {result:.2f}")


def run_settle(folder):
    table = read_table(os.path.join(folder, "settle.txt"))
    params = read_params(os.path.join(folder, "settle_params.txt"))
    time, value = column(table, "time"), column(table, "vout")
    band = need(params, "band")
    worst = 0.0
    for event in range(int(need(params, "events"))):
        edge = need(params, f"edge{event}")
        settle, final = settling_time(time, value, edge, band, edge + need(params, "final_from"),
                                      edge + need(params, "final_to"))
        expected = need(params, f"expect{event}")
        if abs(final - expected) > need(params, "expect_tolerance"):
            raise MeasureError(f"event {event} settles at {final:.4f} V, expected {expected} V")
        print(f"settle{event}_us = {settle * 1e6:.4f}")
        print(f"final{event}_v = {final:.4f}")
        worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.4f}")


def run_whole(folder):
    table = read_table(os.path.join(folder, "whole.txt"))
    params = read_params(os.path.join(folder, "whole_params.txt"))
    time, value = column(table, "time"), column(table, "vout")
    good = 0
    for slot in range(int(need(params, "channels"))):
        figures = slot_figures(time, value, params, slot)
        for name, number in figures.items():
            print(f"slot{slot}_{name} = {number:.3f}")
        good += slot_ok(figures)
    print(f"channels_ok = {good}")


def run_startup(folder):
    params = read_params(os.path.join(folder, "startup_params.txt"))

    # Reference current within 10% of its final value after the ramp
    ramp = read_table(os.path.join(folder, "startup_ramp.txt"))
    time, current = column(ramp, "time"), column(ramp, "iref")
    final = current[-1]
    if not final > 0:
        raise MeasureError(f"reference current {final} A at the end of the ramp record")
    ramp_end = need(params, "ramp_end")
    outside = np.abs(current - final) > 0.1 * final
    late = np.nonzero(outside & (time >= ramp_end))[0]
    if len(late) and late[-1] == len(time) - 1:
        raise MeasureError("reference current still moving at the end of the ramp record")
    start = time[late[-1] + 1] - ramp_end if len(late) else 0.0
    print(f"iref_ua = {final * 1e6:.4f}")
    print(f"start_us = {max(start, 0.0) * 1e6:.3f}")

    # Output within the band after release, to the end of the record
    released = read_table(os.path.join(folder, "startup_release.txt"))
    time, output = column(released, "time"), column(released, "vout")
    release = need(params, "release")
    band = need(params, "band")
    span = time >= release
    if not np.any(span):
        raise MeasureError("release record ends before the release")
    bad = np.nonzero(np.abs(output[span]) > band)[0]
    times = time[span]
    if len(bad) and bad[-1] == len(times) - 1:
        raise MeasureError("output still outside the band at the end of the record")
    ready = times[bad[-1] + 1] - release if len(bad) else 0.0
    print(f"channel_ready_us = {ready * 1e6:.3f}")
    print(f"output_end_mv = {output[-1] * 1e3:.3f}")


def run_reset_release(folder):
    table = read_table(os.path.join(folder, "reset_release.txt"))
    params = read_params(os.path.join(folder, "reset_release_params.txt"))
    time, value = column(table, "time"), column(table, "vout")
    frequency = need(params, "fsig")
    period = 1.0 / frequency
    release = need(params, "release")
    ramp_start, ramp_stop = need(params, "ramp_start"), need(params, "ramp_stop")
    start, stop = need(params, "window_start"), need(params, "window_stop")
    if not release < ramp_start <= ramp_stop <= start < stop:
        raise MeasureError("release, ramp and window are out of order")

    # Output excursion and offset since release
    after = time >= release
    if not np.any(after):
        raise MeasureError("record ends before the release")
    means = cycle_means(time, value, frequency, release, stop)
    print(f"peak_v = {np.max(np.abs(value[after])):.4f}")
    print(f"offset_worst_mv = {worst_offset(means) * 1e3:.3f}")
    print(f"offset_hold_mv = {cycle_means(time, value, frequency, ramp_start - period, ramp_start)[0] * 1e3:.3f}")
    middle = 0.5 * (ramp_start + ramp_stop)
    print(f"offset_ramp_mv = {cycle_means(time, value, frequency, middle, middle + period)[0] * 1e3:.3f}")

    # Figures in the LFP setting after the ramp
    window = cycle_means(time, value, frequency, start, stop)
    gain = tone_amplitude(time, value, frequency, start, stop) / need(params, "amp")
    print(f"gain_db = {20 * math.log10(gain):.3f}")
    print(f"offset_mv = {np.mean(window) * 1e3:.3f}")
    if len(window) > 1:
        print(f"drift_mv_per_s = {drift_rate(window, frequency) * 1e3:.2f}")
    print(f"thd_db = {thd_db(time, value, frequency, start, stop):.2f}")


ELECTRODE_SIGNALS = ("vdl_rec", "vdl_ref", "vin")


def run_electrode_settle(folder):
    table = read_table(os.path.join(folder, "electrode_settle.txt"))
    params = read_params(os.path.join(folder, "electrode_settle_params.txt"))
    time = column(table, "time")
    start = need(params, "ramp_end")
    band, fraction = need(params, "band"), need(params, "fraction")
    final_from, final_to = need(params, "final_from"), need(params, "final_to")
    hold = 0.0
    for name in ELECTRODE_SIGNALS:
        absolute, relative, final, excursion = power_up_settling(
            time, column(table, name), start, band, fraction, final_from, final_to)
        print(f"{name}_step_mv = {excursion * 1e3:.4f}")
        print(f"{name}_final_mv = {final * 1e3:.4f}")
        print(f"{name}_band_ms = {absolute * 1e3:.2f}")
        print(f"{name}_fraction_ms = {relative * 1e3:.2f}")
        hold = max(hold, absolute)
    print(f"hold_ms = {hold * 1e3:.2f}")

    # The reset switches pin the LNA input, so it only shows that they hold
    held = column(table, "vlna")[time >= start]
    print(f"vlna_peak_uv = {np.max(np.abs(held)) * 1e6:.3f}")


RUNS = {"thd": run_thd, "settle": run_settle, "whole": run_whole, "startup": run_startup,
        "reset_release": run_reset_release, "electrode_settle": run_electrode_settle}


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print(f"usage: python3 -m akaspike.measure {{{'|'.join(RUNS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"measure: {argv[1]} in {folder}", file=sys.stderr)
    try:
        RUNS[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
