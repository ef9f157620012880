"""Unit tests of the model bench's Python parts (benches/model_run.py) on synthetic data, and of the
Verilog-A model's ports against the top cell. The model against the transistors is the `model`
bench's own figure (signoff), not tested here."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402


def test_model_ports_are_the_top_cells():
    va = (ROOT / "model" / "jortia.va").read_text()
    ports = re.search(r"module\s+jortia\s*\(([^)]*)\)", va).group(1)
    top = re.search(r"^\.subckt\s+jortia\s+(.*)$", (ROOT / "circuits" / "jortia.sp").read_text(), re.M)
    assert [p.strip() for p in ports.split(",")] == top.group(1).split()


def test_model_is_continuous_time():
    va = (ROOT / "model" / "jortia.va").read_text()
    for construct in ("cross", "timer", "transition", "idtmod", "absdelay", "laplace"):
        assert not re.search(rf"\b{construct}\s*\(", va), construct


def test_table_reads_complex_pairs_and_spaced_names(tmp_path):
    (tmp_path / "t.txt").write_text(
        " frequency v(out) v(out) onoise_n.a_body 1/f noise onoise_spectrum\n"
        " 1.0e6 1.0 -2.0 3.0 4.0\n 1.0e7 5.0 6.0 7.0 8.0\n")

    class R:
        folder = tmp_path
    d = model_run.Runner.table(R(), "t.txt")
    assert d["v(out)"][1] == 5 + 6j
    assert d["onoise_n.a_body 1/f noise"][0] == 3.0
    assert list(d["frequency"]) == [1e6, 1e7]


def test_table_missing_file_is_an_error(tmp_path):
    class R:
        folder = tmp_path
    with pytest.raises(model_run.BenchError):
        model_run.Runner.table(R(), "none.txt")


def test_zt_figures_of_a_known_response():
    # 5 kOhm band from a high-pass at 0.1 MHz to a two-pole low-pass at 200 MHz, Q = 1/sqrt(2):
    # -3 dB at 200 MHz; the 1 dB edge of the high-pass at 0.1 MHz / sqrt(10^0.1 - 1).
    f = 1e4 * 10 ** (np.arange(201) / 40)
    s = 2j * np.pi * f
    w0, wh = 2 * np.pi * 200e6, 2 * np.pi * 0.1e6
    z = 5e3 * (s / (s + wh)) / (1 + s / (w0 / np.sqrt(2)) + (s / w0) ** 2)
    z10, bw, cf = model_run.zt_figures({"frequency": f, "v(out)": z}, "synthetic")
    assert z10 == pytest.approx(abs(z[120]))
    assert bw == pytest.approx(200e6, rel=0.01)
    assert cf == pytest.approx(0.1e6 / np.sqrt(10 ** 0.1 - 1), rel=0.02)


def test_zt_figures_without_a_roll_off_is_an_error():
    f = 1e4 * 10 ** (np.arange(201) / 40)
    with pytest.raises(model_run.BenchError):
        model_run.zt_figures({"frequency": f, "v(out)": np.full(f.shape, 5e3 + 0j)}, "flat")


def test_flicker_splits_white_and_one_over_f():
    f = 5e3 * 10 ** (np.arange(51) / 10)
    white, kf = 1.6e-22, 3e-16
    k, w = model_run.flicker(f, white + kf / f)
    assert k == pytest.approx(kf, rel=0.02)
    assert w == pytest.approx(white, rel=0.02)


def test_bias_lines_fit_a_filtered_line():
    f = 5e3 * 10 ** (np.arange(51) / 10)
    wb, kfb, fb = 1e-22, 1e-15, 1.6e5
    p = (wb + kfb / f) / (1 + (f / fb) ** 2)
    q = model_run.bias_lines(f, p, "test")
    model = (q["nb_w"] + q["nb_kf"] / f) / (1 + (f / q["nb_f"]) ** 2)
    assert np.max(np.abs(model / p - 1)) < 0.02
