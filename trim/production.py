"""Production trim of |Z_T(10 MHz)|: the entry point a tester calls (review findings R2, R6).

From Python, with the tester's measurement (|Z_T| at 10 MHz in kOhm with TRIM3..0 = code):

    from trim.production import production_trim
    code, report = production_trim(measure)     # target, k, alpha from trim/constants.py
    log.write(report.text())                    # the part's trim record
    if code is None:                            # rejected: no code is burnt (never clamped)
        ...
    else:
        burn_fuses(code)

From a shell, with the tester's measurements in a TOML file:

    python3 -m trim.production FILE             # from the project root (or with it on PYTHONPATH)
    python3 path/to/trim/production.py FILE     # from any directory

FILE holds `measured`, |Z_T| in kOhm by code, either a list of exactly 16 values (index = code,
0..15) or a table (`measured = { 8 = 5.04, 7 = 4.92 }`) of the codes measured, which must include
code 8; optional `part` (a name for the report) and `target`, `k`, `alpha` (default:
trim/constants.py). The procedure (trim/procedure.py) asks the file for the codes it needs; a code
the table lacks, or a nan, is a failed measurement. Every value and the target must lie in
PLAUSIBLE_KOHM (a gain in Ohm or MOhm is a file error, not a rejected part).
Prints `code = N` and the report (exit 0), or the report of a rejected part and its error (exit 1),
or why the file cannot be read or used (exit 2; no code, no report).
"""
from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

if __name__ == "__main__" and not __package__:  # run as a file: python3 path/to/trim/production.py
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the project root, for package trim
    __package__ = "trim"

from . import constants
from .procedure import (CODE_MAX, CODE_MID, CODE_MIN, MeasurementFailed, OutOfTolerance,
                        OutOfWindow, TrimError, solve_code, trim, window)

TOL = 0.025  # architecture, "Trim (production procedure)": at most 2.5 % from target after refinement
# Plausible |Z_T| and target, kOhm: a factor 30 (about sqrt(1000)) either side of the design target.
# A gain near 5 kOhm written in Ohm or MOhm is a factor 1000 off and falls outside; a part out of
# the trim window (R_mid 4.31 to 6.13 kOhm) but inside the band, as 3.9 or 6.3, stays a rejected part.
PLAUSIBLE = 30.0
PLAUSIBLE_KOHM = (constants.TARGET_KOHM / PLAUSIBLE, constants.TARGET_KOHM * PLAUSIBLE)

ERROR_KINDS = {OutOfWindow: "out of window", OutOfTolerance: "out of tolerance",
               MeasurementFailed: "measurement failed"}


class ImplausibleValue(ValueError):
    """A target or a measured |Z_T| outside PLAUSIBLE_KOHM: a unit mistake (Ohm, MOhm), not a part."""


def implausible(value: float) -> bool:
    """A finite, positive number outside PLAUSIBLE_KOHM (nan, inf and <= 0 are failed measurements)."""
    lo, hi = PLAUSIBLE_KOHM
    return math.isfinite(value) and value > 0.0 and not lo <= value <= hi


@dataclass
class TrimReport:
    """What the trim of one part did: inputs, every measurement, the code or the reason for none."""

    target_kohm: float
    tol: float
    k: float
    alpha: float
    window_kohm: tuple[float, float]             # R_mid window (lo, hi)
    steps: list[tuple[int, float]] = field(default_factory=list)  # (code, kOhm) in measured order
    r_mid_kohm: float | None = None              # |Z_T| at code 8, if measured
    solved_code: float | None = None             # unrounded code from R_mid
    predicted_code: int | None = None            # solved_code rounded; None outside the window
    code: int | None = None                      # the code to burn; None for a rejected part
    rt_kohm: float | None = None                 # |Z_T| at that code
    error_kind: str | None = None                # "out of window", "out of tolerance", "measurement failed"
    error_type: str | None = None                # OutOfWindow, OutOfTolerance, MeasurementFailed
    message: str = ""                            # the procedure's error message
    part: str | None = None

    @property
    def accepted(self) -> bool:
        return self.code is not None

    def text(self) -> str:
        """The report as lines for a tester log (no `name = number` lines: they are figures)."""
        lo, hi = self.window_kohm
        head = (f"production trim: ACCEPT, code {self.code}" if self.accepted
                else f"production trim: REJECT ({self.error_kind}), no code")
        lines = [head]
        if self.part is not None:
            lines.append(f"  part: {self.part}")
        lines.append(f"  target {self.target_kohm:.5g} kOhm, tolerance {100 * self.tol:.3g} % "
                     f"({self.target_kohm * (1 - self.tol):.5g} to {self.target_kohm * (1 + self.tol):.5g} kOhm); "
                     f"k {self.k:.5g}, alpha {self.alpha:.5g}")
        lines.append(f"  R_mid window: {lo:.6g} to {hi:.6g} kOhm")
        lines.append("  R_mid (code 8): " + ("not measured" if self.r_mid_kohm is None
                                              else f"{self.r_mid_kohm:.6g} kOhm"))
        if self.solved_code is not None:
            pred = (f"{self.predicted_code}" if self.predicted_code is not None
                    else "none (R_mid outside the window)")
            lines.append(f"  predicted code: {self.solved_code:.3f} -> {pred}")
        lines.append("  steps (code: kOhm): " + (", ".join(f"{c}: {v:.6g}" for c, v in self.steps) or "none"))
        if self.accepted:
            lines.append(f"  result: code {self.code}, {self.rt_kohm:.6g} kOhm "
                         f"({100 * (self.rt_kohm / self.target_kohm - 1):+.3f} % from target)")
        else:
            lines.append(f"  error: {self.error_type}: {self.message}")
        return "\n".join(lines)

    __str__ = text


def production_trim(measure: Callable[[int], float], *, target: float = constants.TARGET_KOHM,
                    k: float = constants.K, alpha: float = constants.ALPHA, tol: float = TOL,
                    part: str | None = None) -> tuple[int | None, TrimReport]:
    """Trim one part: (code, report); code is the int to burn, or None when the part is rejected.

    measure(code) returns |Z_T(10 MHz)| in kOhm with TRIM3..0 = code (the tester's callable, or the
    trim bench's simulation). The procedure is trim.procedure.trim; a TrimError (out of window, out
    of tolerance, a failed measurement) becomes a rejected part with its reason in the report.
    Arguments out of range (alpha outside [0, 1), k <= -32, tol < 0) raise ValueError; a target,
    or a finite positive measure(code), outside PLAUSIBLE_KOHM raises ImplausibleValue (a
    ValueError: kOhm expected), never a rejected part.
    """
    lo, hi = PLAUSIBLE_KOHM
    if not lo <= target <= hi:
        raise ImplausibleValue(f"target = {target!r} kOhm outside the plausible {lo:.4g} to {hi:.4g} kOhm "
                               f"(a target in Ohm or MOhm?)")

    def checked(code: int):
        value = measure(code)
        try:
            number = float(value)
        except (TypeError, ValueError):
            return value  # the procedure reports it as a failed measurement
        if implausible(number):
            raise ImplausibleValue(f"measured |Z_T| = {number!r} kOhm at code {code} outside the plausible "
                                   f"{lo:.4g} to {hi:.4g} kOhm (values in Ohm or MOhm?)")
        return value

    report = TrimReport(target_kohm=target, tol=tol, k=k, alpha=alpha,
                        window_kohm=window(target, k, alpha), part=part)
    try:
        result = trim(checked, target=target, k=k, alpha=alpha, tol=tol)
    except TrimError as exc:
        if isinstance(exc.__cause__, ImplausibleValue):  # trim() wraps what measure raised
            raise exc.__cause__ from None
        report.steps = list(exc.steps)
        report.error_type = type(exc).__name__
        report.error_kind = next(v for t, v in ERROR_KINDS.items() if isinstance(exc, t))
        report.message = str(exc)
    else:
        report.steps = list(result.steps)
        report.code, report.rt_kohm = result.code, result.rt_kohm
    if report.steps and report.steps[0][0] == CODE_MID:
        report.r_mid_kohm = report.steps[0][1]
        report.solved_code = solve_code(report.r_mid_kohm, target, k, alpha)
        if report.error_type != "OutOfWindow":  # the procedure goes on from R_mid to this code
            report.predicted_code = math.floor(report.solved_code + 0.5)  # as trim.procedure rounds
    return report.code, report


# ---- the command ---------------------------------------------------------------------------------

class BadFile(Exception):
    """The measurement file cannot be read or does not hold what the command needs."""


KEYS = {"measured", "part", "target", "k", "alpha"}


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BadFile(f"{what} must be a number, not {value!r}")
    return float(value)


def _kohm(value, what: str) -> float:
    """A measured |Z_T|: a number within PLAUSIBLE_KOHM, or nan, inf, <= 0 (failed measurements)."""
    number = _number(value, what)
    if implausible(number):
        lo, hi = PLAUSIBLE_KOHM
        raise BadFile(f"{what} = {number!r} kOhm outside the plausible {lo:.4g} to {hi:.4g} kOhm "
                      f"(values in Ohm or MOhm?)")
    return number


def read_measurements(path: Path) -> dict:
    """{'measured': {code: kOhm}, 'part', 'target', 'k', 'alpha'} from a measurement file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise BadFile(str(exc)) from exc
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise BadFile(f"unknown keys {unknown} (known: {sorted(KEYS)})")
    if "measured" not in data:
        raise BadFile("no `measured` (|Z_T| in kOhm by code)")
    raw = data["measured"]
    if isinstance(raw, list):
        if len(raw) != CODE_MAX - CODE_MIN + 1:  # a line lost or doubled shifts every code after it
            raise BadFile(f"`measured` has {len(raw)} entries; a list holds exactly "
                          f"{CODE_MAX - CODE_MIN + 1}, codes {CODE_MIN}..{CODE_MAX} (a table holds some)")
        items = list(enumerate(raw))
    elif isinstance(raw, dict):
        items = []
        for key, value in raw.items():
            if not (key.isdigit() and CODE_MIN <= int(key) <= CODE_MAX):
                raise BadFile(f"`measured` key {key!r} is not a code {CODE_MIN}..{CODE_MAX}")
            items.append((int(key), value))
        if not items:
            raise BadFile("`measured` is empty")
    else:
        raise BadFile(f"`measured` must be a list or a table, not {type(raw).__name__}")
    out = {"measured": {c: _kohm(v, f"measured at code {c}") for c, v in items}}
    if CODE_MID not in out["measured"]:
        raise BadFile(f"`measured` has no code {CODE_MID} (R_mid, which the procedure always needs)")
    if "part" in data:
        if not isinstance(data["part"], str):
            raise BadFile(f"`part` must be a string, not {data['part']!r}")
        out["part"] = data["part"]
    for key in ("target", "k", "alpha"):
        if key in data:
            out[key] = _number(data[key], f"`{key}`")
    lo, hi = PLAUSIBLE_KOHM
    if "target" in out and not lo <= out["target"] <= hi:
        raise BadFile(f"`target` = {out['target']!r} kOhm outside the plausible {lo:.4g} to {hi:.4g} kOhm "
                      f"(a target in Ohm or MOhm?)")
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m trim.production",
                                     description="Production trim code from measured |Z_T(10 MHz)| by code.")
    parser.add_argument("file", type=Path, help="TOML file with `measured` (kOhm by code)")
    args = parser.parse_args(argv)
    try:
        meas = read_measurements(args.file)
    except BadFile as exc:
        print(f"trim.production: cannot read {args.file}: {exc}", file=sys.stderr)
        return 2
    table = meas["measured"]

    def lookup(code: int) -> float:
        if code not in table:
            raise LookupError(f"{args.file} holds no measured |Z_T| for code {code}")
        return table[code]

    kwargs = {key: meas[key] for key in ("target", "k", "alpha", "part") if key in meas}
    try:
        code, report = production_trim(lookup, **kwargs)
    except ValueError as exc:  # target, k or alpha out of range (ImplausibleValue included)
        print(f"trim.production: cannot use {args.file}: {exc}", file=sys.stderr)
        return 2
    if code is None:
        print(report.text())
        print(f"trim.production: part rejected, no code: {report.error_type}: {report.message}",
              file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(report.text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
