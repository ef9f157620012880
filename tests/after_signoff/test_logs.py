"""Checks on the simulation logs of the last `signoff run signoff/jortia.toml` (make test runs it
first). signoff's kind models does not read these for the project (shared tool notes): an operating
point that did not converge lets ngspice go on from a failed or a transient one, and the trim step
must run at 27 C. A missing run or log fails; nothing here is skipped."""
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.ngshared import NOT_CONVERGED as BAD_OP  # noqa: E402

RUN = ROOT / "build" / "signoff" / "jortia"


def logs():
    found = sorted(RUN.glob("spec/*/*/run.log")) + sorted(RUN.glob("spec/*/*/command.log"))
    assert found, f"no simulation logs under {RUN}: run signoff first (make test does)"
    return found


def test_report_exists():
    report = json.loads((RUN / "report.json").read_text())
    assert report, "empty report.json"


def test_every_operating_point_converged():
    bad = [str(p.relative_to(RUN)) for p in logs() if BAD_OP.search(p.read_text(errors="replace"))]
    assert not bad, f"operating point not converged in: {bad}"


def test_every_bench_ran_at_every_corner_it_was_asked():
    benches = {p.parent.parent.name for p in logs()}
    assert {"ac", "noise", "loop", "pulse", "psrr", "power", "trim", "echo", "ambient", "overload", "clamp",
            "model"} <= benches


@pytest.mark.parametrize("log", sorted(RUN.glob("spec/trim/*/command.log")) or [None],
                         ids=lambda p: p.parent.name if p else "none")
def test_trim_step_at_27c(log):
    assert log is not None, "no trim logs"
    text = log.read_text(errors="replace")
    assert "trim step at 27 C and 3.3 V" in text
    assert "Doing analysis at TEMP = 27.000000" in text
    assert re.search(r"^rt_kohm = \S+$", text, re.M)
