"""Measurement tests on records with known answers."""

import math
import pathlib

import numpy as np
import pytest

from akaspike import measure

STEP = 10e-6
CASES = pathlib.Path(__file__).parent / "cases"


def sampled(duration, *tones):
    time = np.arange(0.0, duration, STEP)
    value = np.zeros_like(time)
    for amplitude, frequency in tones:
        value += amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, value


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{number:.9e}" for number in row) + "\n")


def write_params(path, params):
    with open(path, "w") as handle:
        for name, number in params.items():
            handle.write(f"{name} {number}\n")


# Tone amplitude and THD

def test_tone_amplitude_separates_neighbour_tones():
    time, value = sampled(0.05, (1.0, 100.0), (0.3, 150.0), (0.02, 1000.0))
    assert measure.tone_amplitude(time, value, 150.0, 0.01, 0.05) == pytest.approx(0.3, rel=1e-6)
    assert measure.tone_amplitude(time, value, 100.0, 0.01, 0.05) == pytest.approx(1.0, rel=1e-6)
    assert measure.tone_amplitude(time, value, 250.0, 0.01, 0.05) < 1e-9


def test_thd_of_known_harmonics():
    time, value = sampled(0.05, (1.0, 100.0), (0.01, 200.0), (0.003, 300.0))
    expected = 20 * math.log10(math.hypot(0.01, 0.003))
    assert measure.thd_db(time, value, 100.0, 0.01, 0.05) == pytest.approx(expected, abs=1e-3)


def test_thd_tells_a_factor_of_two():
    time, small = sampled(0.05, (1.0, 100.0), (0.005, 300.0))
    _, large = sampled(0.05, (1.0, 100.0), (0.01, 300.0))
    difference = measure.thd_db(time, large, 100.0, 0.01, 0.05) - measure.thd_db(time, small, 100.0, 0.01, 0.05)
    assert difference == pytest.approx(20 * math.log10(2), abs=0.01)


def test_window_outside_record_fails():
    time, value = sampled(0.02, (1.0, 100.0))
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, value, 100.0, 0.0, 0.04)


def test_non_uniform_record_fails():
    time, value = sampled(0.05, (1.0, 100.0))
    time = time.copy()
    time[100] += STEP / 3
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, value, 100.0, 0.0, 0.04)


# Settling

def step_record(start, tau, initial, final, duration=10e-6, step=1e-9):
    time = np.arange(0.0, duration, step)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_settling_time_of_exponential():
    time, value = step_record(1e-6, 0.2e-6, -0.5, 0.5)
    settle, final = measure.settling_time(time, value, 1e-6, 1e-3, 8e-6, 9e-6)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert settle == pytest.approx(0.2e-6 * math.log(1.0 / 1e-3), rel=0.01)


def test_settling_time_counts_from_the_given_edge():
    time, value = step_record(1e-6, 0.2e-6, -0.5, 0.5)
    early, _ = measure.settling_time(time, value, 0.5e-6, 1e-3, 8e-6, 9e-6)
    late, _ = measure.settling_time(time, value, 1e-6, 1e-3, 8e-6, 9e-6)
    assert early - late == pytest.approx(0.5e-6, rel=0.01)


def test_settling_time_between_coarse_points():
    # Time points 0.25 us apart, as ngspice leaves them once the record is quiet
    time = np.arange(0.0, 10e-6, 0.25e-6)
    value = np.where(time < 1e-6, -0.5, 0.5 - 1.0 * np.exp(-(time - 1e-6) / 0.5e-6))
    settle, _ = measure.settling_time(time, value, 1e-6, 1e-3, 8e-6, 9e-6)
    exact = 0.5e-6 * math.log(1.0 / 1e-3)
    assert settle == pytest.approx(exact, rel=0.03)
    assert settle < exact + 0.1e-6


def test_unsettled_record_fails():
    time, value = step_record(1e-6, 3e-6, -0.5, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 1e-6, 1e-3, 8e-6, 9e-6)


@pytest.mark.parametrize("taus", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_settle_reports_the_worse_event(tmp_path, taus, capsys):
    time = np.arange(0.0, 20e-6, 1e-9)
    value = np.full_like(time, -0.5)
    edges = (2e-6, 11e-6)
    levels = (0.5, -0.5)
    for edge, level, tau in zip(edges, levels, taus):
        before = np.interp(edge, time, value)
        after = time >= edge
        value[after] = level + (before - level) * np.exp(-(time[after] - edge) / tau)
    write_table(tmp_path / "settle.txt", {"time": time, "vout": value})
    write_params(tmp_path / "settle_params.txt", {
        "events": 2, "band": 1e-3, "edge0": edges[0], "edge1": edges[1],
        "expect0": 0.5, "expect1": -0.5, "expect_tolerance": 0.05,
        "final_from": 7e-6, "final_to": 8.5e-6})
    measure.run_settle(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = max(taus) * math.log(1.0 / 1e-3) * 1e6
    assert float(printed["settle_us"]) == pytest.approx(expected, rel=0.02)


def test_settle_fails_an_event_that_never_happened(tmp_path):
    # The output stays parked at zero, which settles at once and must not pass
    time = np.arange(0.0, 20e-6, 1e-9)
    write_table(tmp_path / "settle.txt", {"time": time, "vout": np.zeros_like(time)})
    write_params(tmp_path / "settle_params.txt", {
        "events": 1, "band": 1e-3, "edge0": 2e-6, "expect0": 0.5, "expect_tolerance": 0.05,
        "final_from": 7e-6, "final_to": 8.5e-6})
    with pytest.raises(measure.MeasureError):
        measure.run_settle(str(tmp_path))


# Channel identity

WHOLE_PARAMS = {
    "channels": 4, "spike_amp": 250e-6, "lfp_amp": 2.5e-3,
    "spike0_hz": 1000, "spike1_hz": 1050, "spike2_hz": 1150, "spike3_hz": 1250,
    "lfp0_hz": 100, "lfp1_hz": 150, "lfp2_hz": 250, "lfp3_hz": 350,
}


def whole_record(order, gain=400.0, leak=1e-3):
    """One 40 ms slot per entry of order, each showing that channel and leaking the rest."""
    params = dict(WHOLE_PARAMS)
    time = np.arange(0.0, 0.04 * len(order), STEP)
    value = np.zeros_like(time)
    for slot, shown in enumerate(order):
        params[f"slot{slot}_start"] = 0.04 * slot
        params[f"slot{slot}_stop"] = 0.04 * (slot + 1)
        inside = (time >= 0.04 * slot) & (time < 0.04 * (slot + 1))
        for channel in range(4):
            scale = gain if channel == shown else gain * leak
            for kind in ("spike", "lfp"):
                value[inside] += scale * params[f"{kind}_amp"] * np.sin(
                    2 * np.pi * params[f"{kind}{channel}_hz"] * time[inside])
    return time, value, params


def run_whole_on(tmp_path, capsys, order, **options):
    time, value, params = whole_record(order, **options)
    write_table(tmp_path / "whole.txt", {"time": time, "vout": value})
    write_params(tmp_path / "whole_params.txt", params)
    measure.run_whole(str(tmp_path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_channels_ok_counts_right_selection(tmp_path, capsys):
    printed = run_whole_on(tmp_path, capsys, [0, 1, 2, 3])
    assert printed["channels_ok"] == "4"
    assert float(printed["slot2_spike_gain_db"]) == pytest.approx(20 * math.log10(400), abs=0.01)
    assert float(printed["slot2_isolation_db"]) == pytest.approx(60.0, abs=0.05)


def test_channels_ok_fails_a_swapped_selection(tmp_path, capsys):
    printed = run_whole_on(tmp_path, capsys, [0, 2, 1, 3])
    assert printed["channels_ok"] == "2"


def test_channels_ok_fails_half_gain(tmp_path, capsys):
    printed = run_whole_on(tmp_path, capsys, [0, 1, 2, 3], gain=200.0)
    assert printed["channels_ok"] == "0"


def test_channel_amplitude_overrides_the_common_one(tmp_path, capsys):
    time, value, params = whole_record([0, 1, 2, 3])
    inside = time < 0.04
    # Channel 0's LFP tone at twice the common amplitude, as the deck states it
    value[inside] += 400 * params["lfp_amp"] * np.sin(2 * np.pi * params["lfp0_hz"] * time[inside])
    params["lfp0_amp"] = 2 * params["lfp_amp"]
    write_table(tmp_path / "whole.txt", {"time": time, "vout": value})
    write_params(tmp_path / "whole_params.txt", params)
    measure.run_whole(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slot0_lfp_gain_db"]) == pytest.approx(20 * math.log10(400), abs=0.01)
    assert float(printed["slot1_lfp_gain_db"]) == pytest.approx(20 * math.log10(400), abs=0.01)


@pytest.mark.parametrize("leaks", [(1e-3, 2e-2), (2e-2, 1e-3)])
def test_isolation_takes_the_worst_neighbour(leaks):
    time, value, params = whole_record([0])
    inside = time < 0.04
    # Add one strong and one weak neighbour, in both orders
    for channel, leak in zip((1, 3), leaks):
        value[inside] += 400 * leak * params["spike_amp"] * np.sin(
            2 * np.pi * params[f"spike{channel}_hz"] * time[inside])
    figures = measure.slot_figures(time, value, params, 0)
    assert figures["isolation_db"] == pytest.approx(-20 * math.log10(2e-2 + 1e-3), abs=0.05)


# Start-up

def write_startup(folder, iref, vout, time_ramp, time_release):
    write_table(folder / "startup_ramp.txt", {"time": time_ramp, "iref": iref})
    write_table(folder / "startup_release.txt", {"time": time_release, "vout": vout})
    write_params(folder / "startup_params.txt", {"ramp_end": 10e-6, "release": 1e-3, "band": 0.1})


def test_startup_ready_time(tmp_path, capsys):
    time_ramp = np.arange(0.0, 300e-6, 0.1e-6)
    iref = np.where(time_ramp < 20e-6, 0.0, 2e-6 * (1 - np.exp(-(time_ramp - 20e-6) / 5e-6)))
    time_release = np.arange(0.0, 2e-3, 1e-6)
    vout = np.where(time_release < 1e-3, 0.0, 0.3 * np.exp(-(time_release - 1e-3) / 100e-6))
    write_startup(tmp_path, iref, vout, time_ramp, time_release)
    measure.run_startup(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["channel_ready_us"]) == pytest.approx(100 * math.log(3), abs=1.5)
    assert float(printed["start_us"]) == pytest.approx(10 + 5 * math.log(10), abs=1.5)


def test_startup_negative_output_counts(tmp_path, capsys):
    time_ramp = np.arange(0.0, 300e-6, 0.1e-6)
    iref = np.full_like(time_ramp, 2e-6)
    time_release = np.arange(0.0, 2e-3, 1e-6)
    vout = np.where(time_release < 1e-3, 0.0, -0.3 * np.exp(-(time_release - 1e-3) / 100e-6))
    write_startup(tmp_path, iref, vout, time_ramp, time_release)
    measure.run_startup(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["channel_ready_us"]) == pytest.approx(100 * math.log(3), abs=1.5)
    assert float(printed["start_us"]) == 0.0


def test_startup_dead_reference_fails(tmp_path):
    time_ramp = np.arange(0.0, 300e-6, 0.1e-6)
    time_release = np.arange(0.0, 2e-3, 1e-6)
    write_startup(tmp_path, np.zeros_like(time_ramp), np.zeros_like(time_release), time_ramp, time_release)
    with pytest.raises(measure.MeasureError):
        measure.run_startup(str(tmp_path))


def test_startup_output_never_settles_fails(tmp_path):
    time_ramp = np.arange(0.0, 300e-6, 0.1e-6)
    time_release = np.arange(0.0, 2e-3, 1e-6)
    vout = np.where(time_release < 1e-3, 0.0, 0.5)
    write_startup(tmp_path, np.full_like(time_ramp, 2e-6), vout, time_ramp, time_release)
    with pytest.raises(measure.MeasureError):
        measure.run_startup(str(tmp_path))


# Broken inputs

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_thd(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    (tmp_path / "thd.txt").write_text("time vout\n0 1\n1e-5 x\n2e-5 1\n3e-5 1\n4e-5 1\n")
    write_params(tmp_path / "thd_params.txt", {"fsig": 100, "amp": 2.5e-3, "window_start": 0, "window_stop": 4e-5})
    with pytest.raises(measure.MeasureError):
        measure.run_thd(str(tmp_path))


def test_garbled_parameter_fails(tmp_path):
    (tmp_path / "p.txt").write_text("fsig one hundred\n")
    with pytest.raises(measure.MeasureError):
        measure.read_params(str(tmp_path / "p.txt"))


def test_cli_returns_failure_on_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "whole"]) == 1


# Offset over whole cycles

def test_cycle_means_follow_offset_and_drift():
    time, value = sampled(0.05, (1.0, 100.0))
    value = value + 0.02 - 0.4 * time
    means = measure.cycle_means(time, value, 100.0, 0.01, 0.05)
    centres = 0.01 + (np.arange(4) + 0.5) / 100.0
    assert len(means) == 4
    assert means == pytest.approx(0.02 - 0.4 * centres, abs=1e-5)
    assert measure.drift_rate(means, 100.0) == pytest.approx(-0.4, rel=1e-4)


def test_cycle_means_need_a_whole_cycle():
    time, value = sampled(0.05, (1.0, 100.0))
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(time, value, 100.0, 0.01, 0.015)


@pytest.mark.parametrize("means", [(0.003, -0.005), (-0.005, 0.003)])
def test_worst_offset_keeps_sign_in_either_order(means):
    assert measure.worst_offset(np.array(means)) == -0.005


def test_thd_prints_window_offset_and_drift(tmp_path, capsys):
    time, value = sampled(0.05, (1.0, 100.0), (0.001, 300.0))
    value = value - 0.01 + 0.2 * time
    write_table(tmp_path / "thd.txt", {"time": time, "vout": value})
    write_params(tmp_path / "thd_params.txt", {"fsig": 100, "amp": 2.5e-3, "window_start": 0.01, "window_stop": 0.05})
    measure.run_thd(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_offset_mv"]) == pytest.approx(-10 + 0.2 * 30, abs=0.01)
    assert float(printed["thd_drift_mv_per_s"]) == pytest.approx(200, abs=0.5)
    assert float(printed["thd_db"]) == pytest.approx(-60, abs=0.01)


# Reset release during an LFP

RELEASE_PARAMS = {"fsig": 100, "amp": 2.5e-3, "release": 2.5e-3, "ramp_start": 0.05,
                  "ramp_stop": 0.15, "window_start": 0.15, "window_stop": 0.2}


def release_record(offset):
    """A 1 V tone whose offset follows the given function of time, with -60 dB of HD3."""
    time, value = sampled(0.2, (1.0, 100.0), (0.001, 300.0))
    return time, value + offset(time)


def run_release_on(tmp_path, capsys, time, value, params=RELEASE_PARAMS):
    write_table(tmp_path / "reset_release.txt", {"time": time, "vout": value})
    write_params(tmp_path / "reset_release_params.txt", params)
    measure.run_reset_release(str(tmp_path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_release_figures_of_a_decaying_offset(tmp_path, capsys):
    time, value = release_record(lambda t: np.where(t < 2.5e-3, 0.0, -0.3 * np.exp(-(t - 2.5e-3) / 0.01)))
    printed = run_release_on(tmp_path, capsys, time, value)
    assert float(printed["thd_db"]) == pytest.approx(-60, abs=0.05)
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(400), abs=0.01)
    assert float(printed["offset_worst_mv"]) == pytest.approx(-300 * (1 - math.exp(-1)), rel=0.01)
    expected_hold = -300 * 0.01 * 100 * (math.exp(-(0.04 - 2.5e-3) / 0.01) - math.exp(-(0.05 - 2.5e-3) / 0.01))
    assert float(printed["offset_hold_mv"]) == pytest.approx(expected_hold, rel=0.01)
    assert abs(float(printed["offset_mv"])) < 0.01
    assert float(printed["peak_v"]) == pytest.approx(np.max(np.abs(value[time >= 2.5e-3])), rel=1e-3)


def test_release_offset_keeps_its_sign(tmp_path, capsys):
    time, value = release_record(lambda t: np.where(t < 2.5e-3, 0.0, 0.05))
    printed = run_release_on(tmp_path, capsys, time, value)
    assert float(printed["offset_mv"]) == pytest.approx(50, abs=0.01)
    assert float(printed["offset_ramp_mv"]) == pytest.approx(50, abs=0.01)
    assert float(printed["offset_worst_mv"]) == pytest.approx(50, abs=0.01)


def test_release_out_of_order_fails(tmp_path, capsys):
    time, value = release_record(lambda t: 0.0 * t)
    params = dict(RELEASE_PARAMS, window_start=0.1)
    with pytest.raises(measure.MeasureError):
        run_release_on(tmp_path, capsys, time, value, params)


def test_release_missing_parameter_fails(tmp_path, capsys):
    time, value = release_record(lambda t: 0.0 * t)
    params = {name: number for name, number in RELEASE_PARAMS.items() if name != "ramp_stop"}
    with pytest.raises(measure.MeasureError):
        run_release_on(tmp_path, capsys, time, value, params)


# Electrode settling after power-up

def relaxation(time, start, initial, final, tau):
    return np.where(time < start, 0.0, final + (initial - final) * np.exp(-(time - start) / tau))


def test_power_up_settling_of_an_exponential():
    time = np.arange(0.0, 0.6, 1e-4)
    value = relaxation(time, 1e-4, 6.3e-3, 0.0, 0.05)
    absolute, relative, final, excursion = measure.power_up_settling(
        time, value, 1e-4, 10e-6, 0.01, 0.55, 0.6)
    assert absolute == pytest.approx(0.05 * math.log(630), abs=1e-3)
    assert relative == pytest.approx(0.05 * math.log(100), abs=2e-4)
    assert final == pytest.approx(0.0, abs=1e-7)
    assert excursion == pytest.approx(6.3e-3, rel=1e-3)


def test_power_up_settling_of_a_negative_step_to_an_offset():
    time = np.arange(0.0, 0.6, 1e-4)
    value = relaxation(time, 1e-4, -1e-3, 2e-3, 0.025)
    absolute, relative, final, excursion = measure.power_up_settling(
        time, value, 1e-4, 10e-6, 0.01, 0.55, 0.6)
    assert absolute == pytest.approx(0.025 * math.log(300), abs=2e-4)
    assert relative == pytest.approx(0.025 * math.log(100), abs=2e-4)
    assert final == pytest.approx(2e-3, rel=1e-4)
    assert excursion == pytest.approx(-3e-3, rel=1e-3)


def write_electrode(folder, taus):
    time = np.arange(0.0, 0.6, 1e-4)
    columns = {"time": time,
               "vdl_rec": relaxation(time, 1e-4, 6.3e-3, 0.0, taus[0]),
               "vdl_ref": relaxation(time, 1e-4, 0.25e-3, 0.0, taus[1]),
               "vin": relaxation(time, 1e-4, -6.0e-3, 0.0, taus[0]),
               "vlna": relaxation(time, 1e-4, 1e-6, 0.0, 1e-3)}
    write_table(folder / "electrode_settle.txt", columns)
    write_params(folder / "electrode_settle_params.txt", {
        "ramp_end": 1e-4, "final_from": 0.55, "final_to": 0.6, "band": 1e-5, "fraction": 0.01})


@pytest.mark.parametrize("taus", [(0.05, 0.025), (0.025, 0.05)])
def test_hold_takes_the_later_electrode(tmp_path, capsys, taus):
    write_electrode(tmp_path, taus)
    measure.run_electrode_settle(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = max(taus[0] * math.log(630), taus[1] * math.log(25)) * 1e3
    assert float(printed["hold_ms"]) == pytest.approx(expected, abs=1.0)
    assert float(printed["vdl_rec_step_mv"]) == pytest.approx(6.3, rel=1e-3)
    assert float(printed["vlna_peak_uv"]) == pytest.approx(1.0, rel=1e-3)


def test_electrode_still_moving_fails(tmp_path):
    write_electrode(tmp_path, (0.2, 0.025))
    with pytest.raises(measure.MeasureError):
        measure.run_electrode_settle(str(tmp_path))


def test_electrode_garbled_record_fails(tmp_path):
    (tmp_path / "electrode_settle.txt").write_text(
        (CASES / "electrode_settle_garbled.txt").read_text())
    write_params(tmp_path / "electrode_settle_params.txt", {
        "ramp_end": 10e-6, "final_from": 2e-4, "final_to": 4e-4, "band": 1e-5, "fraction": 0.01})
    with pytest.raises(measure.MeasureError):
        measure.run_electrode_settle(str(tmp_path))
