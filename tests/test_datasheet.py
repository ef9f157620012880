"""The datasheet generator's readers (doc/lastrun.py, doc/datasheet.py): they parse a signoff run's
folder and fail, never skip, on what they cannot read. Input: tests/cases/datasheet_run (made up)."""
import hashlib
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import lastrun  # noqa: E402
from lastrun import RunError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_run"


def test_points_parse():
    p = lastrun.parse_where("tt temp=-40 vdd=3.0 sample 11")
    assert (p.corner, p.temp, p.vdd, p.sample) == ("tt", -40.0, 3.0, 11)
    p = lastrun.parse_where("slow_cold")
    assert (p.corner, p.temp, p.vdd, p.sample) == ("slow_cold", None, None, None)
    f = lastrun.parse_folder("fast_cold_temp_125_vdd_3.6")
    assert (f.corner, f.temp, f.vdd, f.sample, f.text) == ("fast_cold", 125.0, 3.6, None, "fast_cold temp=125 vdd=3.6")
    assert lastrun.parse_folder("slow_cold_sample_16").sample == 16


@pytest.mark.parametrize("bad", ["tt temp=27", "TT", "tt sample x", ""])
def test_bad_point_fails(bad):
    with pytest.raises(RunError):
        lastrun.parse_where(bad)


def test_limits_and_margin():
    assert datasheet.limit(4.75, 5.25) == "4.75 to 5.25"
    assert datasheet.limit(None, 2.0) == "<= 2"
    assert datasheet.limit(-0.3, None) == ">= -0.3"
    with pytest.raises(RunError):
        datasheet.limit(None, None)
    assert datasheet.margin(5.2, 4.75, 5.25) == pytest.approx(0.05 / 5.25)
    assert datasheet.margin(2.5, None, 2.0) < 0


def test_run_reads_the_case():
    run = lastrun.Run(CASE)
    assert run.verdict() == "SIGNOFF OPEN"
    values = run.values()
    assert [v for _, v in values["transimpedance"]] == [5.0378, 5.09, 4.95]
    assert values["model_noise"] == []
    assert run.figure("ac", "af_10mhz", "tt") == pytest.approx(0.983989)
    with pytest.raises(RunError):
        run.figure("ac", "af_10mhz", "slow_hot")  # the log prints no such figure
    with pytest.raises(RunError):
        run.folders("echo")  # no such bench in the run
    trims = {t["point"].text: t["code"] for t in run.trim()}
    assert trims == {"tt temp=27 vdd=3.3": 8, "slow_hot temp=27 vdd=3.3": 4, "tt temp=27 vdd=3.3 sample 1": 9}


def test_trim_code_of_a_corner_the_trim_does_not_list():
    table = lastrun.corners()
    run = lastrun.Run(CASE)
    assert run.trim_code("tt", table) == (8, "tt")
    assert run.trim_code("slow_cold", table) == (4, "slow_hot")  # same process sections as slow_hot
    with pytest.raises(RunError):
        run.trim_code("fast_hot", table)  # no trim log with its process


def copy_case(tmp_path) -> Path:
    dst = tmp_path / "run"
    shutil.copytree(CASE, dst)
    return dst


def test_missing_report_and_sections_fail(tmp_path):
    with pytest.raises(RunError, match="report.json is missing"):
        lastrun.Run(tmp_path)
    run = copy_case(tmp_path)
    rep = json.loads((run / "report.json").read_text())
    del rep["inputs"]
    (run / "report.json").write_text(json.dumps(rep))
    with pytest.raises(RunError, match="inputs"):
        lastrun.Run(run)


def test_trim_log_without_code_fails(tmp_path):
    run = copy_case(tmp_path)
    log = run / "spec" / "trim" / "tt_temp_27_vdd_3.3" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("code")))
    with pytest.raises(RunError, match="0 lines 'code = ...'"):
        lastrun.Run(run).trim()


def test_unreadable_value_fails(tmp_path):
    run = copy_case(tmp_path)
    with (run / "spec" / "values.csv").open("a") as f:
        f.write("transimpedance,tt,five,kOhm,schematic\n")
    with pytest.raises(RunError):
        lastrun.Run(run).values()


def test_input_hashes(tmp_path):
    run = copy_case(tmp_path)
    rep = json.loads((run / "report.json").read_text())
    corners = (ROOT / "signoff" / "corners.toml").read_bytes()
    rep["inputs"] = {"signoff/corners.toml": hashlib.sha256(corners).hexdigest(), "build/gds/x.gds": "0" * 64}
    (run / "report.json").write_text(json.dumps(rep))
    checked, skipped = lastrun.Run(run).check_inputs(None)
    assert checked == ["signoff/corners.toml"] and skipped == ["build/gds/x.gds"]
    rep["inputs"]["signoff/corners.toml"] = "0" * 64
    (run / "report.json").write_text(json.dumps(rep))
    with pytest.raises(RunError, match="differs"):
        lastrun.Run(run).check_inputs(None)


class Filler:
    def fill(self, key):
        if key in datasheet.BLOCKS or key.startswith("figure "):
            return f"<{key}>"
        raise RunError(f"cannot fill {key}")


def template(extra=""):
    heads = "".join(f"## {s}\n\n" for s in datasheet.SECTIONS)
    blocks = "".join(f"{{{{{b}}}}}\n" for b in datasheet.BLOCKS)
    figs = "".join(f"{{{{figure {f}}}}}\n" for f in datasheet.FIGURES)
    return heads + blocks + figs + extra


def test_render_fills_and_fails():
    out = datasheet.render(template(), Filler())
    assert "<electrical>" in out and "{{" not in out
    with pytest.raises(RunError, match="cannot fill"):
        datasheet.render(template("{{row nothing min}}"), Filler())
    with pytest.raises(RunError, match="once expected"):
        datasheet.render(template("{{electrical}}"), Filler())
    with pytest.raises(RunError, match="no section"):
        datasheet.render(template().replace("## Trim\n", ""), Filler())


def test_model_noise_curve_missing_fails(tmp_path):
    import curves
    with pytest.raises(FileNotFoundError):
        curves.read_model_noise(tmp_path / "model_noise.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("# no columns\nfreq,in\n1e6,2.0\n")
    with pytest.raises(ValueError):
        curves.read_model_noise(bad)
    good = tmp_path / "good.csv"
    good.write_text("# made up\ncorner,freq_hz,in_pa_rthz\ntt,2e6,3.0\ntt,1e6,4.0\n")
    f, v = curves.read_model_noise(good)["tt"]
    assert list(f) == [1e6, 2e6] and list(v) == [4.0, 3.0]
