"""The blocks in circuits/ are transistor-level and use only the devices the specification allows:
sg13_hv MOS, rppd resistors, cap_cmim capacitors. jortia.sp is hierarchy only, over exactly the leaf
cells that signoff/jortia.toml lists and the stand-in for the n-well junctions (tia_wells.sp, the
kit's junction diode sized from the wells as drawn, which layout/wells.py writes)."""
import os
import subprocess
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
ALLOWED = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim", "isolbox"}
CONFIG = tomllib.loads((ROOT / "signoff" / "jortia.toml").read_text())
LEAVES = CONFIG["library"]["cells"]


def cards(path):
    """Element and dot cards of a SPICE file, continuation lines joined, comments dropped."""
    out = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line.strip())
    return out


def subckt(path):
    """(name, ports, element cards) of the one .subckt a file holds."""
    cs = cards(path)
    heads = [c for c in cs if c.lower().startswith(".subckt")]
    assert len(heads) == 1, f"{path.name}: one .subckt a file"
    head = heads[0].split()
    body = [c for c in cs if not c.startswith(".")]
    return head[1], head[2:], body


def instance_cell(card):
    """The subcircuit an X card instantiates: the last word before the first name=value."""
    words = card.split()
    names = [w for w in words[1:] if "=" not in w]
    return names[-1]


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_is_transistor_level(leaf):
    name, _, body = subckt(CIRCUITS / f"{leaf}.sp")
    assert name == leaf
    assert body, f"{leaf} is empty"
    for card in body:
        assert card[0].upper() == "X", f"{leaf}: ideal or non-kit element '{card}'"
        cell = instance_cell(card)
        assert cell in ALLOWED, f"{leaf}: device '{cell}' is not allowed ({card})"


def test_mos_are_high_voltage_and_sized():
    for leaf in LEAVES:
        for card in subckt(CIRCUITS / f"{leaf}.sp")[2]:
            if "sg13_hv_" in card:
                params = dict(re.findall(r"(\w+)=(\S+)", card))
                assert {"w", "l"} <= params.keys(), f"{leaf}: unsized MOS '{card}'"


def test_top_is_hierarchy_of_the_leaves():
    name, ports, body = subckt(CIRCUITS / "jortia.sp")
    assert name == "jortia"
    assert ports == ["IN", "OUT", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDD", "VSS"]
    used = [instance_cell(card) for card in body]
    assert all(card[0].upper() == "X" for card in body)
    assert sorted(used) == sorted(LEAVES + ["tia_wells"])
    assert ".include tia_wells.sp" in cards(CIRCUITS / "jortia.sp")


def test_every_circuit_file_is_listed():
    files = {p.stem for p in CIRCUITS.glob("*.sp")}
    assert files == set(LEAVES) | {"jortia", "tia_wells"}


def test_wells_are_kit_junctions_on_the_wells_not_on_vdd():
    name, ports, body = subckt(CIRCUITS / "tia_wells.sp")
    assert (name, ports) == ("tia_wells", ["VS2", "N5", "OUT", "VSS"])
    assert sorted(card.split()[1] for card in body) == ["N5", "OUT", "VS2"]
    for card in body:
        assert instance_cell(card) == "ddnwpsub" and card.split()[2] == "VSS", card
        params = dict(re.findall(r"(\w+)=(\S+)", card))
        assert {"w", "l"} <= params.keys(), card


def test_wells_are_what_their_generator_writes():
    """circuits/tia_wells.sp against layout/wells.py run now (the wells as layout/draw.py draws them)."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    out = subprocess.run([python, str(ROOT / "layout" / "wells.py"), "--print"], capture_output=True,
                         text=True, check=True)
    assert out.stdout == (CIRCUITS / "tia_wells.sp").read_text()


def test_cfb_is_what_its_generator_writes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_cfb", CIRCUITS / "gen_cfb.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    assert (CIRCUITS / "tia_cfb.sp").read_text() == gen.deck()


def test_follower_sink_is_cascoded_on_a_line_of_its_own():
    """R28: M7's current reaches OUT through its cascode M7C, whose gate is VBFC, tia_bias's last
    port, a line that the top cell wires from the bias block to the follower and to nothing else."""
    _, fports, fbody = subckt(CIRCUITS / "tia_follower.sp")
    _, bports, _ = subckt(CIRCUITS / "tia_bias.sp")
    assert fports[-1] == "VBFC" and bports[-1] == "VBFC"
    mos = {c.split()[0].upper(): c.split()[1:5] for c in fbody if instance_cell(c) == "sg13_hv_pmos"}
    d7, g7, s7, _ = mos["XM7"]
    d7c, g7c, s7c, _ = mos["XM7C"]
    assert (g7, s7) == ("VBF", "VDD") and d7 == s7c and d7 != "OUT"
    assert (d7c, g7c) == ("OUT", "VBFC")
    _, _, top = subckt(CIRCUITS / "jortia.sp")
    nets = {}
    for card in top:
        cell, words = instance_cell(card), card.split()
        ports = subckt(CIRCUITS / f"{cell}.sp")[1]
        nets[cell] = dict(zip(ports, words[1:1 + len(ports)]))
    line = nets["tia_bias"]["VBFC"]
    assert nets["tia_follower"]["VBFC"] == line
    assert [c for c, n in nets.items() if line in n.values()] == ["tia_bias", "tia_follower"]
    assert line not in (nets["tia_bias"][p] for p in bports[:-1])
