"""The stress bench's pure-Python parts (benches/stress.py), no simulator: reading schematic and
extracted device lines, flattened net names, the short/long split at the specification's L, the
raw-file reader and the figures taken from voltages. Inputs: tests/cases/stress/."""
from __future__ import annotations

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"


@pytest.fixture(scope="module")
def found():
    mos = stress.devices(stress.with_includes(CASES / "cells.spice"),
                         stress.with_includes(CASES / "top.sp"),
                         stress.with_includes(CASES / "fixture.inc"))
    return {m.name: m for m in mos}


def test_every_mos_found_once(found):
    # 3 in each of two leaf_sch instances, 5 in leaf_ext; resistors, capacitors and the included
    # cell's diode left out.
    assert sorted(found) == sorted(
        [f"xdut.{x}.{d}" for x in ("xa", "xb") for d in ("xmn", "xmp", "xmdf")]
        + [f"xdut.xg2.x{i}" for i in (0, 1, 2, 3, 5)])


def test_schematic_lines(found):
    m = found["xdut.xa.xmp"]
    assert (m.model, m.kind) == ("sg13_hv_pmos", "pmos")
    assert m.w == pytest.approx(52e-6) and m.l == pytest.approx(0.5e-6)
    # d=B (the port, on the top's MID), g=N1 (internal), s and b on VDD.
    assert m.nets == ("xdut.mid", "xdut.xa.n1", "vdd", "vdd")
    # Ports of the second instance swapped: its A is MID, its B is the fixture's IN.
    assert found["xdut.xb.xmn"].nets == ("xdut.xb.n1", "xdut.mid", "0", "0")
    assert found["xdut.xb.xmp"].nets[0] == "in"


def test_extracted_lines(found):
    m = found["xdut.xg2.x0"]
    assert m.nets == ("xdut.xg2.n5", "xdut.mid", "xdut.vs2", "xdut.xg2.n5")
    assert (m.w, m.l) == (pytest.approx(20e-6), pytest.approx(1e-6))
    # A continuation line, 'w = 20u' with spaces, a trailing ';' comment.
    assert found["xdut.xg2.x1"].l == pytest.approx(0.4e-6)
    assert found["xdut.xg2.x2"].w == pytest.approx(20e-6)
    assert found["xdut.xg2.x5"].nets == ("out", "xdut.vs2", "0", "0")


def test_includes_expanded():
    text = stress.with_includes(CASES / "top.sp")
    assert ".subckt wells" in text and ".include" not in text
    subckts, _ = stress.read_netlist(text)
    assert set(subckts) == {"top", "wells"}


def test_net_names():
    assert stress.net_name("n5", "xdut.xg2.", {"vs2": "xdut.vs2"}) == "xdut.xg2.n5"
    assert stress.net_name("vs2", "xdut.xg2.", {"vs2": "xdut.vs2"}) == "xdut.vs2"
    assert stress.net_name("0", "xdut.xg2.", {}) == "0"
    assert stress.net_name("gnd", "", {}) == "0"


def test_nets_to_save(found):
    nets = stress.nets_of(list(found.values()))
    assert "0" not in nets
    assert {"in", "out", "vdd", "xdut.mid", "xdut.vs2", "xdut.xg2.n5", "xdut.xa.n1"} <= set(nets)
    assert not any("xdut.xg2.vs2" == n or "xdut.xa.a" == n for n in nets)


def test_short_and_long(found):
    # NMOS rated from 0.6 um, PMOS from 0.5 um.
    assert found["xdut.xa.xmn"].short            # nmos 0.45 um
    assert not found["xdut.xg2.x5"].short        # nmos 0.6 um
    assert not found["xdut.xa.xmp"].short        # pmos 0.5 um
    assert found["xdut.xg2.x1"].short            # pmos 0.4 um
    assert not found["xdut.xg2.x0"].short        # pmos 1 um
    # No l= on the line: the kit's default (0.34 um), short.
    assert found["xdut.xa.xmdf"].l == pytest.approx(0.34e-6) and found["xdut.xa.xmdf"].short


@pytest.mark.parametrize("text, value", [("0.45u", 0.45e-6), ("20u", 20e-6), ("1e-6", 1e-6),
                                         ("2.5meg", 2.5e6), ("3.8p", 3.8e-12), ("5", 5.0),
                                         ("1m", 1e-3), ("10uF", 10e-6)])
def test_numbers(text, value):
    assert stress.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("cells, words", [
    (".subckt c a b\nX1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends c", "no rating"),
    (".subckt c a b\nM1 a b 0 0 nmos w=1u l=1u\n.ends c", "bare MOS"),
    (".subckt c a b\nX1 a b other_cell\n.ends c", "unknown subcircuit"),
    (".subckt c a b\nX1 a b 0 0 sg13_hv_nmos w=1u l={lp}\n.ends c", "not a number"),
    (".subckt c a\nX1 a 0 0 0 sg13_hv_nmos w=1u l=1u\n.ends c", "nodes for c"),
])
def test_refused(cells, words):
    with pytest.raises(stress.BenchError, match=words):
        stress.devices(cells, "", "XDUT p q c\n")


def test_the_project_netlists():
    """Every MOS card of circuits/ is found once under the bench fixture, through jortia.sp."""
    config = tomllib.loads((ROOT / "signoff" / "jortia.toml").read_text())
    leaves = config["library"]["cells"]
    text = "\n".join((ROOT / "circuits" / f"{c}.sp").read_text() for c in leaves)
    mos = stress.devices(text, stress.with_includes(ROOT / "circuits" / "jortia.sp"),
                         stress.with_includes(ROOT / "benches" / "fixture.inc"))
    cards = re.findall(r"^X\S+\s.*\bsg13_hv_[np]mos\b", text, re.M | re.I)
    assert len(mos) == len(cards) and len({m.name for m in mos}) == len(mos)
    assert all(m.name.startswith("xdut.") for m in mos)
    bench = [b for b in config["bench"] if b["name"] == "stress"]
    assert bench and sorted(bench[0]["cell"]) == sorted(leaves)


def write_raw(path: Path, names: list[str], rows: np.ndarray) -> None:
    head = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}" for k, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())


def test_raw_reader_and_peaks(tmp_path):
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    rows = np.column_stack([t, [3.6, 3.6, 3.6, 3.6], [0.5, 0.1, -0.2, 0.5], [1.0, 1.0, 1.0, 1.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(vdd)", "V(xdut.s)", "xdut.g"], rows)
    v = stress.read_raw(tmp_path / "a.raw")
    assert set(v) == {"time", "vdd", "xdut.s", "xdut.g"}
    m = stress.Mos("xdut.x1", "sg13_hv_nmos", 1e-6, 0.45e-6, ("vdd", "xdut.g", "xdut.s", "0"))
    assert np.allclose(stress.pair_voltage(v, m, "ds"), [3.1, 3.5, 3.8, 3.1])
    assert np.allclose(stress.pair_voltage(v, m, "gb"), [1.0] * 4)
    p = stress.worst(stress.peaks(v, [m], "clamp", 15))
    assert (p.pair, p.case, p.code) == ("ds", "clamp", 15)
    assert p.value == pytest.approx(3.8) and p.time == pytest.approx(2e-6)
    with pytest.raises(stress.BenchError, match="no vector"):
        stress.peaks(v, [stress.Mos("x", "sg13_hv_nmos", 1e-6, 1e-6, ("a", "b", "0", "0"))],
                     "rest", 0)


def test_time_above():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # Rises through 3.3 halfway between 1 and 2, falls through it halfway between 3 and 4.
    y = np.array([3.0, 3.2, 3.4, 3.4, 3.2])
    assert stress.time_above(t, y, 3.3) == pytest.approx(2.0)
    assert stress.time_above(t, np.full(5, 3.0), 3.3) == 0.0
    assert stress.time_above(t, np.full(5, 3.6), 3.3) == pytest.approx(4.0)


def test_offenders_count_fingers_once():
    nets = ("xdut.s3", "t3", "0", "0")
    fingers = [stress.Mos(f"xdut.xcfb.x{i}", "sg13_hv_nmos", 5e-6, 0.45e-6,
                          nets if i % 2 else (nets[2], nets[1], nets[0], nets[3])) for i in range(4)]
    other = stress.Mos("xdut.xservo.xmds", "sg13_hv_nmos", 1e-6, 2e-6, ("s", "vbn", "0", "0"))
    items = [stress.Peak(3.6 + 0.001 * i, m, "gs", "rest", 15, math.nan)
             for i, m in enumerate(fingers)] + [stress.Peak(3.5, other, "ds", "rest", 0, math.nan)]
    ranked = stress.offenders(items)
    assert [(p.mos.name, n) for p, n in ranked] == [("xdut.xcfb.x3", 4), ("xdut.xservo.xmds", 1)]
    assert stress.offenders(items, above=3.55) == ranked[:1]
