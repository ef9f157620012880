#!/usr/bin/env python3
"""make sim: the whole TIA at typical (tt, 27 C, 3.3 V), as transistors, outside signoff.

Writes doc/gain.png (|Z_T| through 10 MHz at codes 0, 8 and 15 with the 0.5 pF photodiode model)
and doc/pulse.png (v(OUT) for 5 ns pulses of 20, 40, 60 and 80 uA, untrimmed, code 8), and prints
|Z_T| at 10 MHz and the 80 uA peak. Generated plots, committed with this generator."""
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.standalone import header, run, trim_bits  # noqa: E402

FIXTURE = f".include {ROOT}/benches/fixture.inc\n"


def gain(folder):
    lines = [header(), FIXTURE, ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in (0, 8, 15):
        lines += [trim_bits(code), "ac dec 50 100k 1g", "let zt = mag(v(out))",
                  f"wrdata {folder}/gain{code}.txt zt"]
    lines += [".endc", ".end"]
    run("\n".join(lines) + "\n", folder)
    return {c: np.loadtxt(folder / f"gain{c}.txt", skiprows=1) for c in (0, 8, 15)}


def pulses(folder):
    amps = (20, 40, 60, 80)
    src = "IPULSE 0 pd pwl(0 0 " + " ".join(
        f"{k * 10}u 0 {k * 10}.001u {a}u {k * 10}.005u {a}u {k * 10}.006u 0" for k, a in enumerate(amps, 1)) + ")\n"
    lines = [header(), FIXTURE, src, ".control", "set wr_singlescale", "set wr_vecnames",
             "tran 1n 41u 0 1n", f"wrdata {folder}/pulse.txt v(out)", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder)
    data = np.loadtxt(folder / "pulse.txt", skiprows=1)
    return amps, data


def main():
    docs = ROOT / "doc"
    docs.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        folder = Path(tmp)
        g = gain(folder)
        amps, p = pulses(folder)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, d in g.items():
        ax.semilogx(d[:, 0], d[:, 1] / 1e3, label=f"code {code}")
    ax.axvline(10e6, color="grey", lw=0.8, ls=":")
    ax.set(xlabel="frequency (Hz)", ylabel="|Z_T| (kOhm)", ylim=(0, 8),
           title="jortia |Z_T|, tt 27 C 3.3 V, 0.5 pF source (schematic)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(docs / "gain.png")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    t, v = p[:, 0], p[:, 1]
    for k, a in enumerate(amps, 1):
        m = (t > k * 10e-6 - 5e-9) & (t < k * 10e-6 + 40e-9)
        ax.plot((t[m] - k * 10e-6) * 1e9, (v[m] - v[m][0]) * 1e3, label=f"{a} uA")
    ax.set(xlabel="time from pulse start (ns)", ylabel="v(OUT) - baseline (mV)",
           title="jortia pulse response, 5 ns pulses, tt, code 8 (schematic)")
    ax.grid(True, lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(docs / "pulse.png")
    f8 = g[8]
    print(f"rt10_kohm = {np.interp(10e6, f8[:, 0], f8[:, 1]) / 1e3:.4f}")
    m = (t > 40e-6 - 5e-9) & (t < 40.05e-6)
    print(f"peak80_mv = {(v[m].max() - v[m][0]) * 1e3:.2f}")


if __name__ == "__main__":
    main()
