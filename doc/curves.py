#!/usr/bin/env python3
"""make datasheet-curves: the datasheet's curves, on the whole TIA with the drawn core extracted
(build/extracted, make extract), plain ngspice through benches/standalone.py, at most two ngspice
processes at once. Not in CI (a few minutes). Writes, each PNG with a CSV beside it:

  doc/ds_gain.png   |Z_T| from 100 kHz to 1 GHz: codes 0, 8, 15 at tt; code 8 at the five corners
  doc/ds_pulse.png  v(OUT) for 5 ns pulses of 20, 40, 60, 80 uA (1 ns edges) at tt and slow_cold, at
                    the code the trim gives the corner's process in the last whole signoff run
                    (build/signoff/jortia, its trim logs), or code 8 with --code8
  doc/ds_noise.png  input-referred noise density from 1 MHz to 200 MHz at tt and slow_hot, from
                    .noise as benches/noise.sp takes it (default sparse solver, never KLU); and the
                    model's (model/jortia.va compiled by make model) with the parameters that the
                    model bench of the last whole signoff run wrote at each corner
                    (build/signoff/jortia/spec/model/CORNER/model_params.txt); a missing file fails

Each PNG and the first line of each CSV name the run: this script at a commit (COMMIT, default HEAD).
Refuses to run while files under circuits/, benches/ or layout/ differ from HEAD, unless --dirty,
which then says 'uncommitted' in each caption. Run: python3 doc/curves.py [COMMIT] [--dirty]."""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from benches.standalone import DRAWN, header, run, trim_bits  # noqa: E402
import lastrun  # noqa: E402

DOC = ROOT / "doc"
WORK = ROOT / "build" / "datasheet" / "curves"
FIXTURE = f".include {ROOT}/benches/fixture.inc\n"
CODES = (0, 8, 15)
AMPS = (20, 40, 60, 80)
PULSE_CORNERS = ("tt", "slow_cold")
NOISE_CORNERS = ("tt", "slow_hot")
JOBS = 2  # ngspice processes at once (one thread each)


def kit(corner: dict) -> dict:
    """standalone.header's arguments for one corner of signoff/corners.toml."""
    return dict(temp=corner["temp"], vdd=corner["vdd"], process=corner["process"],
                res=corner.get("res", "typ"), cap=corner.get("cap", "typ"), extracted=True)


def deck(corner: dict, *lines: str) -> str:
    return "\n".join([header(**kit(corner)), FIXTURE, *lines, ".end"]) + "\n"


def sim_gain(name, corner, codes):
    """|Z_T| (Ohm) against frequency at each code; 40 points a decade, 100 kHz to 1 GHz."""
    folder = WORK / f"gain_{name}"
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [trim_bits(code, corner["vdd"]), "ac dec 40 100k 1g", "let zt = mag(v(out))",
                  f"wrdata {folder}/zt{code}.txt zt"]
    run(deck(corner, *lines, ".endc"), folder)
    return {c: np.loadtxt(folder / f"zt{c}.txt", skiprows=1) for c in codes}


def sim_pulse(name, corner, code):
    """v(OUT) for each amplitude, each pulse its own transient from the operating point: 1 ns up at
    50 ns, 4 ns flat, 1 ns down (5 ns at half height), steps of 0.1 ns: benches/pulse.sp's shape, which
    starts at 5 ns."""
    folder = WORK / f"pulse_{name}"
    lines = ["IPULSE 0 pd pwl(0 0 0.05u 0 0.051u 10u 0.055u 10u 0.056u 0)", ".control",
             "set wr_singlescale", "set wr_vecnames", "save v(out)", trim_bits(code, corner["vdd"])]
    for a in AMPS:
        lines += [f"alter @ipulse[pwl] = [ 0 0 0.05u 0 0.051u {a}u 0.055u {a}u 0.056u 0 ]",
                  "tran 0.1n 0.1u 0 0.1n", f"wrdata {folder}/out{a}.txt v(out)"]
    run(deck(corner, *lines, ".endc"), folder)
    return {a: np.loadtxt(folder / f"out{a}.txt", skiprows=1) for a in AMPS}


def sim_noise(name, corner):
    """Input-referred current noise density (A/rtHz) against frequency, code 8, from the PD source,
    20 points a decade from 1 MHz to 200 MHz; the default solver (KLU breaks .noise)."""
    folder = WORK / f"noise_{name}"
    lines = [".control", "op", "noise v(out) ipd dec 20 1meg 200meg 1", "setplot noise1",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {folder}/in.txt inoise_spectrum", ".endc"]
    log = run(deck(corner, *lines), folder)
    if "Using SPARSE" not in log or "KLU" in log:
        raise RuntimeError(f"noise at {name}: the log does not show the default sparse solver")
    return np.loadtxt(folder / "in.txt", skiprows=1)


OSDI = ROOT / "build" / "model" / "jortia.osdi"


def sim_model_noise(name, corner, params: Path):
    """The model's input-referred noise density (A/rtHz), as sim_noise, with the parameters of the
    model bench at this corner: the compiled model in the fixture in place of the transistors."""
    if not OSDI.exists():
        raise FileNotFoundError(f"{OSDI}: run make model")
    if not params.exists():
        raise FileNotFoundError(f"{params}: the model bench's parameters at {name} are missing")
    card = [".model jortia_model jortia"]
    for line in params.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = (s.strip() for s in line.split("=", 1))
            card.append(f"+ {key}={float(value)!r}")
    folder = WORK / f"model_noise_{name}"
    lines = [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ".option method=gear reltol=1e-4",
             *card, ".subckt jortia IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS",
             "NDUT IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS jortia_model", ".ends jortia", FIXTURE,
             ".control", "op", "noise v(out) ipd dec 20 1meg 200meg 1", "setplot noise1",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {folder}/in.txt inoise_spectrum", ".endc",
             ".end"]
    run("* jortia model noise\n" + "\n".join(lines) + "\n", folder, osdi=[OSDI])
    d = np.loadtxt(folder / "in.txt", skiprows=1)
    return {name: (d[:, 0], d[:, 1] * 1e12)}


def read_model_noise(path: Path) -> dict:
    """The model's curve: corner -> (freq_hz, in_pa_rthz) arrays; fails on a missing or bad file."""
    if not path.exists():
        raise FileNotFoundError(f"{path}: the model's noise curve was asked for and is missing")
    out: dict = {}
    with path.open() as f:
        reader = csv.DictReader(line for line in f if not line.startswith("#"))
        if not reader.fieldnames or not {"corner", "freq_hz", "in_pa_rthz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: needs the columns corner, freq_hz, in_pa_rthz")
        for r in reader:
            out.setdefault(r["corner"], []).append((float(r["freq_hz"]), float(r["in_pa_rthz"])))
    if not out:
        raise ValueError(f"{path} holds no point")
    return {c: np.array(sorted(p)).T for c, p in out.items()}


def core_note(run_folder: Path) -> str:
    """Whether the extracted core simulated here (build/extracted) is the one of the signoff run."""
    ours = [ROOT / "build" / "extracted" / f"{c}.spice" for c in DRAWN]
    theirs = [run_folder / "netlists" / f"{c}.spice" for c in DRAWN]
    if not all(p.exists() for p in theirs):
        return f"the extracted core (build/extracted) is not compared: {run_folder} has no extracted netlists"
    same = all(a.read_bytes() == b.read_bytes() for a, b in zip(ours, theirs))
    where = run_folder.relative_to(ROOT) if run_folder.is_relative_to(ROOT) else run_folder
    return (f"the extracted core (build/extracted) {'equals' if same else 'differs from'} the netlists of "
            f"the signoff run in {where}")


def write_csv(path: Path, label: str, what: str, columns, rows):
    with path.open("w", newline="") as f:
        f.write(f"# generated by doc/curves.py (make datasheet-curves) at {label}; {what}\n")
        w = csv.writer(f)
        w.writerow(columns)
        w.writerows(rows)


def finish(fig, path: Path, label: str):
    fig.text(0.995, 0.005, f"doc/curves.py (make datasheet-curves) at {label}", ha="right", va="bottom",
             fontsize=6.5, color="0.3")
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_gain(label, tt_codes, corner_data, path):
    fig, (a, b) = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for code, d in tt_codes.items():
        a.semilogx(d[:, 0], d[:, 1] / 1e3, lw=1.2, label=f"code {code}")
    for name, d in corner_data.items():
        b.semilogx(d[:, 0], d[:, 1] / 1e3, lw=1.2, label=name)
    a.set_title("tt, codes 0, 8, 15", fontsize=9)
    b.set_title("code 8 (untrimmed), five corners", fontsize=9)
    a.set_ylabel("|Z_T| (kOhm)")
    for ax in (a, b):
        ax.axvline(10e6, color="grey", lw=0.8, ls=":")
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
        ax.tick_params(labelsize=8)
    fig.suptitle("jortia |Z_T|, 0.5 pF source, 1 pF load, extracted core", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, path, label)


def plot_pulse(label, data, codes, path):
    fig, ax = plt.subplots(figsize=(6, 4))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for name, ls in zip(PULSE_CORNERS, ("-", "--")):
        for i, a in enumerate(AMPS):
            t, v, base = data[name][a]
            ax.plot(t * 1e9, (v - base) * 1e3, ls=ls, color=colours[i], lw=1.1,
                    label=f"{a} uA, {name}")
    ax.set(xlabel="time from the pulse's start (ns)", ylabel="v(OUT) above its baseline (mV)")
    src = "code 8 (untrimmed)" if all(c[1].startswith("code 8 (mid") for c in codes.values()) else \
        "trim codes of the last signoff run"
    ax.set_title("jortia pulse response, 5 ns pulses (1 ns edges), extracted core\n"
                 + ", ".join(f"{n} at code {codes[n][0]}" for n in PULSE_CORNERS) + f" ({src})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, path, label)


def plot_noise(label, transistors: dict, path, model: dict | None = None):
    """Transistors' curves, corner -> (freq_hz, A/rtHz) array; the model's (corner -> (freq_hz,
    pA/rtHz)) when given, dashed."""
    fig, ax = plt.subplots(figsize=(6, 4))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for i, (name, d) in enumerate(transistors.items()):
        ax.semilogx(d[:, 0], d[:, 1] * 1e12, color=colours[i], lw=1.2, label=f"transistors, {name}")
        if model is not None:
            if name not in model:
                raise KeyError(f"the model's noise curve has no {name}")
            f, v = model[name]
            ax.semilogx(f, v, color=colours[i], lw=1.2, ls="--", label=f"model, {name}")
    ax.plot([50e6], [4.0], marker="v", color="k", ls="none", label="row noise: 4 pA/rtHz at 50 MHz")
    ax.axvline(50e6, color="grey", lw=0.8, ls=":")
    ax.set(xlabel="frequency (Hz)", ylabel="input-referred noise (pA/rtHz)", ylim=(0, None))
    ax.set_title("jortia input-referred noise density, code 8, 0.5 pF source, extracted core"
                 + ("" if model is not None else "\n(the model's curve is not drawn)"), fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, path, label)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("commit", nargs="?", default="HEAD")
    ap.add_argument("--dirty", action="store_true", help="run on uncommitted circuits/benches/layout")
    ap.add_argument("--code8", action="store_true", help="pulses at code 8, not the run's trim codes")
    ap.add_argument("--model-noise", type=Path, help="the model's noise curve from a CSV (corner, "
                    "freq_hz, in_pa_rthz) in place of the model's runs")
    ap.add_argument("--run", type=Path, default=lastrun.RUN, help="the whole signoff run's folder")
    ap.add_argument("--only", choices=("gain", "pulse", "noise"), action="append")
    args = ap.parse_args()
    try:
        commit = lastrun.short_commit(args.commit)
        head = lastrun.short_commit("HEAD")
        if commit != head and lastrun.git("diff", "--name-only", commit, "HEAD", "--",
                                          "circuits", "benches", "layout").strip():
            raise lastrun.RunError(f"circuits/, benches/ or layout/ differ between {commit} and HEAD")
        changed = lastrun.dirty()
        if changed and not args.dirty:
            raise lastrun.RunError("uncommitted files under circuits/, benches/, layout/ (--dirty to run "
                                   "on them anyway): " + ", ".join(changed))
        label = f"commit {commit}" + (" with uncommitted changes" if changed else "")
        core = core_note(args.run)
        csv_label = label + (f" ({', '.join(changed)})" if changed else "")
        table = lastrun.corners()
        which = args.only or ["gain", "pulse", "noise"]
        model = read_model_noise(args.model_noise) if args.model_noise and "noise" in which else None
        if model is not None and set(NOISE_CORNERS) - set(model):
            raise ValueError(f"{args.model_noise} lacks the corners {sorted(set(NOISE_CORNERS) - set(model))}")
        codes = {}
        if "pulse" in which:
            if args.code8:
                codes = {n: (8, "code 8 (mid, untrimmed)") for n in PULSE_CORNERS}
            else:
                r = lastrun.Run(args.run)
                r.check_inputs(None)  # the trim codes belong to these circuit files
                for n in PULSE_CORNERS:
                    code, src = r.trim_code(n, table)
                    codes[n] = (code, f"code {code} from the trim log of {src} at 27 C 3.3 V in "
                                      f"`signoff run signoff/jortia.toml` ({args.run.relative_to(ROOT)}), "
                                      "whose input files equal this tree's")
    except (lastrun.RunError, FileNotFoundError, ValueError) as exc:
        print(f"curves: {exc}", file=sys.stderr)
        return 1

    jobs = {}
    with ThreadPoolExecutor(JOBS) as pool:
        if "gain" in which:
            jobs["gain tt"] = pool.submit(sim_gain, "tt", table["tt"], CODES)
            for name in table:
                if name != "tt":
                    jobs[f"gain {name}"] = pool.submit(sim_gain, name, table[name], (8,))
        if "pulse" in which:
            for name in PULSE_CORNERS:
                jobs[f"pulse {name}"] = pool.submit(sim_pulse, name, table[name], codes[name][0])
        if "noise" in which:
            for name in NOISE_CORNERS:
                jobs[f"noise {name}"] = pool.submit(sim_noise, name, table[name])
                if model is None:
                    jobs[f"model noise {name}"] = pool.submit(
                        sim_model_noise, name, table[name],
                        args.run / "spec" / "model" / name / "model_params.txt")
        res = {}
        for key, job in jobs.items():
            try:
                res[key] = job.result()
            except Exception as exc:  # a failed simulation fails the script
                print(f"curves: {key}: {exc}", file=sys.stderr)
                return 1
            print(f"{key}: done", flush=True)

    if "gain" in which:
        tt = res["gain tt"]
        corner_data = {n: (tt[8] if n == "tt" else res[f"gain {n}"][8]) for n in table}
        plot_gain(label, tt, corner_data, DOC / "ds_gain.png")
        rows = [("tt", c, f"{f:.6g}", f"{z / 1e3:.5g}") for c, d in tt.items() for f, z in d[:, :2]]
        rows += [(n, 8, f"{f:.6g}", f"{z / 1e3:.5g}") for n, d in corner_data.items() if n != "tt"
                 for f, z in d[:, :2]]
        write_csv(DOC / "ds_gain.csv", csv_label, "|Z_T| of the whole TIA, drawn core extracted, 0.5 pF source, "
                  f"1 pF load; codes 0, 8, 15 at tt and code 8 at every corner of signoff/corners.toml; {core}",
                  ["corner", "code", "freq_hz", "zt_kohm"], rows)
        for c, d in tt.items():
            print(f"gain tt code {c}: |Z_T(10 MHz)| = {np.interp(10e6, d[:, 0], d[:, 1]) / 1e3:.4f} kOhm")
        for n, d in corner_data.items():
            print(f"gain {n} code 8: |Z_T(10 MHz)| = {np.interp(10e6, d[:, 0], d[:, 1]) / 1e3:.4f} kOhm")

    if "pulse" in which:
        grid = np.arange(-5e-9, 40.001e-9, 0.25e-9)
        data, rows = {}, []
        for name in PULSE_CORNERS:
            data[name] = {}
            for a, d in res[f"pulse {name}"].items():
                t, v = d[:, 0] - 50e-9, d[:, 1]
                base = float(np.interp(-1e-9, t, v))
                vg = np.interp(grid, t, v)
                data[name][a] = (grid, vg, base)
                rows += [(name, codes[name][0], a, f"{x * 1e9:.2f}", f"{y:.6g}") for x, y in zip(grid, vg)]
                print(f"pulse {name} code {codes[name][0]} {a} uA: peak {1e3 * (v.max() - base):.2f} mV "
                      f"above {base:.4f} V ({(v.max() - base) / (a * 1e-6) / 1e3:.4f} kOhm)")
        plot_pulse(label, data, codes, DOC / "ds_pulse.png")
        write_csv(DOC / "ds_pulse.csv", csv_label, "v(OUT) for 5 ns pulses (1 ns edges), each from the operating "
                  f"point, time from the pulse's start; {core}; "
                  + "; ".join(f"{n}: {codes[n][1]}" for n in PULSE_CORNERS),
                  ["corner", "code", "amp_ua", "t_ns", "v_out_v"], rows)

    if "noise" in which:
        tr = {n: res[f"noise {n}"] for n in NOISE_CORNERS}
        source = str(args.model_noise)
        if model is None:
            model = {}
            for n in NOISE_CORNERS:
                model.update(res[f"model noise {n}"])
            source = (f"the compiled model with the parameters of `signoff run signoff/jortia.toml`'s "
                      f"model bench ({args.run.relative_to(ROOT)}/spec/model/CORNER/model_params.txt)")
        plot_noise(label, tr, DOC / "ds_noise.png", model)
        rows = [("transistors", n, f"{f:.6g}", f"{v * 1e12:.5g}") for n, d in tr.items() for f, v in d[:, :2]]
        if model is not None:
            rows += [("model", n, f"{f:.6g}", f"{v:.5g}") for n, (fs, vs) in model.items() for f, v in zip(fs, vs)]
        write_csv(DOC / "ds_noise.csv", csv_label, "input-referred noise density from .noise (source: the PD "
                  f"current source), code 8; {core}; "
                  + f"the model's curve from {source}",
                  ["source", "corner", "freq_hz", "in_pa_rthz"], rows)
        for n, d in tr.items():
            print(f"noise {n}: {np.interp(np.log10(50e6), np.log10(d[:, 0]), d[:, 1]) * 1e12:.4f} pA/rtHz at 50 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
