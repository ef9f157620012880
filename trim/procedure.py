"""Trim procedure for |Z_T| of the capacitive-feedback TIA (review findings R2, R6).

Gain with the 4-bit binary C1 trim, code = 0..15:

    Z_T(code) = A_f * R2 * (32 + k + (1 - alpha) * code) / 8

    k      parasitic capacitance units on the sensing node (netlist, about 4)
    alpha  residual fraction of an off switch (netlist, about 0..0.2)

Relative to mid code 8 the unknown A_f * R2 cancels:

    Z_T(code) / Z_T(8) = (32 + k + (1 - alpha) * code) / (32 + k + 8 * (1 - alpha))

Procedure: measure R_mid = |Z_T(10 MHz)| at code 8; reject R_mid outside
[target / s15, target / s0]; solve the ratio for the code that hits the target
and round it to the nearest integer; measure there; measure the one neighbour
on the side of the target and keep it if it is nearer; reject a result more
than tol away from the target.  measure(code) is the simulation bench or the
production tester; it returns |Z_T| in kOhm.  Nothing is printed here.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

CODE_MIN, CODE_MID, CODE_MAX = 0, 8, 15
EDGE_RTOL = 1e-9  # float rounding at the window edges only; not a trim margin


class TrimError(Exception):
    """The part cannot be trimmed; .steps holds the (code, kOhm) measured so far."""

    def __init__(self, message: str, steps=()):
        super().__init__(message)
        self.steps = list(steps)


class OutOfWindow(TrimError):
    """R_mid outside [target / s15, target / s0]: no code reaches the target."""


class OutOfTolerance(TrimError):
    """|R_T - target| > tol * target after the refinement step."""


class MeasurementFailed(TrimError):
    """measure(code) raised, or returned nan, inf or a value <= 0."""


@dataclass
class TrimResult:
    """Trimmed code, its measured |Z_T| and R_mid (kOhm), and every (code, kOhm) step."""

    code: int
    rt_kohm: float
    r_mid_kohm: float
    steps: list[tuple[int, float]] = field(default_factory=list)


def _units(code: float, k: float, alpha: float) -> float:
    """Feedback capacitance in units: 32 + k + (1 - alpha) * code."""
    return 32.0 + k + (1.0 - alpha) * code


def _check_model(k: float, alpha: float) -> None:
    if not 0.0 <= alpha < 1.0:
        raise ValueError(f"alpha = {alpha} must lie in [0, 1)")
    if not 32.0 + k > 0.0:
        raise ValueError(f"k = {k} must exceed -32")


def span(k: float, alpha: float) -> tuple[float, float]:
    """s0 = (32 + k) / (32 + k + 8(1 - alpha)),  s15 = (32 + k + 15(1 - alpha)) / (32 + k + 8(1 - alpha))."""
    _check_model(k, alpha)
    mid = _units(CODE_MID, k, alpha)
    return _units(CODE_MIN, k, alpha) / mid, _units(CODE_MAX, k, alpha) / mid


def window(target: float, k: float, alpha: float) -> tuple[float, float]:
    """R_mid window (lo, hi) = (target / s15, target / s0).

    Written as target * units(8) / units(n) so that exact ratios stay exact in float.
    """
    _check_model(k, alpha)
    mid = _units(CODE_MID, k, alpha)
    return (target * mid / _units(CODE_MAX, k, alpha),
            target * mid / _units(CODE_MIN, k, alpha))


def solve_code(r_mid: float, target: float, k: float, alpha: float) -> float:
    """Unrounded code solving R_mid * units(code) / units(8) = target:

    code = (target / R_mid * (32 + k + 8(1 - alpha)) - (32 + k)) / (1 - alpha)
    """
    _check_model(k, alpha)
    return (target * _units(CODE_MID, k, alpha) / r_mid - (32.0 + k)) / (1.0 - alpha)


def trim(measure: Callable[[int], float], target: float = 5.0, k: float = 4.0,
         alpha: float = 0.0, tol: float = 0.025) -> TrimResult:
    """Trim |Z_T| to target (kOhm) with at most three measurements.

    code0 = round_half_up(solve_code(R_mid)); the neighbour code0 + 1 is tried if
    R(code0) < target, code0 - 1 if R(code0) > target (when inside 0..15), and kept
    if strictly nearer.  Code 8 is not measured twice: R(8) = R_mid as code0 and as the neighbour.
    Raises OutOfWindow, MeasurementFailed or OutOfTolerance (all TrimError).
    """
    _check_model(k, alpha)
    if not target > 0.0:
        raise ValueError(f"target = {target} kOhm must be positive")
    if not tol >= 0.0:
        raise ValueError(f"tol = {tol} must be non-negative")
    steps: list[tuple[int, float]] = []

    def meas(code: int) -> float:
        try:
            value = float(measure(code))
        except Exception as exc:
            raise MeasurementFailed(f"measurement at code {code} failed: {exc!r}", steps) from exc
        if not (math.isfinite(value) and value > 0.0):
            raise MeasurementFailed(f"measurement at code {code} returned {value!r} kOhm", steps)
        steps.append((code, value))
        return value

    r_mid = meas(CODE_MID)
    lo, hi = window(target, k, alpha)
    if not lo * (1.0 - EDGE_RTOL) <= r_mid <= hi * (1.0 + EDGE_RTOL):
        raise OutOfWindow(f"R_mid = {r_mid:.4g} kOhm outside [{lo:.4g}, {hi:.4g}] kOhm "
                          f"for target {target:.4g} kOhm (k = {k}, alpha = {alpha})", steps)

    code = math.floor(solve_code(r_mid, target, k, alpha) + 0.5)
    if not CODE_MIN <= code <= CODE_MAX:  # guaranteed by the window; never clamped
        raise AssertionError(f"solved code {code} outside {CODE_MIN}..{CODE_MAX} with R_mid in window")
    rt = r_mid if code == CODE_MID else meas(code)

    side = (rt < target) - (rt > target)  # +1 below target, -1 above, 0 on target
    nb = code + side
    if side and CODE_MIN <= nb <= CODE_MAX:
        r_nb = r_mid if nb == CODE_MID else meas(nb)
        if abs(r_nb - target) < abs(rt - target):
            code, rt = nb, r_nb

    if abs(rt - target) > tol * target:
        raise OutOfTolerance(f"code {code}: |Z_T| = {rt:.4g} kOhm is {100 * (rt / target - 1):+.2f} % "
                             f"from {target:.4g} kOhm (limit {100 * tol:.2f} %)", steps)
    return TrimResult(code=code, rt_kohm=rt, r_mid_kohm=r_mid, steps=steps)
