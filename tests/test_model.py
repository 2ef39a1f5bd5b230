# Tests of the loop model

import json
import math
import pathlib

import numpy as np
import pytest

from breve.model import (
    LoopParameters,
    dc_mean,
    design_weights,
    path_coefficients,
    pole_magnitude,
    quantize,
    simulate,
    sndr_db,
    stf_peak_db,
)

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def typical():
    # Values near the typical corner's design point, written for these tests
    return LoopParameters.from_dict(json.loads((CASES / "loop_parameters_typical.json").read_text()))


def changed(params, **values):
    return LoopParameters.from_dict({**params.to_dict(), **values})


def test_missing_parameter_raises(typical):
    values = typical.to_dict()
    del values["g1"]
    with pytest.raises(ValueError, match="g1"):
        LoopParameters.from_dict(values)


def test_nonfinite_parameter_raises(typical):
    with pytest.raises(ValueError, match="w2"):
        changed(typical, w2=float("nan"))


def test_quantizer_levels(typical):
    assert quantize(typical, 0.1) == 1
    assert quantize(typical, 0.0) == 0
    assert quantize(typical, -0.1) == -1


def test_dc_means_track_input(typical):
    for level in (-0.5, 0.0, 0.5):
        assert abs(dc_mean(typical, level) - level) < 0.01


def test_typical_loop_converts(typical):
    print("checking SNDR at -3 dBFS over 16,384 codes")
    assert sndr_db(typical, codes=16384) > 80


def test_small_first_capacitor_breaks_the_loop(typical):
    print("checking that a ten times larger g1 collapses SNDR")
    assert sndr_db(changed(typical, g1=10 * typical.g1), codes=16384) < 60


def test_inverted_second_path_runs_first_order(typical):
    print("checking that an inverted w2 collapses SNDR")
    assert sndr_db(changed(typical, w2=-typical.w2), codes=16384) < 60


def test_ideal_loop_has_no_idle_error(typical):
    ideal = changed(typical, noise_white_v2_hz=0.0, noise_flicker_v2_hz=0.0,
                    offset_high_v=0.0, offset_low_v=0.0)
    codes = simulate(ideal, np.zeros(4096), noise=False)["codes"]
    assert abs(np.mean(codes[256:])) < 1e-3


def test_design_weights_meet_the_target_ntf(typical):
    w1, w2 = design_weights(typical.g1, typical.g2)
    first, second = path_coefficients(changed(typical, w1=w1, w2=w2))
    assert math.isclose(first, 1.5) and math.isclose(second, 1.0)


def test_stf_peaking_grows_with_rc_speed(typical):
    assert stf_peak_db(changed(typical, g1=1.33 * typical.g1, g2=1.33 * typical.g2)) > stf_peak_db(typical)


def test_linearised_loop_is_stable_only_with_its_own_g1(typical):
    assert pole_magnitude(typical) < 1
    assert pole_magnitude(changed(typical, g1=10 * typical.g1)) > 1
