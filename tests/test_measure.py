# Tests of the model bench's parsing and fitting

import math
import os

import numpy as np
import pytest

from breve import measure
from breve.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_reads_printed_and_measured_figures():
    print("reading the figures of a clean log")
    text = case("measure_good.log")
    measure.check_log("good", text)
    figures = measure.parse_figures(text)
    assert figures["gm1_us"] == pytest.approx(229.504)
    assert figures["ugf_hz"] == pytest.approx(6.49721e6)
    assert measure.pick("good", figures, "ip_ua", "in_ua") == pytest.approx([0.6244115, 0.6244006])


def test_failed_measure_voids_the_run():
    print("checking a log whose measure failed and left a stale value")
    with pytest.raises(MeasureError, match="failed!"):
        measure.check_log("failed", case("measure_failed.log"))


def test_figure_names_holding_error_pass():
    print("checking that a figure called in_error_ns is not taken for an error")
    measure.check_log("names", "in_error_ns = -3.2e-02\nip_error_minus_ns = 1.1e-02\n")


def test_missing_and_nonfinite_figures_fail():
    print("asking for a missing figure and a NaN one")
    figures = measure.parse_figures("a = 1\nb = nan\n")
    with pytest.raises(MeasureError, match="no figure c"):
        measure.pick("case", figures, "c")
    with pytest.raises(MeasureError, match="b is nan"):
        measure.pick("case", figures, "b")


def test_reads_wrdata_columns():
    print("reading a two-vector wrdata table")
    time, columns = measure.read_table(os.path.join(CASES, "measure_table.txt"))
    assert time.tolist() == pytest.approx([0, 1e-6, 2e-6])
    assert columns[:, 1].tolist() == pytest.approx([0.2, 0.4, 0.6])


def test_deck_takes_header_netlist_and_parameters():
    print("writing the quantizer deck with w1 set")
    text = measure.deck_text("quantizer", "/run/header.spice", "/run/cells.spice", {"w1": 0.45})
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param w1=0.45" in lines
    assert "$ROOT" not in text
    with pytest.raises(MeasureError, match="no parameter w9"):
        measure.deck_text("quantizer", "h", "n", {"w9": 1.0})


def test_every_deck_sets_one_thread():
    print("checking each deck of the bench for its thread setting")
    for name in os.listdir(measure.DECKS):
        assert "set num_threads=1" in (measure.DECKS / name).read_text(), name


def test_slope_of_a_ramp_and_a_bent_trace():
    print("fitting a straight ramp, then a ramp that clips inside its window")
    time = np.linspace(0, 2e-6, 201)
    ramp = 0.01 + 5e4 * time
    slope, _ = measure.window_slope(time, ramp, (0.5e-6, 1.5e-6), "ramp")
    assert slope == pytest.approx(5e4)
    with pytest.raises(MeasureError, match="not a straight ramp"):
        measure.window_slope(time, np.minimum(ramp, 0.05), (0.5e-6, 1.5e-6), "clipped")


def test_half_gain_swing_of_a_tanh_stage():
    print("finding where a tanh stage's gain halves")
    gate = np.linspace(-0.02, 0.02, 801)
    output = np.tanh(100 * gate)
    limit, gain = measure.half_gain_swing(output, gate, "tanh")
    assert gain == pytest.approx(100, rel=1e-3)
    # d tanh(u)/du = 1 - tanh(u)^2 halves where tanh(u) = 1/sqrt(2)
    assert limit == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    with pytest.raises(MeasureError, match="did not halve"):
        measure.half_gain_swing(output[300:500], gate[300:500], "short")


def test_ramp_threshold_and_its_failures():
    print("reading a threshold from a ramp of decisions")
    y = np.linspace(0.022, 0.028, 25)
    decisions = y > 0.0249
    assert measure.ramp_threshold(y, decisions, "H") == pytest.approx(0.0249, abs=0.00013)
    with pytest.raises(MeasureError, match="did not cross"):
        measure.ramp_threshold(y, y > 0.03, "H")
    near = decisions.copy()
    near[13] = False
    assert measure.ramp_threshold(y, near, "H") == pytest.approx(0.0249 + 0.00025, abs=0.00013)
    bouncing = decisions.copy()
    bouncing[20] = False
    with pytest.raises(MeasureError, match="mixed"):
        measure.ramp_threshold(y, bouncing, "H")


def test_noise_fit_recovers_white_and_flicker():
    print("fitting a density of known white, flicker and exponent")
    frequency = np.logspace(0, 5, 101)
    density = 4e-14 + 5e-12 / frequency ** 0.9
    white, flicker, exponent = measure.fit_noise(frequency, density)
    assert white == pytest.approx(4e-14, rel=1e-4)
    assert flicker == pytest.approx(5e-12, rel=1e-4)
    assert exponent == pytest.approx(0.9, rel=1e-4)

    # Integral against the sum of both parts
    total = measure.noise_integral(white, flicker, exponent, 1.0, 2e3)
    expected = 4e-14 * 1999 + 5e-12 * (2e3 ** 0.1 - 1) / 0.1
    assert total == pytest.approx(expected, rel=1e-4)
    assert measure.noise_integral(0.0, 1.0, 1.0, 1.0, math.e) == pytest.approx(1.0)


def test_rising_edges_and_crossings():
    print("finding clock edges and a decision crossing")
    time = np.linspace(0, 4, 401)
    clock = (time % 2 >= 1).astype(float)
    edges = measure.rising_edges(time, clock, 0.5)
    assert edges == pytest.approx([0.995, 2.995])
    crossing = measure.first_crossing(time, time, 1.5, 1.0, rising=True)
    assert crossing == pytest.approx(1.5)
    assert measure.first_crossing(time, time, 9.0, 1.0, rising=True) is None
