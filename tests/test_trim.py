"""Tests of trim.procedure against hand-worked cases (tests/cases/trim_cases.toml) and the gain formula

    Z_T(code) = A_f * R2 * (32 + k + (1 - alpha) * code) / 8.
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

import pytest

from trim import (MeasurementFailed, OutOfTolerance, OutOfWindow, TrimError,
                  span, trim, window)

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trim_cases.toml").read_text())["case"]
ERRORS = {"window": OutOfWindow, "tolerance": OutOfTolerance, "measurement": MeasurementFailed}
FAILS = {"nan": math.nan, "inf": math.inf, "zero": 0.0, "none": None}


def z_t(code, k, alpha, af_r2=1.0):
    """Z_T(code) = A_f*R2*(32 + k + (1 - alpha)*code)/8."""
    return af_r2 * (32.0 + k + (1.0 - alpha) * code) / 8.0


def plant(case):
    """measure(code) for a case; records every code asked for in .calls."""
    if "measured" in case:
        table = case["measured"]
        gain = lambda code: table[code]
    else:
        pk = case.get("plant_k", case["k"])
        pa = case.get("plant_alpha", case["alpha"])
        r = case["r_mid"] * (1.0 + case.get("gain_error", 0.0))
        gain = lambda code: r * (32.0 + pk + (1.0 - pa) * code) / (32.0 + pk + 8.0 * (1.0 - pa))
    fail = case.get("fail", {})

    def measure(code):
        measure.calls.append(code)
        if code == fail.get("code"):
            if fail["mode"] == "raise":
                raise RuntimeError("tester: no signal")
            if fail["mode"] == "negative":
                return -gain(code)
            return FAILS[fail["mode"]]
        return gain(code)

    measure.calls = []
    return measure


def run(case, measure):
    return trim(measure, target=case.get("target", 5.0), k=case["k"],
                alpha=case["alpha"], tol=case.get("tol", 0.025))


@pytest.mark.parametrize("case", CASES, ids=[c["id"] for c in CASES])
def test_case(case):
    measure = plant(case)
    if "expect_error" in case:
        with pytest.raises(ERRORS[case["expect_error"]]) as info:
            run(case, measure)
        assert isinstance(info.value, TrimError)
        assert [c for c, _ in info.value.steps] == [c for c in measure.calls if c != case.get("fail", {}).get("code")]
    else:
        res = run(case, measure)
        assert res.code == case["expect_code"]
        assert res.rt_kohm == pytest.approx(case["expect_rt"], rel=1e-6)
        assert res.steps[0] == (8, res.r_mid_kohm)
        assert [c for c, _ in res.steps] == measure.calls
    if "expect_codes" in case:
        assert measure.calls == case["expect_codes"]
    assert all(isinstance(c, int) and 0 <= c <= 15 for c in measure.calls)


@pytest.mark.parametrize("k, alpha", [(0.0, 0.0), (4.0, 0.0), (4.0, 0.1), (6.5, 0.2)])
def test_span_is_ratio_of_gains(k, alpha):
    s0, s15 = span(k, alpha)
    assert s0 == pytest.approx(z_t(0, k, alpha, 3.7) / z_t(8, k, alpha, 3.7), rel=1e-12)
    assert s15 == pytest.approx(z_t(15, k, alpha, 3.7) / z_t(8, k, alpha, 3.7), rel=1e-12)


@pytest.mark.parametrize("k, alpha", [(0.0, 0.0), (4.0, 0.0), (4.0, 0.1), (6.5, 0.2)])
def test_window_is_target_over_span(k, alpha):
    s0, s15 = span(k, alpha)
    assert window(5.0, k, alpha) == pytest.approx((5.0 / s15, 5.0 / s0), rel=1e-12)


def test_span_window_by_hand():
    # k = 0, alpha = 0: s0 = 32/40, s15 = 47/40; window = (200/47, 200/32)
    assert span(0.0, 0.0) == pytest.approx((0.8, 1.175), rel=1e-12)
    assert window(5.0, 0.0, 0.0) == pytest.approx((4.2553191, 6.25), rel=1e-7)
    # k = 4, alpha = 0.1: s0 = 36/43.2, s15 = 49.5/43.2; window = (216/49.5, 216/36)
    assert span(4.0, 0.1) == pytest.approx((0.8333333, 1.1458333), rel=1e-7)
    assert window(5.0, 4.0, 0.1) == pytest.approx((4.3636364, 6.0), rel=1e-7)


@pytest.mark.parametrize("k, alpha", [(0.0, 0.0), (4.0, 0.1)])
@pytest.mark.parametrize("edge, factor", [(0, 1.0 - 1e-6), (1, 1.0 + 1e-6)])
def test_just_outside_window_raises_no_clamp(k, alpha, edge, factor):
    r_mid = window(5.0, k, alpha)[edge] * factor
    with pytest.raises(OutOfWindow):
        trim(plant({"r_mid": r_mid, "k": k, "alpha": alpha}), k=k, alpha=alpha)


@pytest.mark.parametrize("k, alpha", [(0.0, 0.0), (4.0, 0.1), (6.0, 0.2)])
def test_ideal_plant_sweep_within_half_step(k, alpha):
    """Across the window, an ideal plant trims to within half a step R_mid*(1-alpha)/units(8)."""
    lo, hi = window(5.0, k, alpha)
    for i in range(201):
        r_mid = lo + (hi - lo) * i / 200
        res = trim(plant({"r_mid": r_mid, "k": k, "alpha": alpha}), k=k, alpha=alpha)
        half_step = 0.5 * r_mid * (1.0 - alpha) / (32.0 + k + 8.0 * (1.0 - alpha))
        assert abs(res.rt_kohm - 5.0) <= half_step * (1.0 + 1e-9)
        assert len(res.steps) <= 3


@pytest.mark.parametrize("kwargs", [{"alpha": 1.0}, {"alpha": -0.1}, {"k": -40.0},
                                    {"target": 0.0}, {"tol": -0.01}])
def test_bad_arguments(kwargs):
    with pytest.raises(ValueError):
        trim(lambda code: 5.0, **kwargs)
