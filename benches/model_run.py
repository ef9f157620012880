#!/usr/bin/env python3
"""jortia model bench (command bench `model`, one run a corner).

Simulates the blocks of the top at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
drawn core extracted): the whole top for its operating point, its closed-loop ac and its .noise
(the transistors' figures, the reference: never an input of the model); then each block alone, its
ports held at the top's operating point, for the model's parameters: two-port admittances (ac),
fitted with scipy (gm1's cascode pole, X's r_x, C_X and R_CX, R_z and C1 at codes 0, 8 and 15, the
servo's PI and its sense pole, the follower) and each block's short-circuit noise currents (.noise).
Every element it fits is passive (R, C >= 0; R20), and checked so. It writes the parameters
(model_params.txt in $SIGNOFF_DIR, and prints them) and the corner's card (jortia_CORNER.mod, the
.model jortia_CORNER that `make cards` commits in model/cards/), runs the compiled model
(build/model/jortia.osdi, `make model`) with that card in the same fixture at the same corner, and
prints noise_err_pct (|model - transistors| / transistors, input-referred noise density at 50 MHz),
in_50mhz_pa (the model's), tr_in_50mhz_pa, zt10_kohm, tr_zt10_kohm, bw_mhz, tr_bw_mhz, the
parameters and each noise term's share (model m_n_*_pct against the transistors' tr_n_*_pct); and
a 40 uA, 5 ns pulse (benches/pulse.sp's, code 8) through both: pulse_peak_kohm (the model's),
tr_pulse_peak_kohm, pulse_err_pct (|model - transistors| / transistors, peak of v(OUT) above its
baseline). Each deck and its log are written into $SIGNOFF_DIR. Exits non-zero, with the reason,
when a simulation fails, a vector is missing, a fit fails or an element is not passive.
`model_run.py --va-defaults CARD VA` (make cards) sets the .va's parameter defaults to a card's.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ngshared import ERROR  # noqa: E402
import noise_terms  # noqa: E402

OSDI = ROOT / "build" / "model" / "jortia.osdi"
K_B = 1.380649e-23
F_NOISE = 50e6          # the row's frequency
F_CAP = 100e6           # capacitances are read here (the loop's band edge)
F_COND = 1e6            # conductances and transconductances are read here
AC_BLOCK = "ac dec 20 1k 2g"
NOISE_BLOCK = "dec 10 5k 500meg 1"   # holds 50 MHz exactly, and 5 kHz for flicker
IREF = 50e-6


UNKNOWN_PARAM = re.compile(r"^.*unrecognized parameter.*$", re.M)


class BenchError(RuntimeError):
    """A simulation, a vector or a fit failed."""


# ---------------------------------------------------------------------------------------------
# ngspice runs and their data

class Runner:
    def __init__(self, folder: Path):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        lines = init.read_text()
        # The transistor decks use signoff's start-up file as it is; the model's deck adds the model.
        self.init_tr = folder / "init_transistors"
        self.init_model = folder / "init_model"
        for d, extra in ((self.init_tr, ""), (self.init_model, f"osdi {OSDI}\n")):
            d.mkdir(exist_ok=True)
            (d / ".spiceinit").write_text(lines.rstrip("\n") + "\n" + extra)

    def run(self, name: str, title: str, body: str, model: bool = False) -> str:
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title}\n.include {self.header}\n"
                        + ("" if model else f".include {self.netlist}\n") + body + "\n.end\n")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.init_model if model else self.init_tr))
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=env,
                             capture_output=True, text=True)
        log = out.stdout + out.stderr
        (self.folder / f"{name}.log").write_text(log)
        # ngspice only warns of a card parameter that the model lacks (then ignored): an error here.
        bad = ERROR.search(log) or UNKNOWN_PARAM.search(log)
        if out.returncode or bad:
            raise BenchError(f"{name}: ngspice failed (exit {out.returncode})"
                             + (f": '{bad.group(0).strip()}'" if bad else "") + f"; see {name}.log")
        return log

    def table(self, name: str) -> dict:
        """A wrdata file (wr_vecnames, wr_singlescale): {vector: array}, complex where two columns."""
        path = self.folder / name
        if not path.exists():
            raise BenchError(f"{name}: not written")
        lines = path.read_text().split("\n")
        # OSDI noise sources may carry spaces in their names: a token that does not start a
        # vector name belongs to the name before it (as benches/noise_terms.py reads them).
        names = []
        for tok in lines[0].split():
            if tok.startswith(("onoise", "inoise", "frequency", "i(", "v(")) or not names:
                names.append(tok)
            else:
                names[-1] += " " + tok
        rows = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
        if rows.ndim != 2 or rows.shape[1] != len(names):
            raise BenchError(f"{name}: {len(names)} names against {rows.shape} values")
        out, i = {}, 0
        while i < len(names):
            if i + 1 < len(names) and names[i + 1] == names[i] and names[i] != "frequency":
                out[names[i]] = rows[:, i] + 1j * rows[:, i + 1]
                i += 2
            else:
                out.setdefault(names[i], rows[:, i])
                i += 1
        return out


def vec(data: dict, name: str, file: str) -> np.ndarray:
    if name not in data:
        raise BenchError(f"{file}: no vector {name}")
    return data[name]


def at(f: np.ndarray, y: np.ndarray, f0: float):
    """y at f0, interpolated in log frequency (real and imaginary parts)."""
    if not f[0] <= f0 <= f[-1]:
        raise BenchError(f"{f0:g} Hz outside the sweep")
    lf = np.log(f)
    return np.interp(math.log(f0), lf, np.real(y)) + 1j * np.interp(math.log(f0), lf, np.imag(y))


def op_values(log: str, names: list) -> dict:
    """'name = value' lines that ngspice's print wrote."""
    found = {m[1].lower(): float(m[2]) for m in re.finditer(r"^(\S+) = (\S+)\s*$", log, re.M)}
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"operating point: no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def fit(name: str, fun, x0, f, y, lo=None, hi=None):
    """Least squares of a complex response on the relative error, parameters in log scale."""
    x0 = np.log(np.asarray(x0, float))
    # Log scale: every parameter stays > 0, and lo (each > 0) is its floor, so an R or C fitted here
    # is passive (R20: a transient of the model must not diverge).
    bounds = (-np.inf, np.inf) if lo is None else (np.log(lo), np.log(hi))

    def res(p):
        r = (fun(np.exp(p), f) - y) / np.abs(y)
        return np.concatenate([r.real, r.imag])
    sol = least_squares(res, x0, bounds=bounds, x_scale=1.0, max_nfev=4000)
    err = np.max(np.abs(res(sol.x)))
    if not sol.success or not np.isfinite(err):
        raise BenchError(f"fit {name}: {sol.message}")
    return np.exp(sol.x), err


# ---------------------------------------------------------------------------------------------
# The decks

TOP_NODES = ["v(in)", "v(out)", "v(iref)", "v(xdut.x)", "v(xdut.vs2)", "v(xdut.out1)",
             "v(xdut.vb1)", "v(xdut.xservo.vc)", "i(vdd)"]
WR = "set wr_vecnames\nset wr_singlescale\n"


def top_deck() -> str:
    return (f".include {ROOT / 'circuits' / 'jortia.sp'}\n.include {ROOT / 'benches' / 'fixture.inc'}\n"
            ".control\nop\nprint " + " ".join(TOP_NODES) + "\n" + WR
            + "ac dec 40 10k 1g\nwrdata top_ac.txt v(out)\n"
            "noise v(out) ipd lin 5 10meg 50meg 1\nsetplot previous\nwrdata top_noise.txt all\n.endc")


# The n-well junctions that the top carries (circuits/tia_wells.sp): VS2's and N5's with the second
# stage, OUT's with the follower (the other two then on nodes of their own).
WELLS = f".include {ROOT / 'circuits' / 'tia_wells.sp'}\n"
BIAS = "Xbias iref vbn vbnc1 vbp vbpc vbpx vbk vbf vdd 0 vbfc tia_bias\nVDD vdd 0 {vdd}\nIREF vdd iref 50u\n"


def sweep(sources: list, source: str, wr: str, vectors: str) -> str:
    """ac with only `source` driven, its currents written to `wr`."""
    lines = [f"alter @{s}[acmag] = {1 if s == source else 0}" for s in sources]
    return "\n".join(lines) + f"\n{AC_BLOCK}\nwrdata {wr} {vectors}\n"


def noise(out: str, source: str, sources: list, plot: int, wr: str) -> str:
    lines = [f"alter @{s}[acmag] = {1 if s == source else 0}" for s in sources]
    return ("\n".join(lines) + f"\nnoise v({out}) {source} {NOISE_BLOCK}\nsetplot previous\n"
            f"wrdata {wr} all\n")


def input_deck(op: dict) -> str:
    src = ["vin", "vx", "vb"]
    return (BIAS + "Xin in x vb1 vbnc1 vbpx vdd 0 tia_input\nXclamp in vbn vdd 0 tia_clamp\n"
            f"VIN in 0 dc {op['v(in)']!r}\nVX x 0 dc {op['v(xdut.x)']!r}\nVB vb1 0 dc {op['v(xdut.vb1)']!r}\n"
            "HIN sin 0 VIN 1\nHX sx 0 VX 1\n.control\nop\n" + WR
            + sweep(src, "vin", "in_ac_vin.txt", "i(vin) i(vx) i(vb)")
            + sweep(src, "vx", "in_ac_vx.txt", "i(vin) i(vx) i(vb)")
            + sweep(src, "vb", "in_ac_vb.txt", "i(vin) i(vx) i(vb)")
            + noise("sx", "vin", src, 1, "in_noise_x.txt")
            + noise("sin", "vx", src, 3, "in_noise_in.txt") + ".endc")


def gain2_deck(op: dict) -> str:
    src = ["vx", "vs", "vo", "vgp"]
    v = "i(vx) i(vs) i(vo)"
    return ("Xbias iref vbn vbnc1 vbpb vbpc vbpx vbk vbf vdd 0 vbfc tia_bias\nVDD vdd 0 {vdd}\nIREF vdd iref 50u\n"
            "VGP vbp vbpb dc 0 ac 0\nXg2 x vs2 out1 vbp vbpc vbk n5 vdd 0 tia_gain2\n"
            f"{WELLS}Xwells vs2 n5 w_out 0 tia_wells\nXkeep vs2 out1 vbpc vdd 0 tia_keep\n"
            f"VX x 0 dc {op['v(xdut.x)']!r}\nVS vs2 0 dc {op['v(xdut.vs2)']!r}\n"
            f"VO out1 0 dc {op['v(xdut.out1)']!r}\nHS ss 0 VS 1\nHO so 0 VO 1\n.control\nop\n" + WR
            + sweep(src, "vx", "g2_ac_vx.txt", v) + sweep(src, "vs", "g2_ac_vs.txt", v)
            + sweep(src, "vo", "g2_ac_vo.txt", v) + sweep(src, "vgp", "g2_ac_vgp.txt", v + " v(vbp)")
            + noise("ss", "vx", src, 1, "g2_noise_vs2.txt")
            + noise("so", "vx", src, 3, "g2_noise_out1.txt") + ".endc")


CODES = (0, 8, 15)


def cfb_deck(op: dict, vdd: float) -> str:
    src = ["vin", "vs"]
    body = ("Xtrim t0 t1 t2 t3 g0 g1 g2 g3 0 tia_trim\nXcfb in vs2 g0 g1 g2 g3 0 tia_cfb\nVDD vdd 0 {vdd}\n"
            f"VIN in 0 dc {op['v(in)']!r}\nVS vs2 0 dc {op['v(xdut.vs2)']!r}\nHS ss 0 VS 1\n"
            "VT0 t0 0 0\nVT1 t1 0 0\nVT2 t2 0 0\nVT3 t3 0 0\n.control\n" + WR)
    for code in CODES:
        body += "".join(f"alter @vt{b}[dc] = {((code >> b) & 1) * vdd}\n" for b in range(4))
        body += "op\n" + sweep(src, "vs", f"cfb_ac_vs_c{code}.txt", "i(vin) i(vs)")
    # code 8 last: IN driven, and the noise of R_z and the switches.
    body += sweep(src, "vin", "cfb_ac_vin.txt", "i(vin) i(vs)")
    return body + noise("ss", "vs", src, 1, "cfb_noise_vs2.txt") + ".endc"


def follower_deck(op: dict) -> str:
    src = ["vo1", "vout"]
    return (BIAS + "Xfol out1 out vbf vdd 0 vbfc tia_follower\n"
            f"{WELLS}Xwells w_vs2 w_n5 out 0 tia_wells\n"
            f"VO1 out1 0 dc {op['v(xdut.out1)']!r}\nVOUT out 0 dc {op['v(out)']!r}\nHO so 0 VOUT 1\n"
            ".control\nop\n" + WR
            + sweep(src, "vo1", "fol_ac_vo1.txt", "i(vo1) i(vout)")
            + sweep(src, "vout", "fol_ac_vout.txt", "i(vo1) i(vout)")
            + noise("so", "vo1", src, 1, "fol_noise_out.txt") + ".endc")


def servo_deck(op: dict) -> str:
    src = ["vs", "vb"]
    ac = "ac dec 20 10 100meg"
    body = (BIAS + "Xservo vs2 vb1 x vbn vbp vbpc vbk vdd 0 tia_servo\n"
            f"VS vs2 0 dc {op['v(xdut.vs2)']!r}\nVX x 0 dc {op['v(xdut.x)']!r}\n"
            f"VB vb1 0 dc {op['v(xdut.vb1)']!r}\nHB sb 0 VB 1\n.control\nop\nprint v(xservo.vc)\n" + WR)
    for s in src:
        body += "\n".join(f"alter @{t}[acmag] = {1 if t == s else 0}" for t in src)
        body += f"\n{ac}\nwrdata sv_ac_{s}.txt i(vs) i(vb)\n"
    return body + noise("sb", "vs", src, 1, "sv_noise_vb1.txt") + ".endc"


def model_top(card: str, model: str) -> str:
    """The top cell as the compiled model with the card the bench wrote, then the fixture."""
    return (f".include {card}\n.subckt jortia IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS\n"
            f"NDUT IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS {model}\n.ends jortia\n"
            f".include {ROOT / 'benches' / 'fixture.inc'}\n")


def model_deck(card: str, model: str) -> str:
    return (model_top(card, model)
            + ".control\nop\n" + WR + "ac dec 40 10k 1g\nwrdata model_ac.txt v(out)\n"
            "noise v(out) ipd lin 5 10meg 50meg 1\nsetplot previous\nwrdata model_noise.txt all\n.endc")


# The specification's pulse in benches/pulse.sp's shape (which starts it at 5 ns): 40 uA, 1 ns up at
# 50 ns, 4 ns flat, 1 ns down, into the photodiode node, trim code 8 (the fixture's), from rest;
# max step 0.1 ns.
I_PULSE = 40e-6
PULSE = ("IPULSE 0 pd pwl(0 0 0.05u 0 0.051u 40u 0.055u 40u 0.056u 0)\n"
         ".control\nsave v(out)\n" + WR + "tran 0.1n 0.15u 0 0.1n\nwrdata {wr} v(out)\n.endc")


def top_pulse_deck() -> str:
    return (f".include {ROOT / 'circuits' / 'jortia.sp'}\n.include {ROOT / 'benches' / 'fixture.inc'}\n"
            + PULSE.format(wr="top_pulse.txt"))


def model_pulse_deck(card: str, model: str) -> str:
    return model_top(card, model) + PULSE.format(wr="model_pulse.txt")


# ---------------------------------------------------------------------------------------------
# Figures of a closed-loop response and of a noise run

def zt_figures(data: dict, file: str):
    """|Z_T| at 10 MHz, the -3 dB bandwidth above it and the CF band's low edge (|Z_T| within
    1 dB of its 10 MHz value, scanning down), as benches/ac.sp measures them (log interpolation)."""
    f = vec(data, "frequency", file)
    z = np.abs(vec(data, "v(out)", file))
    i10 = int(np.argmin(np.abs(f - 10e6)))
    if abs(f[i10] / 10e6 - 1) > 1e-6:
        raise BenchError(f"{file}: no 10 MHz point")
    zdb = 20 * np.log10(z / z[i10])

    def cross(i, j, level):
        return f[j] * (f[i] / f[j]) ** ((level - zdb[j]) / (zdb[i] - zdb[j]))
    bw = next((cross(i, i - 1, -3.0) for i in range(i10 + 1, len(f)) if zdb[i] < -3), None)
    if bw is None:
        raise BenchError(f"{file}: |Z_T| does not fall 3 dB below its 10 MHz value")
    cf = next((cross(i, i + 1, np.sign(zdb[i])) for i in range(i10 - 1, -1, -1) if abs(zdb[i]) > 1), None)
    if cf is None:
        raise BenchError(f"{file}: |Z_T| stays within 1 dB down to {f[0]:g} Hz")
    return z[i10], bw, cf


def closed_loop_poles(data: dict, file: str):
    """Second-order fit of Z_T(s) between 10 MHz and 1 GHz: f0 and Q of the closed loop's poles."""
    f = vec(data, "frequency", file)
    z = vec(data, "v(out)", file)
    m = f >= 10e6
    f, z = f[m], z[m]

    def h(p, f):
        s = 2j * np.pi * f
        w0 = 2 * np.pi * p[1]
        return p[0] / (1 + s / (w0 * p[2]) + (s / w0) ** 2) / (1 + s / (2 * np.pi * p[3]))
    p, err = fit("closed loop", h, [abs(z[0]), 250e6, 0.7, 2e9], f, z)
    return p[1], p[2], p[3], err


def noise_row(data: dict, file: str, f0: float = F_NOISE) -> int:
    f = vec(data, "frequency", file)
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] / f0 - 1) > 1e-6:
        raise BenchError(f"{file}: no {f0 / 1e6:g} MHz point")
    return i


def device_power(data: dict, file: str, i: int) -> dict:
    """Each device's total output noise power at row i ({onoise name: V^2/Hz})."""
    names = [n for n in data if n.startswith("onoise_") and n != "onoise_spectrum"]
    header = list(data)
    row = [float(np.real(data[n][i])) if n in data else 0.0 for n in header]
    return noise_terms.device_totals(header, row) if names else {}


def classify(totals: dict, cells: Path, prefix: str = "xdut.") -> dict:
    """Budget term of each device total, by benches/noise_terms.py's rules; {term: power}."""
    terms = {k[len("xdut."):] if prefix == "" else k: t
             for k, t in noise_terms.instance_terms(cells).items()}
    out = {}
    for name, p in totals.items():
        key = name.split("_", 1)[1].split(".", 1)[-1] + "."
        term = next((t for k, t in terms.items() if key.startswith(k)), None)
        if term is None:
            term = "pd_rs" if name.startswith("onoise_rpd") else "other"
        out[term] = out.get(term, 0.0) + p
    return out


def flicker(f: np.ndarray, p: np.ndarray):
    """(kf, white) of p(f) = white + kf/f: kf fitted (scipy) below 1 MHz, white so that the sum
    holds at 50 MHz."""
    i50 = int(np.argmin(np.abs(f - F_NOISE)))
    m = f <= 1e6
    if not np.any(m) or p[i50] <= 0:
        raise BenchError("flicker: no point below 1 MHz, or no noise at 50 MHz")

    def split(kf):
        return max(p[i50] - kf / F_NOISE, 1e-3 * p[i50])
    x0 = max(float(np.median(np.maximum(p[m] - p[i50], 0.0) * f[m])), 1e-30)
    sol = least_squares(lambda q: np.log((split(q[0]) + q[0] / f[m]) / p[m]), [x0], bounds=([0.0], [np.inf]),
                        x_scale=[x0])
    if not sol.success:
        raise BenchError(f"flicker fit: {sol.message}")
    return float(sol.x[0]), split(float(sol.x[0]))


def bias_lines(f: np.ndarray, p: np.ndarray, node: str) -> dict:
    """The filtered bias lines' current noise at a node: p(f) = (wb + kfb/f)/(1 + (f/fb)^2), fitted
    (scipy) on a log scale where it is above 1e-3 of its peak."""
    if np.max(p) <= 0:
        return dict(nb_w=0.0, nb_kf=0.0, nb_f=1e6)
    m = p > 1e-3 * np.max(p)
    i0 = int(np.argmin(f))
    x0 = [max(p[m][-1], 1e-40), p[i0] * f[i0], 1e5]

    def model(q, f):
        return (q[0] + q[1] / f) / (1 + (f / q[2]) ** 2)
    sol = least_squares(lambda q: np.log(model(np.exp(q), f[m]) / p[m]), np.log(x0))
    if not sol.success:
        raise BenchError(f"bias-line noise at {node}: {sol.message}")
    wb, kfb, fb = np.exp(sol.x)
    return dict(nb_w=float(wb), nb_kf=float(kfb), nb_f=float(fb))


# ---------------------------------------------------------------------------------------------
# Parameters from the blocks

def ymat(tables: dict, runs: dict, ports: dict):
    """Admittance matrix y[(i, j)] (current into the block at port i per volt at port j) from
    runs[j] = file of the run that drives port j; ports[i] = the source vector of port i."""
    f, y = None, {}
    for j, file in runs.items():
        d = tables[file]
        f = vec(d, "frequency", file)
        for i, v in ports.items():
            y[(i, j)] = -vec(d, v, file)
    return f, y


def params_input(r: Runner, kt4: float) -> dict:
    t = {n: r.table(n) for n in ("in_ac_vin.txt", "in_ac_vx.txt", "in_ac_vb.txt")}
    f, y = ymat(t, {"in": "in_ac_vin.txt", "x": "in_ac_vx.txt", "vb": "in_ac_vb.txt"},
                {"in": "i(vin)", "x": "i(vx)"})
    w = 2 * np.pi * F_CAP
    rb = -1 / np.real(at(f, y[("in", "vb")], F_COND))
    c_f = -np.imag(at(f, y[("in", "x")], F_CAP)) / w
    c_in = np.imag(at(f, y[("in", "in")], F_CAP)) / w - c_f
    s = 2j * np.pi * f
    gm = y[("x", "in")] + s * c_f            # M1's transconductance into X
    yx = y[("x", "x")] - s * c_f             # X's own admittance
    band = (f >= 1e6) & (f <= 1e9)
    g0 = abs(at(f, gm, F_COND))
    # gm1 and its cascode pole (a controlled source, not an element): both > 0, a left-half-plane pole.
    (gm1, f_gm1), e1 = fit("gm1", lambda p, f: p[0] / (1 + 2j * np.pi * f / (2 * np.pi * p[1])),
                           [g0, 2e9], f[band], gm[band], [g0 / 2, 1e8], [g0 * 2, 1e12])
    wide = f >= 1e4

    def yx_model(p, f):
        s = 2j * np.pi * f
        return 1 / p[0] + s * p[3] + s * p[1] / (1 + s * p[2] * p[1])
    # Passive: r_x >= 100 Ohm, C_X >= 0.1 pF, R_CX >= 1 Ohm, c_xp >= 1 fF (positive floors, log scale).
    (r_x, c_x, r_cx, c_xp), e2 = fit("Y_X", yx_model, [1 / np.real(yx[0]), 3e-12, 100, 0.3e-12],
                                     f[wide], yx[wide], [1e2, 1e-13, 1, 1e-15], [1e8, 1e-10, 1e4, 1e-10])
    # Noise: the short-circuit current at X, M1 with its cascode and load (the m1_load term) and
    # their gate lines (bias); at IN (X held): Rbias1, and M1's gate noise with the clamp.
    nx = r.table("in_noise_x.txt")
    fn = vec(nx, "frequency", "in_noise_x.txt")
    cells = Path(r.netlist)
    parts = [classify(device_power(nx, "in_noise_x.txt", i), cells, prefix="") for i in range(len(fn))]
    p1 = np.array([sum(v for k, v in q.items() if k != "bias") for q in parts])
    pb = np.array([q.get("bias", 0.0) for q in parts])
    kf_i, white = flicker(fn, p1)
    g50 = abs(gm1 / (1 + 1j * F_NOISE / f_gm1))
    nin = r.table("in_noise_in.txt")
    j50 = noise_row(nin, "in_noise_in.txt")
    terms = classify(device_power(nin, "in_noise_in.txt", j50), cells, prefix="")
    p_rb = terms.get("rbias1", 0.0)
    if p_rb <= 0 or white <= 0:
        raise BenchError("tia_input: no noise from Rbias1 or from M1")
    out = dict(gm1=gm1, f_gm1=f_gm1, r_x=r_x, c_x=c_x, r_cx=r_cx, c_xp=c_xp, c_f=c_f, c_in=c_in,
               rbias1=rb, gamma1=white / g50 ** 2 * gm1 / kt4, kf1=kf_i / gm1 ** 2,
               nf_rb1=p_rb / (kt4 / rb), _fit_gm1=e1, _fit_yx=e2,
               _in_other=sum(v for k, v in terms.items() if k != "rbias1"))
    out.update({f"{k}_x": v for k, v in bias_lines(fn, pb, "X").items()})
    return out


def params_gain2(r: Runner, kt4: float) -> dict:
    t = {n: r.table(n) for n in ("g2_ac_vx.txt", "g2_ac_vs.txt", "g2_ac_vo.txt", "g2_ac_vgp.txt")}
    f, y = ymat(t, {"x": "g2_ac_vx.txt", "s": "g2_ac_vs.txt", "o": "g2_ac_vo.txt"},
                {"x": "i(vx)", "s": "i(vs)", "o": "i(vo)"})
    w = 2 * np.pi * F_CAP
    im = lambda a, b: np.imag(at(f, y[(a, b)], F_CAP)) / w   # noqa: E731
    row = {i: sum(y[(i, j)] for j in "xso") for i in "xso"}    # admittance to AC ground
    gm2 = np.real(at(f, y[("o", "x")], F_COND))
    gds2 = -np.real(at(f, y[("s", "o")], F_COND))
    # gm5: VS2's current over M5's own gate voltage (VGP drives the gate line against the bias
    # block's filter capacitor, so v(vbp) is read, not taken as 1).
    gp = t["g2_ac_vgp.txt"]
    gm5 = abs(at(f, -vec(gp, "i(vs)", "g2_ac_vgp.txt") / vec(gp, "v(vbp)", "g2_ac_vgp.txt"), F_COND))
    # The gate's row gives M2's reciprocal capacitances; the drain's row its transcapacitance
    # (the charge model is not reciprocal: y_ox = gm2 + jw(c_t2 - cgd2)).
    cgs2, cgd2 = -im("x", "s"), -im("x", "o")
    c_t2 = im("o", "x") + cgd2
    c_so2 = -im("s", "o")
    # The keeper MKP (tia_keep; its gate GK on VBPC at rest): whatever it conducts at rest, a
    # transconductance from VS2 into OUT1, which the ports' rows would book as conductances of VS2 and
    # OUT1 to ground (a VS2 current lost to Z_T). y_kp = -(y_os + y_ox - y_so) - s*cgd2 is zero for M2
    # alone; it leaves both rows, and the model keeps its 1 MHz conductance g_kp (a controlled source;
    # how it falls above ~10 MHz only moves the split of VS2's current between M2 and MKP, both into
    # OUT1).
    y_kp = -(y[("o", "s")] + y[("o", "x")] - y[("s", "o")]) - 2j * np.pi * f * cgd2
    g_kp = np.real(at(f, y_kp, F_COND))
    row["s"], row["o"] = row["s"] - y_kp, row["o"] + y_kp
    # VS2 to AC ground: go5, c_vs2 and, below ~0.1 MHz, M5C's RC-filtered gate line seen through the
    # cascode (c_vsl through r_vsl). Passive only (R20): VS2's conductance to ground turns negative
    # near 100 MHz (at tt -19 uS there, -0.43 mS at 1 GHz, against gm2's 10.6 mS), which no R, C >= 0
    # follows; the former branch for it (c_vsd through a negative r_vsd) was a right-half-plane pole
    # that made every transient diverge. It is left out.
    band = f <= 1e9
    fb, yb = f[band], row["s"][band]
    scale = np.array([1e-6, 1e-12, 1e-12, 1e3])

    def ys_model(q, f):
        s = 2j * np.pi * f
        return q[0] + s * q[1] + s * q[2] / (1 + s * q[3] * q[2])

    def res(p):
        e = (ys_model(p * scale, fb) - yb) / np.abs(yb)
        return np.concatenate([e.real, e.imag])
    i1m = int(np.argmin(np.abs(fb - 1e6)))
    g_lo, g_hi = np.real(yb[0]), np.real(yb[i1m])
    c_lo = np.imag(yb[0]) / (2 * np.pi * fb[0])
    # Passive bounds: go5 >= 0 uS, c_vs2 >= 0 pF, c_vsl >= 0 pF, r_vsl >= 10 Ohm (0.01 kOhm).
    lo, hi = [0, 0, 0, 1e-2], [100, 5, 1e3, 1e5]
    x0 = [g_lo * 1e6, 0.2, max(c_lo * 1e12 - 0.4, 0.1), 1e-3 / max(g_hi - g_lo, 1e-9)]
    # A start outside the bounds (e.g. VS2's conductance at 1 MHz hardly above its DC value, which
    # sends the last guess past 1e5) is moved onto them: it is only where the search begins.
    x0 = list(np.clip(x0, np.nextafter(lo, hi), np.nextafter(hi, lo)))
    sol = least_squares(res, x0, bounds=(lo, hi))
    if not sol.success:
        raise BenchError(f"fit VS2 (tia_gain2): {sol.message}")
    go5, c_vs2, c_vsl, r_vsl = sol.x * scale
    out = dict(gm2=gm2, gds2=gds2, gm5=gm5, cgs2=cgs2, cgd2=cgd2, c_t2=c_t2, c_so2=c_so2, g_kp=g_kp,
               go5=go5, c_vs2=c_vs2, c_vsl=c_vsl, r_vsl=r_vsl,
               r2=1 / np.real(at(f, row["o"], F_COND)),
               c_o1=np.imag(at(f, row["o"], F_CAP)) / w,
               _c_x_g2=np.imag(at(f, row["x"], F_CAP)) / w, _fit_vs2=np.max(np.abs(res(sol.x))))
    if min(gm2, gm5, out["r2"]) <= 0:
        raise BenchError(f"tia_gain2: gm2 {gm2:g}, gm5 {gm5:g}, R2 {out['r2']:g}")
    nv = r.table("g2_noise_vs2.txt")
    fn = vec(nv, "frequency", "g2_noise_vs2.txt")
    cells = Path(r.netlist)
    # At VS2: M5 and M5C (the m5 term), their gate lines (bias), M2 (its own term).
    parts = [classify(device_power(nv, "g2_noise_vs2.txt", i), cells, prefix="") for i in range(len(fn))]
    i50 = noise_row(nv, "g2_noise_vs2.txt")
    p5 = np.array([p.get("m5", 0.0) for p in parts])
    pb = np.array([p.get("bias", 0.0) for p in parts])
    p2 = parts[i50].get("m2", 0.0)
    no = r.table("g2_noise_out1.txt")
    j50 = noise_row(no, "g2_noise_out1.txt")
    # Into OUT1: R2 and its DC sink MK, one current noise (the model's R2 term, nf_r2 > 1 with MK).
    p_o1 = classify(device_power(no, "g2_noise_out1.txt", j50), cells, prefix="")
    p_r2 = p_o1.get("r2", 0.0) + p_o1.get("sink", 0.0)
    if min(p5[i50], p2, p_r2) <= 0:
        raise BenchError("tia_gain2: a noise term is missing (M5, M2 or R2)")
    kf5, white5 = flicker(fn, p5)
    out.update(gamma5=white5 / (kt4 * gm5), kf5=kf5, gamma2=p2 / (kt4 * gm2),
               nf_r2=p_r2 / (kt4 / out["r2"]))
    out.update({f"{k}_vs2": v for k, v in bias_lines(fn, pb, "VS2").items()})
    return out


def params_cfb(r: Runner, kt4: float) -> dict:
    t = {c: r.table(f"cfb_ac_vs_c{c}.txt") for c in CODES}
    tin = r.table("cfb_ac_vin.txt")
    f = vec(tin, "frequency", "cfb_ac_vin.txt")
    w = 2 * np.pi * F_COND
    y_is = {c: -vec(t[c], "i(vin)", f"cfb_ac_vs_c{c}.txt") for c in CODES}
    c2 = -np.imag(at(f, y_is[8], F_COND)) / w
    # VS2 to AC ground at each code: its row sum (IN and VS2 moving together; reciprocal network).
    yg = {c: -vec(t[c], "i(vs)", f"cfb_ac_vs_c{c}.txt") + y_is[c] for c in CODES}
    band = (f >= 1e6) & (f <= 2e9)
    fb = f[band]

    def model(p, f):
        s = 2j * np.pi * f
        parts = [s * p[0] + s * p[1 + n] / (1 + s * p[4 + n] * p[1 + n]) for n in range(3)]
        return np.concatenate(parts)
    y_all = np.concatenate([yg[c][band] for c in CODES])
    c1g = [np.imag(at(f, yg[c], F_COND)) / w for c in CODES]

    def stacked(p, _f):
        return model(p, fb)
    # Passive: c_p >= 0.1 fF, C1 >= 0.1 pF at each code, R_z >= 1 Ohm (positive floors, log scale).
    p, err = fit("C1, R_z", stacked, [0.05e-12] + c1g + [75, 75, 75], fb, y_all,
                 [1e-16] + [1e-13] * 3 + [1] * 3, [1e-11] + [1e-10] * 3 + [1e4] * 3)
    c_p, c1 = p[0], dict(zip(CODES, p[1:4]))
    r_z = p[5]   # code 8
    cu = c2 / 8
    slope, icpt = np.polyfit(CODES, [c1[c] / cu for c in CODES], 1)
    c_inc = np.imag(at(f, -vec(tin, "i(vin)", "cfb_ac_vin.txt")
                       + y_is[8], F_CAP)) / (2 * np.pi * F_CAP)
    nv = r.table("cfb_noise_vs2.txt")
    i50 = noise_row(nv, "cfb_noise_vs2.txt")
    pz = abs(vec(nv, "onoise_spectrum", "cfb_noise_vs2.txt")[i50]) ** 2
    sr = 2j * np.pi * F_NOISE * r_z * c1[8]
    return dict(c2=c2, k1=icpt - 24, alpha=1 - slope, r_z=r_z, _c_vs2_cfb=c_p, _c_in_cfb=c_inc,
                nf_rz=pz / (kt4 / r_z * abs(sr / (1 + sr)) ** 2), _fit_cfb=err,
                _c1_pf={c: c1[c] * 1e12 for c in CODES})


def params_follower(r: Runner, kt4: float) -> dict:
    t = {n: r.table(n) for n in ("fol_ac_vo1.txt", "fol_ac_vout.txt")}
    f, y = ymat(t, {"1": "fol_ac_vo1.txt", "o": "fol_ac_vout.txt"}, {"1": "i(vo1)", "o": "i(vout)"})
    w = 2 * np.pi * F_CAP
    im = lambda a, b: np.imag(at(f, y[(a, b)], F_CAP)) / w   # noqa: E731
    gm6 = -np.real(at(f, y[("o", "1")], F_COND))
    g_of = np.real(at(f, y[("o", "o")], F_COND))
    # M6's gate row: cgs6 (to OUT) and its gate to AC ground; the source row: its transcapacitance
    # (y_o1 = -gm6 - jw(cgs6 - c_t6)) and OUT's own capacitance.
    cgs6 = -im("1", "o")
    out = dict(gm6=gm6, g_of=g_of, cgs6=cgs6, c_t6=cgs6 + im("o", "1"), c_of=im("o", "o") - cgs6,
               _c_o1_fol=im("1", "1") - cgs6)
    nv = r.table("fol_noise_out.txt")
    fn = vec(nv, "frequency", "fol_noise_out.txt")
    parts = [classify(device_power(nv, "fol_noise_out.txt", i), Path(r.netlist), prefix="")
             for i in range(len(fn))]
    pf = np.array([sum(v for k, v in q.items() if k != "bias") for q in parts])
    pb = np.array([q.get("bias", 0.0) for q in parts])
    kf6, white = flicker(fn, pf)
    if min(gm6, g_of, white) <= 0:
        raise BenchError(f"tia_follower: gm6 {gm6:g}, g_of {g_of:g}, noise {white:g}")
    out.update(gamma6=white / (kt4 * gm6), kf6=kf6)
    out.update({f"{k}_out": v for k, v in bias_lines(fn, pb, "OUT").items()})
    return out


def params_servo(r: Runner, op: dict, log: str) -> dict:
    vc = op_values(log, ["v(xservo.vc)"])["v(xservo.vc)"]
    t = {n: r.table(n) for n in ("sv_ac_vs.txt", "sv_ac_vb.txt")}
    f, y = ymat(t, {"s": "sv_ac_vs.txt", "b": "sv_ac_vb.txt"}, {"s": "i(vs)", "b": "i(vb)"})
    # The sense input on VS2: r_sense in series with c_sense (to VDD, an AC ground).
    ys = y[("s", "s")]
    r_sense = 1 / np.real(ys[-1])
    c_sense = np.imag(ys[0]) / (2 * np.pi * f[0])
    ws = 1 / (r_sense * c_sense)
    # The follower MBF at VB1 with C_VB1.
    lo = (f >= 1e3) & (f <= 1e7)
    yb = y[("b", "b")]
    # Passive: g_vb1 >= 0.1 uS, C_VB1 >= 0.1 pF (positive floors, log scale).
    (g_vb1, c_vb1), e1 = fit("servo output", lambda p, f: p[0] + 2j * np.pi * f * p[1],
                             [np.real(yb[0]), 10e-12], f[lo], yb[lo], [1e-7, 1e-13], [1, 1e-9])
    # The PI: VB1's open-circuit drive per volt at VS2, below 1 MHz (where it acts),
    # H(s) = (kp + ki/(s + w0))*(1 + s/wz)/((1 + s/ws)(1 + s/wp)), ws the sense RC's.
    h = -y[("b", "s")] / g_vb1
    band = f <= 1e6

    def pi(p, f):
        s = 2j * np.pi * f
        return ((p[0] + p[1] / (s + p[2])) * (1 + s / (2 * np.pi * p[4]))
                / ((1 + s / ws) * (1 + s / (2 * np.pi * p[3]))))
    i1k = int(np.argmin(np.abs(f - 1e3)))
    ki0 = abs(h[i1k]) * 2 * np.pi * f[i1k]
    # Gains and corners of a controlled source (no element): all > 0, so its poles are in the left half.
    (kp, ki, w0, f_pi, f_piz), e2 = fit("servo PI", pi, [0.03, ki0, 50.0, 3e6, 3e6], f[band], h[band],
                                        [1e-4, ki0 / 10, 1e-2, 1e4, 1e4], [10, ki0 * 10, 1e5, 1e9, 1e10])
    nv = r.table("sv_noise_vb1.txt")
    i50 = noise_row(nv, "sv_noise_vb1.txt")
    pn = abs(vec(nv, "onoise_spectrum", "sv_noise_vb1.txt")[i50]) ** 2
    return dict(r_sense=r_sense, c_sense=c_sense, g_vb1=g_vb1, c_vb1=c_vb1, kp=kp, ki=ki, w0=w0,
                f_pi=f_pi, f_piz=f_piz, in_vb1=pn, _fit_servo=max(e1, e2), _vc_block=vc,
                _vc_top=op["v(xdut.xservo.vc)"])


# ---------------------------------------------------------------------------------------------
# The card: passive elements, the card file, the .va's defaults

# The model's elements, each an R, C or G between two of its nodes: >= 0, so that its RC network is
# passive and a transient cannot diverge (R20); the resistors divide, so they are > 0.
ELEMENTS = ("c_x", "c_xp", "c_f", "c_in", "gds2", "cgs2", "cgd2", "c_so2", "go5", "c_vs2", "c_vsl",
            "c_o1", "c2", "g_of", "cgs6", "c_of", "c_sense", "g_vb1", "c_vb1")
RESISTORS = ("r_iref", "r_x", "r_cx", "rbias1", "r_vsl", "r2", "r_z", "r_sense")
# Controlled sources' terms, no elements: a sign of their own is allowed. c_t2 and c_t6 are M2's and
# M6's transcapacitances, the part of the drain current that follows dV_GS/dt (the charge model is not
# reciprocal, C_dg != C_gd), so they sit in the VCCS with gm2 and gm6 and are negative where the
# transistors show it; gm1, gm2, gm6, g_kp (the keeper), kp and ki are gains. The filter corners
# (f_gm1, f_pi, f_piz, w0, nb_f_*) must be > 0: a pole in the left half-plane.
CORNERS = ("f_gm1", "f_pi", "f_piz", "w0", "nb_f_x", "nb_f_vs2", "nb_f_out")


def check_passive(p: dict) -> None:
    """BenchError unless every element is >= 0, every resistor and filter corner > 0 and C1 >= 0 at
    codes 0 and 15."""
    bad = [k for k in ELEMENTS if p[k] < 0] + [k for k in RESISTORS + CORNERS if p[k] <= 0]
    bad += [f"C1 at code {c}" for c in (0, 15) if 24 + p["k1"] + (1 - p["alpha"]) * c < 0]
    if bad:
        raise BenchError("not passive: " + ", ".join(f"{k} = {p[k]:g}" if k in p else k for k in bad))


def source() -> str:
    """The commit the bench ran on, and whether the model's inputs differed from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = [ln[3:] for ln in git("status", "--porcelain", "--", "circuits", "benches", "layout",
                                        "signoff", "model/jortia.va").splitlines() if ln.strip()]
    except (OSError, subprocess.CalledProcessError) as exc:
        return f"no known commit (git: {exc})"
    return f"commit {head}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


def card_text(params: dict, corner: str, temp: float, vdd: float, run: Path) -> str:
    """The .model card of one corner (model name jortia_CORNER), its first line naming its generator."""
    try:
        run = run.resolve().relative_to(ROOT)
    except ValueError:
        pass
    return (f"* jortia model card {corner} ({temp:g} C, {vdd:g} V): generated by benches/model_run.py "
            f"(signoff bench model; make cards copies it to model/cards/) at {source()}, run {run}; "
            "do not edit\n"
            "* parameters of model/jortia.va (units there) from the block simulations at the corner\n"
            f".model jortia_{corner} jortia\n" + "".join(f"+ {k}={v:.6g}\n" for k, v in params.items()))


CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")


def read_card(path: Path) -> dict:
    """{name: value text} of a card that card_text wrote; BenchError on a line it did not write."""
    out = {}
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("* jortia model card ") or \
            not re.match(r"^\.model jortia_\w+ jortia$", lines[2]):
        raise BenchError(f"{path}: not a card of benches/model_run.py")
    for ln in lines[3:]:
        m = CARD_LINE.match(ln)
        if not m:
            raise BenchError(f"{path}: unparsed line {ln!r}")
        float(m[2])
        out[m[1]] = m[2]
    return out


VA_COMMENT_COL = 42
VA_PARAM = re.compile(r"^(\s*parameter real (\w+) = )([^;]+;)(\s*)(//.*)?$")


def va_defaults(card: Path, va: Path) -> None:
    """Rewrites the .va's parameter defaults with the card's values (make cards: the tt card)."""
    values = read_card(card)
    lines = va.read_text().splitlines(keepends=True)
    seen = set()
    for i, ln in enumerate(lines):
        m = VA_PARAM.match(ln.rstrip("\n"))
        if m:
            if m[2] not in values:
                raise BenchError(f"{va}: parameter {m[2]} is not in {card}")
            seen.add(m[2])
            head = f"{m[1]}{values[m[2]]};"
            # the comment in column 43, as the .va's hand-written lines have it
            pad = " " * max(1, VA_COMMENT_COL - len(head)) if m[5] else ""
            lines[i] = head + pad + (m[5] or "") + "\n"
    if set(values) - seen:
        raise BenchError(f"{card}: {', '.join(sorted(set(values) - seen))} not parameters of {va}")
    va.write_text("".join(lines))


def pulse_peak(data: dict, file: str) -> float:
    """The pulse's peak of v(OUT) above its baseline (OUT at 49 ns, just before the pulse) between 50
    and 80 ns, over 40 uA: Ohm, measured as benches/pulse.sp measures its own (1 ns before the pulse, the
    30 ns after it)."""
    t, v = vec(data, "time", file), vec(data, "v(out)", file)
    if t[-1] < 0.08e-6 or not np.all(np.isfinite(v)):
        raise BenchError(f"{file}: the transient stops at {t[-1]:g} s or is not finite")
    m = (t >= 0.05e-6) & (t <= 0.08e-6)
    return float((np.max(v[m]) - np.interp(0.049e-6, t, v)) / I_PULSE)


# ---------------------------------------------------------------------------------------------

MODEL_TERMS = {"rbias1": "rbias1", "r2": "r2", "m1_thermal": "m1_load", "m1_flicker": "m1_load",
               "m5_thermal": "m5", "m5_flicker": "m5", "m2": "m2", "rz_switch": "rz_switch",
               "follower": "follower", "follower_flicker": "follower", "dc_path": "servo",
               "bias_x": "bias", "bias_x_flicker": "bias", "bias_vs2": "bias", "bias_vs2_flicker": "bias",
               "bias_out": "bias", "bias_out_flicker": "bias"}


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kt4 = 4 * K_B * (temp + 273.15)
    if not OSDI.exists():
        raise BenchError(f"{OSDI}: not built (make model)")
    r = Runner(folder)
    corner = os.environ["SIGNOFF_CORNER"]
    print(f"model bench at {corner}: {temp:g} C, {vdd:g} V")

    # The transistors: the top's operating point, closed-loop ac and noise (the reference).
    log = r.run("model_top", "jortia model bench: the transistor top in the fixture", top_deck())
    op = op_values(log, TOP_NODES)
    tr_ac = r.table("top_ac.txt")
    tr_z10, tr_bw, tr_cf = zt_figures(tr_ac, "top_ac.txt")
    tr_n = r.table("top_noise.txt")
    i50 = noise_row(tr_n, "top_noise.txt")
    tr_in = float(np.real(vec(tr_n, "inoise_spectrum", "top_noise.txt")[i50]))
    tr_terms = classify(device_power(tr_n, "top_noise.txt", i50), Path(r.netlist))
    r.run("model_top_pulse", "jortia model bench: the transistor top in the fixture, a 40 uA pulse",
          top_pulse_deck())
    tr_pk = pulse_peak(r.table("top_pulse.txt"), "top_pulse.txt")

    # The blocks, each with its ports held at the top's operating point.
    r.run("model_input", "jortia model bench: tia_input (with the clamp) at the top's operating point",
          input_deck(op))
    r.run("model_gain2", "jortia model bench: tia_gain2 at the top's operating point", gain2_deck(op))
    r.run("model_cfb", "jortia model bench: tia_cfb at codes 0, 8, 15", cfb_deck(op, vdd))
    r.run("model_follower", "jortia model bench: tia_follower at the top's operating point",
          follower_deck(op))
    slog = r.run("model_servo", "jortia model bench: tia_servo at the top's operating point",
                 servo_deck(op))
    pin = params_input(r, kt4)
    pg2 = params_gain2(r, kt4)
    pcf = params_cfb(r, kt4)
    pfo = params_follower(r, kt4)
    psv = params_servo(r, op, slog)

    cu = pcf["c2"] / 8
    params = dict(
        v_in0=op["v(in)"], v_out0=op["v(out)"], r_iref=op["v(iref)"] / IREF,
        i_vdd=-op["i(vdd)"] - IREF,
        gm1=pin["gm1"], f_gm1=pin["f_gm1"], r_x=pin["r_x"], c_x=pin["c_x"], r_cx=pin["r_cx"],
        c_xp=pin["c_xp"] + pg2["_c_x_g2"], c_f=pin["c_f"], c_in=pin["c_in"] + pcf["_c_in_cfb"],
        rbias1=pin["rbias1"],
        gm2=pg2["gm2"], gds2=pg2["gds2"], cgs2=pg2["cgs2"], cgd2=pg2["cgd2"], c_t2=pg2["c_t2"],
        c_so2=pg2["c_so2"], g_kp=pg2["g_kp"], gm5=pg2["gm5"], go5=pg2["go5"],
        c_vs2=pg2["c_vs2"] + pcf["_c_vs2_cfb"],
        c_vsl=pg2["c_vsl"], r_vsl=pg2["r_vsl"],
        r2=pg2["r2"], c_o1=pg2["c_o1"] + pfo["_c_o1_fol"],
        c2=pcf["c2"], k1=pcf["k1"], alpha=pcf["alpha"], r_z=pcf["r_z"],
        gm6=pfo["gm6"], g_of=pfo["g_of"], cgs6=pfo["cgs6"], c_t6=pfo["c_t6"], c_of=pfo["c_of"],
        r_sense=psv["r_sense"], c_sense=psv["c_sense"], g_vb1=psv["g_vb1"], c_vb1=psv["c_vb1"],
        kp=psv["kp"], ki=psv["ki"], w0=psv["w0"], f_pi=psv["f_pi"], f_piz=psv["f_piz"],
        nf_rb1=pin["nf_rb1"], gamma1=pin["gamma1"], kf1=pin["kf1"], gamma5=pg2["gamma5"],
        kf5=pg2["kf5"], gamma2=pg2["gamma2"], nf_r2=pg2["nf_r2"], nf_rz=pcf["nf_rz"],
        gamma6=pfo["gamma6"], kf6=pfo["kf6"], in_vb1=psv["in_vb1"],
        **{f"{k}_{n}": src[f"{k}_{n}"] for n, src in (("x", pin), ("vs2", pg2), ("out", pfo))
           for k in ("nb_w", "nb_kf", "nb_f")})
    # Six significant digits: the card, model_params.txt and the model's runs hold the same values.
    params = {k: float(f"{float(v):.6g}") for k, v in params.items()}
    for k, v in params.items():
        if not math.isfinite(v):
            raise BenchError(f"parameter {k} is {v}")
    check_passive(params)
    (folder / "model_params.txt").write_text(
        "# jortia model parameters, generated by benches/model_run.py from the block simulations at "
        f"{corner} ({temp:g} C, {vdd:g} V)\n"
        + "".join(f"{k} = {v!r}\n" for k, v in params.items()))
    card = folder / f"jortia_{corner}.mod"
    card.write_text(card_text(params, corner, temp, vdd, folder))

    # The model (the card as written) in the same fixture, at the same corner.
    r.run("model_run", "jortia model bench: the Verilog-A model in the fixture",
          model_deck(card.name, f"jortia_{corner}"), model=True)
    r.run("model_pulse", "jortia model bench: the Verilog-A model in the fixture, a 40 uA pulse",
          model_pulse_deck(card.name, f"jortia_{corner}"), model=True)
    m_pk = pulse_peak(r.table("model_pulse.txt"), "model_pulse.txt")
    m_ac = r.table("model_ac.txt")
    m_z10, m_bw, m_cf = zt_figures(m_ac, "model_ac.txt")
    m_n = r.table("model_noise.txt")
    j50 = noise_row(m_n, "model_noise.txt")
    m_in = float(np.real(vec(m_n, "inoise_spectrum", "model_noise.txt")[j50]))
    m_terms, m_whole = {}, 0.0
    for name, v in m_n.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            p = float(np.real(v[j50])) ** 2
            src = name.rsplit("ndut_", 1)[-1] if "ndut_" in name else None
            term = MODEL_TERMS.get(src) if src else ("pd_rs" if name == "onoise_rpd" else None)
            if term:
                m_terms[term] = m_terms.get(term, 0.0) + p
                m_whole += p
    if m_whole <= 0:
        raise BenchError("model_noise.txt: no noise of the model's sources")
    # Every noise source that the .va names must be in the model's .noise: OpenVAF (as installed) was
    # seen to drop sources silently (R2's and the follower's flicker, with the keeper's line placed
    # beside M2's).
    named = set(re.findall(r'_noise\([^;"]*"(\w+)"\)', (ROOT / "model" / "jortia.va").read_text()))
    got = {n.rsplit("ndut_", 1)[-1] for n in m_n if n.startswith("onoise_") and "ndut_" in n}
    if not named or named - got:
        raise BenchError("model_noise.txt: no noise of the model's "
                         + (", ".join(sorted(named - got)) or "sources"))
    tr_f0, tr_q, tr_fp, tr_e = closed_loop_poles(tr_ac, "top_ac.txt")
    m_f0, m_q, m_fp, m_e = closed_loop_poles(m_ac, "model_ac.txt")

    print("# the model's parameters (model_params.txt); units in the names")
    k = pcf["k1"] + params["c_vs2"] / cu
    zt_mid = (params["gm6"] / params["g_of"]) * params["r2"] * (32 + k + (1 - params["alpha"]) * 8) / 8
    shown = dict(
        gm1_ms=params["gm1"] * 1e3, gm1_pole_ghz=params["f_gm1"] / 1e9, a0=params["gm1"] * params["r_x"],
        r_x_kohm=params["r_x"] / 1e3, c_x_pf=params["c_x"] * 1e12, r_cx_ohm=params["r_cx"],
        c_xp_pf=params["c_xp"] * 1e12, c_f_ff=params["c_f"] * 1e15,
        p1_mhz=1 / (2 * np.pi * params["r_x"] * (params["c_x"] + params["c_xp"])) / 1e6,
        c_in_pf=params["c_in"] * 1e12, rbias1_kohm=params["rbias1"] / 1e3,
        gm2_ms=params["gm2"] * 1e3, gds2_ms=params["gds2"] * 1e3, cgs2_pf=params["cgs2"] * 1e12,
        cgd2_pf=params["cgd2"] * 1e12, gm5_ms=params["gm5"] * 1e3, go5_us=params["go5"] * 1e6,
        c_vs2_pf=params["c_vs2"] * 1e12, r2_kohm=params["r2"] / 1e3, c_o1_pf=params["c_o1"] * 1e12,
        c2_pf=params["c2"] * 1e12, c1_c0_pf=pcf["_c1_pf"][0], c1_c8_pf=pcf["_c1_pf"][8],
        c1_c15_pf=pcf["_c1_pf"][15], k=k, alpha=params["alpha"],
        r_z_ohm=params["r_z"], gm6_ms=params["gm6"] * 1e3, af=params["gm6"] / params["g_of"],
        c_of_pf=params["c_of"] * 1e12, cgs6_pf=params["cgs6"] * 1e12,
        g_vb1_ms=params["g_vb1"] * 1e3, c_vb1_pf=params["c_vb1"] * 1e12, servo_kp=params["kp"],
        servo_ki_per_us=params["ki"] * 1e-6, servo_w0_rad_s=params["w0"],
        servo_sense_mhz=1 / (2 * np.pi * params["r_sense"] * params["c_sense"]) / 1e6,
        servo_pole_mhz=params["f_pi"] / 1e6, servo_zero_mhz=params["f_piz"] / 1e6,
        r_sense_kohm=params["r_sense"] / 1e3,
        c_t2_pf=params["c_t2"] * 1e12, c_so2_pf=params["c_so2"] * 1e12, g_kp_us=params["g_kp"] * 1e6,
        c_vsl_pf=params["c_vsl"] * 1e12,
        r_vsl_kohm=params["r_vsl"] / 1e3, c_t6_pf=params["c_t6"] * 1e12, kf6_a2=params["kf6"],
        nf_rb1=params["nf_rb1"], gamma1=params["gamma1"], kf1_v2=params["kf1"], gamma5=params["gamma5"],
        kf5_a2=params["kf5"], gamma2=params["gamma2"], nf_r2=params["nf_r2"], nf_rz=params["nf_rz"],
        gamma6=params["gamma6"], in_vb1_pa=math.sqrt(params["in_vb1"]) * 1e12,
        in_in_other_pa=math.sqrt(pin["_in_other"]) * 1e12,
        zt_mid_kohm=zt_mid / 1e3, servo_vc_offset_mv=(psv["_vc_block"] - psv["_vc_top"]) * 1e3,
        fit_gm1_pct=pin["_fit_gm1"] * 100, fit_yx_pct=pin["_fit_yx"] * 100,
        fit_cfb_pct=pcf["_fit_cfb"] * 100, fit_vs2_pct=pg2["_fit_vs2"] * 100,
        fit_servo_pct=psv["_fit_servo"] * 100,
        cl_f0_mhz=m_f0 / 1e6, cl_q=m_q, tr_cl_f0_mhz=tr_f0 / 1e6, tr_cl_q=tr_q,
        cl_fit_pct=m_e * 100, tr_cl_fit_pct=tr_e * 100)
    for k, v in shown.items():
        print(f"{k} = {v:.5g}")
    print("# noise terms at 50 MHz: share of the output noise power, model (m_) and transistors (tr_)")
    tw = sum(tr_terms.values())
    for term in sorted(set(tr_terms) | set(m_terms), key=lambda k: -tr_terms.get(k, 0.0)):
        print(f"m_n_{term}_pct = {100 * m_terms.get(term, 0.0) / m_whole:.4g}")
        print(f"tr_n_{term}_pct = {100 * tr_terms.get(term, 0.0) / tw:.4g}")
    print(f"tr_in_50mhz_pa = {tr_in * 1e12:.5g}")
    print(f"tr_zt10_kohm = {tr_z10 / 1e3:.5g}")
    print(f"tr_bw_mhz = {tr_bw / 1e6:.5g}")
    print(f"tr_cf_low_mhz = {tr_cf / 1e6:.4g}")
    print(f"cf_low_mhz = {m_cf / 1e6:.4g}")
    print(f"zt10_kohm = {m_z10 / 1e3:.5g}")
    print(f"zt10_err_pct = {100 * (m_z10 / tr_z10 - 1):.4g}")
    print(f"bw_mhz = {m_bw / 1e6:.5g}")
    print(f"bw_err_pct = {100 * (m_bw / tr_bw - 1):.4g}")
    print(f"in_50mhz_pa = {m_in * 1e12:.5g}")
    print(f"noise_err_pct = {100 * abs(m_in - tr_in) / tr_in:.4g}")
    print(f"tr_pulse_peak_kohm = {tr_pk / 1e3:.5g}")
    print(f"pulse_peak_kohm = {m_pk / 1e3:.5g}")
    print(f"pulse_err_pct = {100 * abs(m_pk - tr_pk) / tr_pk:.4g}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--va-defaults"] and len(sys.argv) == 4:
            va_defaults(Path(sys.argv[2]), Path(sys.argv[3]))
            sys.exit(0)
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError) as exc:
        print(f"model bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
