"""The committed model cards (model/cards/jortia_CORNER.mod, `make cards`) against the cards that the
model bench of the last `signoff run signoff/jortia.toml` wrote (build/signoff/jortia/spec/model/
CORNER/jortia_CORNER.mod; make test runs it first): a card left stale by a change of the circuits,
the layout or the bench fails. A missing run folder or card fails; nothing here is skipped."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from model_run import read_card  # noqa: E402

RUN = ROOT / "build" / "signoff" / "jortia" / "spec" / "model"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
# 0.5 % a parameter: the cards hold 6 digits, and a rerun of the same circuits gives the same card.
REL = 0.005


def test_the_committed_cards_are_the_five_corners():
    assert sorted(p.name for p in (ROOT / "model" / "cards").glob("*.mod")) == \
        sorted(f"jortia_{c}.mod" for c in CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_card_is_the_runs(corner):
    run = RUN / corner / f"jortia_{corner}.mod"
    assert (RUN / corner).is_dir(), f"no model bench run at {corner} in {RUN}: run signoff first (make test)"
    assert run.exists(), f"{run}: the model bench wrote no card"
    committed = read_card(ROOT / "model" / "cards" / f"jortia_{corner}.mod")
    got = read_card(run)
    assert set(got) == set(committed), f"parameters differ: {sorted(set(got) ^ set(committed))}"
    off = {k: (committed[k], got[k]) for k in committed
           if not math.isclose(float(committed[k]), float(got[k]), rel_tol=REL)}
    assert not off, f"model/cards/jortia_{corner}.mod is stale (make cards); committed, run: {off}"
