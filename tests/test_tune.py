"""Tuning search tests on a known cut-off law."""

import math

import pytest

from akaspike import tune


def exponential_cutoff(v):
    # 300 Hz at 1.5 V, a decade for every 120 mV
    return 300.0 * 10 ** ((v - 1.5) / 0.12)


def test_search_finds_known_vtune():
    vtune, cutoff = tune.search(exponential_cutoff, 0.0, 3.3)
    assert vtune == pytest.approx(1.5, abs=1e-3)
    assert cutoff == pytest.approx(300.0, rel=0.02)


def test_search_counts_its_simulations():
    calls = []
    tune.search(lambda v: calls.append(v) or exponential_cutoff(v), 0.0, 3.3, iterations=10)
    assert len(calls) == 12


def test_search_refuses_a_target_outside_the_range():
    with pytest.raises(tune.TuneError):
        tune.search(lambda v: exponential_cutoff(v) / 1e20, 0.0, 3.3)


def test_search_needs_a_rising_law():
    with pytest.raises(tune.TuneError):
        tune.search(lambda v: exponential_cutoff(3.3 - v), 0.0, 3.3)


def test_parse_figure_reads_a_measure_line():
    text = "gain_db             =  4.390000e+01 at=  5.000000e+03\nfl_hz = 2.9e+02\n"
    assert tune.parse_figure(text, "fl_hz") == pytest.approx(290.0)
    assert tune.parse_figure(text, "gain_db") == pytest.approx(43.9)


def test_parse_figure_fails_on_missing_or_garbled_line():
    with pytest.raises(tune.TuneError):
        tune.parse_figure("fl_hz = nan-ish\n", "fl_hz")
    with pytest.raises(tune.TuneError):
        tune.parse_figure("nothing here\n", "fl_hz")


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tune.main() == 2
