#!/usr/bin/env python3
"""Writes the results table of README.md (between its 'results:begin' and 'results:end' markers)
from the last signoff runs' values.csv: build/signoff/jortia (the drawn core extracted, `signoff run
signoff/jortia.toml`) and build/signoff/jortia-schematic (the same configuration with the core as
schematic, `make schematic`). For each row of the configuration: the extracted figure at tt (27 C,
3.3 V where a row sweeps supply and temperature), the worst figure of each run (the point with the
least margin to its limit) side by side, naming the runs and the commit they were made on. A row that the run does not take at tt (noise at slow_hot, linearity at
slow_cold, the mismatch rows) gets its tt figure from `signoff sim signoff/jortia.toml BENCH
--corner tt --samples 0` (no mismatch), marked so. Run: python3 doc/results.py COMMIT
[SCHEMATIC_COMMIT] (make results; the commits the two runs were made on; SCHEMATIC_COMMIT "none" when
no schematic run was made on these circuits: that column is then left empty)."""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "jortia" / "spec" / "values.csv"
SCHEMATIC = ROOT / "build" / "signoff" / "jortia-schematic" / "spec" / "values.csv"


def rows():
    """(name, about, min, max, unit, stretch) of every [[spec]] row, locked and the project's own."""
    out = []
    for f in ("signoff/jortia.limits.toml", "signoff/jortia.toml"):
        for r in tomllib.loads((ROOT / f).read_text()).get("spec", []):
            out.append((r["name"], r.get("about", ""), r.get("min"), r.get("max"), r.get("unit", ""),
                        r.get("stretch", False)))
    return out


def margin(v, lo, hi):
    """Share of the limit to spare (in the row's unit where the limit is zero)."""
    m = []
    if lo is not None:
        m.append((v - lo) / (abs(lo) or 1.0))
    if hi is not None:
        m.append((hi - v) / (abs(hi) or 1.0))
    return min(m)


def limit(lo, hi):
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def sim_tt(bench, figure):
    """The figure that `signoff sim ... BENCH --corner tt --samples 0` prints at 27 C, 3.3 V: from
    its summary line, or (where that line is cut short) from the bench's own log at tt."""
    folder = ROOT / "build" / "signoff" / f"results-tt-{bench}"
    out = subprocess.run(["signoff", "sim", "signoff/jortia.toml", bench, "--corner", "tt", "--samples", "0",
                          "--out", str(folder)], cwd=ROOT, capture_output=True, text=True).stdout
    for line in out.splitlines():
        if line.startswith(f"{bench} tt") and ("temp=" not in line or "temp=27 vdd=3.3" in line):
            m = re.search(rf"\b{figure}=([-0-9.eE+]+)", line)
            if m:
                return float(m[1])
    for log in sorted(folder.glob(f"spec/{bench}/tt*/*.log")):
        if log.name in ("run.log", "command.log") and log.parent.name in ("tt", "tt_temp_27_vdd_3.3"):
            m = re.search(rf"^{figure} = ([-0-9.eE+]+)$", log.read_text(errors="replace"), re.M)
            if m:
                return float(m[1])
    raise RuntimeError(f"signoff sim {bench} at tt printed no {figure}")


def figures():
    """Row name -> bench.figure of every row."""
    out = {}
    for f in ("signoff/jortia.limits.toml", "signoff/jortia.toml"):
        for r in tomllib.loads((ROOT / f).read_text()).get("spec", []):
            out[r["name"]] = r["figure"]
    return out


def read(path):
    values = {}
    if path is None:
        return values
    for r in csv.DictReader(path.open()):
        if r["value"]:
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    return values


def worst(got, lo, hi):
    return min(got, key=lambda wv: margin(wv[1], lo, hi)) if got else (None, None)


def table(commit, sch_commit):
    values, schem = read(VALUES), read(None if sch_commit == "none" else SCHEMATIC)
    figs = figures()
    if sch_commit == "none":
        head = [f"Figures of `signoff run signoff/jortia.toml` (the drawn core extracted, capacitance only) at",
                f"commit {commit}; `make schematic` was not run on these circuits, so the schematic column is empty;"]
    else:
        head = [f"Figures of `signoff run signoff/jortia.toml` (the drawn core extracted, capacitance only) and",
                f"of `make schematic` (every bench at its rows' corners and samples, the core as schematic),",
                (f"both at commit {commit};" if sch_commit == commit else
                 f"at commits {commit} and {sch_commit} (the same circuits and benches);")]
    lines = head + [
             "tt figures marked * are from `signoff sim ... --corner tt --samples 0` (extracted) at the commit "
             "this table was written at.",
             "",
             "| row | limit | unit | tt | worst, schematic | worst, extracted | extracted worst at | status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, about, lo, hi, unit, stretch in rows():
        got = values.get(name, [])
        s_where, s_worst = worst(schem.get(name, []), lo, hi)
        s_txt = "-" if s_worst is None else f"{s_worst:.4g}"
        if not got:
            lines.append(f"| {name} | {limit(lo, hi)} | {unit} | - | {s_txt} | - | - | not measured |")
            continue
        tt = [v for w, v in got if w in ("tt", "tt temp=27 vdd=3.3")]
        if tt:
            tt_s = f"{tt[0]:.4g}"
        else:
            bench, fig = figs[name].split(".")
            tt_s = f"{sim_tt(bench, fig):.4g} *"
        where, w = worst(got, lo, hi)
        ok = margin(w, lo, hi) >= 0
        status = ("met" if ok else "missed") + (" (stretch)" if stretch else "")
        lines.append(f"| {name} | {limit(lo, hi)} | {unit} | {tt_s} | {s_txt} | {w:.4g} | {where} | {status} |")
    return "\n".join(lines)


def main():
    commit = sys.argv[1] if len(sys.argv) > 1 else "unknown"
    sch_commit = sys.argv[2] if len(sys.argv) > 2 else commit
    readme = ROOT / "README.md"
    text = readme.read_text()
    a, b = "<!-- results:begin -->", "<!-- results:end -->"
    head, rest = text.split(a)
    _, tail = rest.split(b)
    readme.write_text(f"{head}{a}\n<!-- generated by doc/results.py; do not edit by hand -->\n{table(commit, sch_commit)}\n{b}{tail}")


if __name__ == "__main__":
    main()
