"""Tests of the production trim entry point (trim/production.py): the function with a tester's
callable, and the command `python3 -m trim.production FILE` on every measurement file of
tests/cases/production/ (each file's comments work its case by hand and state its expected exit,
`Expected: exit N`)."""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from trim import constants, production_trim, window
from trim.production import (PLAUSIBLE_KOHM, BadFile, ImplausibleValue, TrimReport,
                              read_measurements)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "production"
K, ALPHA = constants.K, constants.ALPHA

# file: (exit status, code, |Z_T| at the code, codes measured in order, error type); the details of
# some cases. Every file in CASES runs with the exit its comment states (expected_exit).
EXPECT = {
    "nominal": (0, 7, 5.03451, [8, 7, 6], None),
    "edge_low": (0, 15, 5.00006, [8, 15, 14], None),
    "edge_high": (0, 0, 4.999978, [8, 0, 1], None),
    "model_given": (0, 4, 5.041667, [8, 4, 3], None),
    "out_of_window_low": (1, None, None, [8], "OutOfWindow"),
    "out_of_window_high": (1, None, None, [8], "OutOfWindow"),
    "out_of_tolerance": (1, None, None, [8, 12, 13], "OutOfTolerance"),
    "missing_code": (1, None, None, [8, 12], "MeasurementFailed"),
    "nan_at_mid": (1, None, None, [], "MeasurementFailed"),
    "nan_in_list": (1, None, None, [], "MeasurementFailed"),
    "out_of_window_far_low": (1, None, None, [8], "OutOfWindow"),
    "out_of_window_far_high": (1, None, None, [8], "OutOfWindow"),
    "malformed": (2, None, None, None, None),
    "unknown_key": (2, None, None, None, None),
    "bad_value": (2, None, None, None, None),
    "bad_model": (2, None, None, None, None),
}
FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.]", re.M)  # how a bench prints a figure


def model(r_mid, k=K, alpha=ALPHA):
    """A part that follows the trim model: |Z_T|(code) = R_mid * units(code) / units(8)."""
    def measure(code):
        measure.calls.append(code)
        return r_mid * (32 + k + (1 - alpha) * code) / (32 + k + 8 * (1 - alpha))
    measure.calls = []
    return measure


CASE_NAMES = sorted(p.stem for p in CASES.glob("*.toml"))


def expected_exit(name):
    """The exit a case file's leading comments state (`Expected: exit N`, once); None if none."""
    comments = []
    for line in (CASES / f"{name}.toml").read_text().splitlines():
        if not line.startswith("#"):
            break
        comments.append(line)
    found = re.findall(r"Expected: exit (\d)\b", "\n".join(comments))
    return int(found[0]) if len(found) == 1 else None


def command(name, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "trim.production", str(CASES / f"{name}.toml")],
                          cwd=cwd, capture_output=True, text=True, timeout=60)


def test_case_files_and_details_agree():
    assert CASE_NAMES and set(EXPECT) <= set(CASE_NAMES)
    for name, (status, *_) in EXPECT.items():
        assert expected_exit(name) == status, name


@pytest.mark.parametrize("name", CASE_NAMES)
def test_command(name):
    status = expected_exit(name)
    assert status in (0, 1, 2), f"{name}.toml states no `Expected: exit N` in its leading comments"
    out = command(name)
    assert out.returncode == status, out.stdout + out.stderr
    assert "Traceback" not in out.stderr
    assert not re.search(r"^code\s*=", out.stdout, re.M) or status == 0
    if status == 0:
        first, *rest = out.stdout.splitlines()
        assert rest[0] == f"production trim: ACCEPT, {first.replace(' = ', ' ')}"
        assert out.stderr == ""
    elif status == 1:
        assert out.stdout.startswith("production trim: REJECT") and "result:" not in out.stdout
        assert "part rejected, no code: " in out.stderr
    else:  # a file error: no code, no report, not a rejected part
        assert out.stdout == ""
        assert "cannot" in out.stderr and f"{name}.toml" in out.stderr
        assert "rejected" not in out.stderr
    if name not in EXPECT:
        return
    _, code, rt, steps, error = EXPECT[name]
    if status == 0:
        assert out.stdout.splitlines()[0] == f"code = {code}"
        assert f"result: code {code}, {rt:.6g} kOhm" in out.stdout
    elif status == 1:
        assert f"error: {error}: " in out.stdout
        assert f"part rejected, no code: {error}: " in out.stderr


def test_command_from_another_directory(tmp_path):
    """The file run as a script from elsewhere, and -m with the root on PYTHONPATH."""
    case = str(CASES / "nominal.toml")
    script = subprocess.run([sys.executable, str(ROOT / "trim" / "production.py"), case],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert script.returncode == 0, script.stderr
    assert script.stdout.splitlines()[0] == "code = 7" and script.stderr == ""
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"} | {"PYTHONPATH": str(ROOT)}
    module = subprocess.run([sys.executable, "-m", "trim.production", case],
                            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert module.returncode == 0, module.stderr
    assert module.stdout == script.stdout
    bad = subprocess.run([sys.executable, str(ROOT / "trim" / "production.py"),
                          str(CASES / "values_in_ohm.toml")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert bad.returncode == 2 and bad.stdout == "" and "Traceback" not in bad.stderr


@pytest.mark.parametrize("name", [n for n, e in EXPECT.items() if e[0] != 2])
def test_file_through_the_function(name):
    """The command's lookup, through production_trim: the same code, steps and error."""
    status, code, rt, steps, error = EXPECT[name]
    meas = read_measurements(CASES / f"{name}.toml")
    table = meas.pop("measured")
    got, report = production_trim(lambda c: table[c], **meas)
    assert got == code
    assert [c for c, _ in report.steps] == steps
    assert report.error_type == error
    if code is not None:
        assert report.rt_kohm == pytest.approx(rt, rel=1e-9)


def test_missing_code_is_a_clear_measurement_failure():
    out = command("missing_code")
    assert "measurement at code 11 failed" in out.stderr
    assert "holds no measured |Z_T| for code 11" in out.stderr


@pytest.mark.parametrize("name", [n for n in CASE_NAMES
                                  if expected_exit(n) == 2 and n != "bad_model"])
def test_unreadable_files_raise_badfile(name):
    """Every file error but bad_model (alpha out of range: the function's ValueError) is the reader's."""
    with pytest.raises(BadFile):
        read_measurements(CASES / f"{name}.toml")


def test_plausible_band_splits_units_from_parts():
    """kOhm of any part near the target inside; the same in Ohm or MOhm outside (a factor 1000)."""
    lo, hi = PLAUSIBLE_KOHM
    for kohm in (3.9, 4.307248, 5.0, 6.126027, 6.3):
        assert lo < kohm < hi and not lo < kohm * 1e3 < hi and not lo < kohm * 1e-3 < hi


def test_missing_file_exits_2(tmp_path):
    out = subprocess.run([sys.executable, "-m", "trim.production", str(tmp_path / "none.toml")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert out.returncode == 2 and out.stdout == "" and "cannot read" in out.stderr


# ---- the function with a tester's callable -----------------------------------------------------

def test_nominal_part_defaults_from_constants():
    """R_mid of tt (5.1529 kOhm: Z_T(code 8) of the extracted core at tt, 27 C, 3.3 V at 80149bf;
    production code 7), on the model with trim/constants.py's k and alpha."""
    measure = model(5.1529)
    code, report = production_trim(measure)
    assert isinstance(report, TrimReport) and report.accepted
    assert (report.target_kohm, report.k, report.alpha, report.tol) == (constants.TARGET_KOHM, K, ALPHA, 0.025)
    assert code == 7 and type(code) is int
    assert report.steps == [(8, 5.1529), (7, pytest.approx(5.033712, rel=1e-6)),
                            (6, pytest.approx(4.914523, rel=1e-6))]
    assert measure.calls == [8, 7, 6]
    assert report.r_mid_kohm == 5.1529 and report.rt_kohm == pytest.approx(5.033712, rel=1e-6)
    assert report.solved_code == pytest.approx(6.717155, abs=1e-6) and report.predicted_code == 7
    assert report.window_kohm == pytest.approx((4.303251, 6.135290), rel=1e-6)
    assert report.error_kind is None and report.message == ""


@pytest.mark.parametrize("r_mid, code, rt", [(4.6512, 11, 4.973951), (5.6532, 3, 4.999398),
                                             (4.8703, 9, 4.982952), (5.0816, 7, 4.964061)])
def test_model_parts(r_mid, code, rt):
    """R_mid of fast_cold and slow_hot from `signoff sim signoff/jortia.toml trim --corner C
    --samples 0` on the circuit at f205626 (trim at 27 C, 3.3 V; the bench's production codes 11 and 3),
    and of two mismatch samples at tt (samples 10 and 14) from the earlier run at 6f3466d, not rerun
    yet, on the model."""
    got, report = production_trim(model(r_mid))
    assert got == code and report.rt_kohm == pytest.approx(rt, rel=1e-6)
    assert abs(report.rt_kohm / 5.0 - 1) <= 0.025


@pytest.mark.parametrize("edge", [0, 1])
def test_just_outside_the_window_gets_no_code(edge):
    r_mid = window(5.0, K, ALPHA)[edge] * (1 + (1e-6 if edge else -1e-6))
    measure = model(r_mid)
    code, report = production_trim(measure)
    assert code is None and not report.accepted
    assert report.error_kind == "out of window" and report.error_type == "OutOfWindow"
    assert measure.calls == [8] and report.predicted_code is None and report.rt_kohm is None


def test_out_of_tolerance_gets_no_code():
    code, report = production_trim(model(4.6, alpha=0.9))
    assert code is None and report.error_kind == "out of tolerance"
    assert [c for c, _ in report.steps] == [8, 12, 13] and report.predicted_code == 12


@pytest.mark.parametrize("bad", [RuntimeError("tester: no contact"), math.nan, math.inf, -5.0, 0.0, None])
def test_failed_measurement_gets_no_code(bad):
    def measure(code):
        if code == 7:
            if isinstance(bad, Exception):
                raise bad
            return bad
        return 5.1529
    code, report = production_trim(measure)
    assert code is None and report.error_kind == "measurement failed"
    assert report.steps == [(8, 5.1529)] and "code 7" in report.message
    assert "error: MeasurementFailed: measurement at code 7" in report.text()


def test_predicted_code_is_the_one_measured_after_mid():
    lo, hi = window(5.0, K, ALPHA)
    for i in range(101):
        r_mid = lo + (hi - lo) * i / 100
        code, report = production_trim(model(r_mid))
        assert code is not None
        if report.predicted_code != 8:
            assert report.steps[1][0] == report.predicted_code
        assert abs(code - report.predicted_code) <= 1


def test_report_text():
    _, ok = production_trim(model(5.1529), part="lot 7 die 12")
    text = ok.text()
    assert text.splitlines()[0] == "production trim: ACCEPT, code 7"
    assert "part: lot 7 die 12" in text and "R_mid window: 4.30325 to 6.13529 kOhm" in text
    assert "steps (code: kOhm): 8: 5.1529, 7: 5.03371, 6: 4.91452" in text
    assert str(ok) == text
    assert not FIGURE_LINE.search(text), "the trim bench prints the report: no `name = number` lines"
    _, bad = production_trim(model(6.5))
    assert bad.text().splitlines()[0] == "production trim: REJECT (out of window), no code"
    assert "no code" in bad.text() and "result:" not in bad.text()


@pytest.mark.parametrize("kwargs", [{"alpha": 1.0}, {"k": -40.0}, {"target": 0.0}, {"tol": -0.01}])
def test_bad_arguments_raise(kwargs):
    with pytest.raises(ValueError):
        production_trim(lambda code: 5.0, **kwargs)


@pytest.mark.parametrize("target", [5000.0, 0.005, math.inf, math.nan])
def test_target_in_other_units_raises(target):
    measure = model(5.1529)
    with pytest.raises(ImplausibleValue, match="target"):
        production_trim(measure, target=target)
    assert measure.calls == []


@pytest.mark.parametrize("scale, at", [(1e3, 8), (1e-3, 8), (1e3, 7)])
def test_measure_in_other_units_raises_not_rejects(scale, at):
    """A tester's callable in Ohm or MOhm (at code 8, or only at a later code) is the caller's
    error (ImplausibleValue, a ValueError), never a rejected part."""
    nominal = model(5.1529)
    measure = lambda code: nominal(code) * (scale if code == at else 1.0)
    with pytest.raises(ImplausibleValue, match=f"at code {at}") as info:
        production_trim(measure)
    assert isinstance(info.value, ValueError)


@pytest.mark.parametrize("r_mid", [3.9, 6.3])
def test_plausible_part_out_of_window_is_rejected(r_mid):
    code, report = production_trim(model(r_mid))
    assert code is None and report.error_type == "OutOfWindow"


def test_trim_bench_calls_the_production_entry_point():
    text = (ROOT / "benches" / "trim_run.py").read_text()
    assert "production_trim(" in text and re.search(r"^from trim\.production import production_trim", text, re.M)
    assert not re.search(r"(?<!production_)trim\(", text), "the bench calls the procedure only through production_trim"
