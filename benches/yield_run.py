#!/usr/bin/env python3
"""jortia yield record (`make yield`, not in CI): the production trim on model instances.

1. Runs the model bench (benches/model_run.py) through `signoff sim` at the trim point (27 C, 3.3 V)
   and at the four supply/temperature extremes (-40 and 125 C, 3.0 and 3.6 V), each with the process
   of tt, of slow_hot (ss, resistors and MIM wcs) and of fast_cold (ff, bcs): six runs, each in its
   own folder build/yield/model-PROCESS-POINTS, two at once; reads their model_params.txt.
2. Derives the spreads: process sigma of R2, A_f and the loop error from the corners (the ss and ff
   corners taken as 3 sigma, log-linear between), the supply/temperature ratios of every parameter
   from the extremes, and the mismatch sigma of R_mid from the 16 tt mismatch samples of the trim
   bench's logs (build/signoff/jortia/spec/trim, the last whole signoff run).
3. Draws N_INSTANCES instances (numpy default_rng(SEED)); each is a parameter set of the compiled
   model (build/model/jortia.osdi) in the bench fixture, set with `altermod` in one libngspice
   session. Each is trimmed at 27 C and 3.3 V by trim.production.production_trim, measure = |Z_T| at
   10 MHz; the code is held and |Z_T| at 10 MHz is measured at each extreme. An instance passes when
   every extreme lies within 5 % of 5.0 kOhm (4.75 to 5.25 kOhm); a rejected part fails.
4. Writes doc/yield.md, doc/yield.csv (one row an instance) and doc/yield.png (code histogram).

Run: build/venv/bin/python benches/yield_run.py [COMMIT]   (default: git rev-parse --short HEAD)
Exits non-zero, with the reason, when a simulation fails, a parameter or log line is missing, or the
model does not load or does not reproduce the bench's own |Z_T|.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from trim import constants  # noqa: E402
from trim.procedure import span  # noqa: E402
from trim.production import production_trim  # noqa: E402

SEED = 20250611                      # the draw's fixed seed
N_INSTANCES = 1000
CORNER_SIGMA = 3.0                   # a process corner is taken as 3 sigma of every parameter
TOL = 0.05                           # the specification: 5.0 kOhm within 5 %
TARGET = constants.TARGET_KOHM
TRIM_POINT = (27.0, 3.3)             # (C, V) where the trim is done
EXTREMES = [(-40.0, 3.0), (-40.0, 3.6), (125.0, 3.0), (125.0, 3.6)]   # specified extremes
# Process: the signoff corner whose process, resistor and MIM corners are used (its supply and
# temperature replaced by --at). slow_hot and slow_cold share one process, as do fast_cold and fast_hot.
PROCESS = {"ss": "slow_hot", "tt": "tt", "ff": "fast_cold"}
MAX_PARALLEL = 2                     # signoff sims at once (one ngspice each, -j 1)
OUT = ROOT / "build" / "yield"
OSDI = ROOT / "build" / "model" / "jortia.osdi"
TRIM_RUN = ROOT / "build" / "signoff" / "jortia"
DOC = ROOT / "doc"
SIGNOFF_CONFIG = "signoff/jortia.toml"
WATCHED = ["model", "benches", "circuits", "trim", "layout", "signoff"]
# Parameter groups, each drawn with its own process variable: R2; the follower (A_f = gm6/g_of and its
# capacitances); everything else, which makes the loop error and 1 + C1/C2.
GROUP_OF = {"r2": "R2", "gm6": "A_f", "g_of": "A_f", "cgs6": "A_f", "c_t6": "A_f", "c_of": "A_f"}
GROUPS = ("R2", "A_f", "loop")
BENCH_FIGURES = ("zt10_kohm", "tr_zt10_kohm", "zt_mid_kohm", "af", "k", "alpha")


class YieldError(RuntimeError):
    """A run, a file, a parameter or a simulation failed."""


# ---------------------------------------------------------------------------------------------
# Pure parts (tests/test_yield.py)

def point_name(temp: float, vdd: float) -> str:
    return f"{temp:g} C {vdd:.1f} V"


def group(name: str) -> str:
    return GROUP_OF.get(name, "loop")


def interp(p_tt: float, p_corner: float, t: float) -> float:
    """The parameter at t corner-lengths (t = |z| / CORNER_SIGMA) from tt towards the corner:
    log-linear where both have one sign (so t = 1 is the corner and ratios stay ratios), else linear."""
    if p_tt * p_corner > 0:
        return p_tt * (p_corner / p_tt) ** t
    return p_tt + t * (p_corner - p_tt)


def instance_params(sets: dict, point: tuple, z: dict, mm_factor: float) -> dict:
    """One instance's model parameters at a point: each parameter from tt towards ss (z < 0) or ff
    (z > 0) by its group's z; R2 times the mismatch factor. sets[(process, point)] = {name: value}."""
    tt = sets[("tt", point)]
    out = {}
    for name, v in tt.items():
        zg = z[group(name)]
        corner = sets[("ss" if zg < 0 else "ff", point)][name]
        out[name] = interp(v, corner, abs(zg) / CORNER_SIGMA)
    out["r2"] *= mm_factor
    return out


def units_mid(p: dict) -> float:
    """1 + C1/C2 at code 8, as the model bench's zt_mid: (32 + k + 8 (1 - alpha)) / 8 with
    k = k1 + c_vs2 / Cu, Cu = C2 / 8 (VS2's own capacitance acts as part of C1)."""
    k = p["k1"] + p["c_vs2"] / (p["c2"] / 8)
    return (32 + k + 8 * (1 - p["alpha"])) / 8


def zt_ideal_kohm(p: dict) -> float:
    """A_f R2 (1 + C1/C2) at code 8, kOhm."""
    return p["gm6"] / p["g_of"] * p["r2"] * units_mid(p) / 1e3


def draw(n: int, seed: int) -> np.ndarray:
    """(n, 4) standard normals: z of R2, A_f, loop and the mismatch of R_mid, in that order."""
    return np.random.default_rng(seed).standard_normal((n, len(GROUPS) + 1))


def judge(extremes_kohm: dict, target: float = TARGET, tol: float = TOL):
    """(passed, worst point, worst kOhm, reason) of a trimmed instance's |Z_T| at the extremes."""
    if not extremes_kohm:
        raise YieldError("no extreme measured")
    worst = max(extremes_kohm, key=lambda k: abs(extremes_kohm[k] / target - 1))
    lo, hi = target * (1 - tol), target * (1 + tol)
    out = [k for k, v in extremes_kohm.items() if not lo <= v <= hi]
    reason = "; ".join(f"{point_name(*k)}: {extremes_kohm[k]:.4f} kOhm "
                       f"({100 * (extremes_kohm[k] / target - 1):+.2f} %)" for k in out)
    return not out, worst, extremes_kohm[worst], (f"outside {lo:g} to {hi:g} kOhm at " + reason if out else "")


HEADER = re.compile(r"^# jortia model parameters, generated by benches/model_run\.py from the block "
                    r"simulations at (?P<corner>\S+) \((?P<temp>-?[\d.]+) C, (?P<vdd>[\d.]+) V\)$")
LINE = re.compile(r"^(\w+) = (\S+)$")


def parse_params(text: str, where: str):
    """(corner, temp, vdd, {name: value}) of a model_params.txt; YieldError on anything unparsed."""
    lines = text.splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise YieldError(f"{where}: first line is not the model bench's header: {lines[:1]}")
    m = HEADER.match(lines[0])
    out = {}
    for ln in lines[1:]:
        if not ln.strip():
            continue
        g = LINE.match(ln)
        if not g:
            raise YieldError(f"{where}: unparsed line {ln!r}")
        try:
            v = float(g[2])
        except ValueError:
            raise YieldError(f"{where}: {g[1]} = {g[2]!r} is not a number")
        if not math.isfinite(v):
            raise YieldError(f"{where}: {g[1]} = {v}")
        if g[1] in out:
            raise YieldError(f"{where}: {g[1]} twice")
        out[g[1]] = v
    if not out:
        raise YieldError(f"{where}: no parameter")
    return m["corner"], float(m["temp"]), float(m["vdd"]), out


def bench_figures(text: str, where: str) -> dict:
    """The model bench's printed figures that the record uses, each exactly once."""
    out = {}
    for name in BENCH_FIGURES:
        got = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(got) != 1:
            raise YieldError(f"{where}: {len(got)} lines '{name} = ...' (one expected)")
        out[name] = float(got[0])
    return out


def mismatch_sigma(r_mid_by_sample: dict):
    """(mean, sigma, relative sigma) of R_mid over the mismatch samples (sigma with n - 1)."""
    v = np.array(list(r_mid_by_sample.values()), float)
    if len(v) < 2:
        raise YieldError(f"{len(v)} mismatch samples: a sigma needs two or more")
    mean, sd = float(v.mean()), float(v.std(ddof=1))
    return mean, sd, sd / mean


def clopper_pearson(k: int, n: int, conf: float = 0.95):
    """Two-sided exact interval of a proportion k/n."""
    from scipy.stats import beta
    a = (1 - conf) / 2
    lo = 0.0 if k == 0 else float(beta.ppf(a, k, n - k + 1))
    hi = 1.0 if k == n else float(beta.ppf(1 - a, k + 1, n - k))
    return lo, hi


def histogram(codes: list) -> dict:
    return {c: codes.count(c) for c in range(16)}


# ---------------------------------------------------------------------------------------------
# The runs of the model bench

@dataclass
class Job:
    process: str
    points: list
    folder: Path
    proc: subprocess.Popen | None = None
    log: Path | None = None
    rc: int | None = None
    t0: float = 0.0
    seconds: float = 0.0


def signoff_cmd(job: Job) -> list[str]:
    temps = ",".join(sorted({f"{t:g}" for t, _ in job.points}, key=float))
    vdds = ",".join(sorted({f"{v:g}" for _, v in job.points}, key=float))
    return ["signoff", "sim", SIGNOFF_CONFIG, "model", "--corner", PROCESS[job.process], "--samples", "0",
            "--at", f"temp={temps}", "--at", f"vdd={vdds}", "-j", "1", "--out", str(job.folder.relative_to(ROOT))]


def run_jobs(jobs: list) -> None:
    env = dict(os.environ, PATH=f"{ROOT / 'build' / 'venv' / 'bin'}:{os.environ.get('PATH', '')}")
    if shutil.which("signoff", path=env["PATH"]) is None:
        raise YieldError("signoff is not on PATH")
    queue, running = list(jobs), []
    while queue or running:
        while queue and len(running) < MAX_PARALLEL:
            job = queue.pop(0)
            if job.folder.exists():
                shutil.rmtree(job.folder)   # no cache: every record runs the bench again
            job.log = job.folder.with_suffix(".log")
            job.t0 = time.monotonic()
            print(f"yield: {' '.join(signoff_cmd(job))}", flush=True)
            job.proc = subprocess.Popen(signoff_cmd(job), cwd=ROOT, env=env, stdout=job.log.open("w"),
                                        stderr=subprocess.STDOUT)
            running.append(job)
        time.sleep(2)
        for job in list(running):
            if job.proc.poll() is not None:
                job.rc, job.seconds = job.proc.returncode, time.monotonic() - job.t0
                running.remove(job)
                print(f"yield: {job.folder.name} done in {job.seconds:.0f} s (exit {job.rc})", flush=True)


def read_job(job: Job, started: float) -> dict:
    """{(process, point): (params, figures, folder)} of one finished signoff sim; any non-zero exit
    of signoff fails (a bench that failed, or a row of the model bench missed at that point)."""
    if job.rc != 0:
        raise YieldError(f"{' '.join(signoff_cmd(job))}: exit {job.rc}; see {job.log}")
    out = {}
    runs = sorted((job.folder / "spec" / "model").glob("*/model_params.txt"))
    for path in runs:
        if path.stat().st_mtime < started:
            raise YieldError(f"{path}: older than this record's start")
        corner, temp, vdd, params = parse_params(path.read_text(), str(path))
        if corner != PROCESS[job.process]:
            raise YieldError(f"{path}: corner {corner}, expected {PROCESS[job.process]}")
        log = path.parent / "command.log"
        if not log.exists():
            raise YieldError(f"{log}: missing")
        ltext = log.read_text(errors="replace")
        if "model bench failed" in ltext:
            raise YieldError(f"{log}: the model bench failed")
        out[(job.process, (temp, vdd))] = (params, bench_figures(ltext, str(log)), path.parent)
    want = {(job.process, p) for p in job.points}
    if set(out) != want:
        raise YieldError(f"{job.folder}: points {sorted(k[1] for k in out)}, expected {sorted(job.points)}; "
                         f"see {job.log}")
    return out


# ---------------------------------------------------------------------------------------------
# The model in one libngspice session

DECK = """* jortia yield: the Verilog-A model (build/model/jortia.osdi) in the bench fixture
.param vdd=3.3
{card}
.subckt jortia IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
NDUT IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS jortia_model
.ends jortia
.include {fixture}
.end
"""


class Model:
    """The compiled model in the fixture; its parameters set by altermod, one a command (an unknown
    name is an ngspice error; `reset` would restore the card, so it is never used)."""

    def __init__(self, params: dict, folder: Path, log):
        from ngshared import Ngspice
        self.ng = Ngspice(log=log)
        self.names = list(params)
        card = ".model jortia_model jortia\n" + "".join(f"+ {k}={v!r}\n" for k, v in params.items())
        deck = folder / "yield_model.sp"
        deck.write_text(DECK.format(card=card.rstrip("\n"), fixture=ROOT / "benches" / "fixture.inc"))
        for line in ("set num_threads=1", f"osdi {OSDI}", f"source {deck}"):
            self.ng.cmd(line)
        self.errors: list[str] = []

    def set(self, params: dict, temp: float, vdd: float) -> None:
        if list(params) != self.names:
            raise YieldError("a parameter set with other names than the model card's")
        # One parameter a line: with this OSDI model, altermod sets the first pair of a line and
        # silently drops the rest (seen in ngspice 45); check() reads every value back.
        for k, v in params.items():
            self.ng.cmd(f"altermod jortia_model {k} = {v!r}")
        self.check(params)
        self.ng.cmd(f"alter @vdd[dc] = {vdd!r}")
        self.ng.cmd(f"option temp = {temp!r}")
        self.vdd = vdd

    def check(self, params: dict) -> None:
        """Reads every parameter back from the simulator (after every set)."""
        for k, v in params.items():
            self.ng.cmd(f"let pchk = @jortia_model[{k}]")
            got = self.ng.real("pchk")[0]
            if not math.isclose(got, v, rel_tol=1e-12, abs_tol=1e-300):
                raise YieldError(f"altermod: {k} reads back {got!r}, set {v!r}")

    def rt10(self, code: int) -> float:
        """|Z_T| at 10 MHz in kOhm with TRIM3..0 = code."""
        for bit in range(4):
            self.ng.cmd(f"alter @vt{bit}[dc] = {((code >> bit) & 1) * self.vdd!r}")
        self.ng.cmd("op")
        self.ng.cmd("ac lin 1 10meg 10meg")
        self.ng.cmd("let rt10 = mag(v(out))/1e3")
        v = self.ng.real("rt10")[0]
        self.ng.cmd("destroy all")   # the op and ac plots: kept, they slow every later command
        if not (math.isfinite(v) and v > 0):
            raise YieldError(f"|Z_T| at code {code} is {v}")
        return v


# ---------------------------------------------------------------------------------------------
# The record

@dataclass
class Instance:
    n: int
    z: dict
    mm: float
    loop_err: float = 0.0
    code: int | None = None
    r_mid: float | None = None
    trim_kohm: float | None = None
    steps: list = field(default_factory=list)
    extremes: dict = field(default_factory=dict)
    passed: bool = False
    worst: tuple | None = None
    worst_kohm: float | None = None
    reason: str = ""


def commit_of(arg: str | None):
    def git(*a):
        r = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        if r.returncode:
            raise YieldError(f"git {' '.join(a)}: {r.stderr.strip()}")
        return r.stdout
    commit = git("rev-parse", "--short", "--verify", f"{arg or 'HEAD'}^{{commit}}").strip()
    changed = git("diff", "--name-only", commit, "--", *WATCHED).split()
    changed += git("ls-files", "--others", "--exclude-standard", "--", *WATCHED).split()
    return commit, sorted(set(changed))


def trim_logs():
    """R_mid of each tt mismatch sample, and each sample's held |Z_T| / trimmed |Z_T| at the extremes,
    from the trim bench's logs (doc/trim_codes.py's parser); and the provenance of that run."""
    import trim_codes
    try:
        groups = trim_codes.collect(TRIM_RUN)
    except trim_codes.LogError as exc:
        raise YieldError(f"trim logs: {exc}")
    r_mid, drift = {}, {}
    for (corner, sample), runs in groups.items():
        if corner != "tt" or sample is None:
            continue
        mids = {f["r_mid_kohm"] for _, _, f in runs}
        if len(mids) != 1:
            raise YieldError(f"trim logs: tt sample {sample} gives R_mid {sorted(mids)} at its points")
        r_mid[sample] = mids.pop()
        for t, v, f in runs:
            drift.setdefault((t, v), []).append(f["rt_kohm"] / f["trim_kohm"])
    if len(r_mid) < 2:
        raise YieldError(f"trim logs: {len(r_mid)} tt mismatch samples")
    nominal = {(c, t, v): f for (c, s), runs in groups.items() if s is None for t, v, f in runs}
    return r_mid, drift, nominal


def trim_run_provenance(commit: str) -> str:
    """Which files the whole run that wrote the trim logs was made on. Fails while that run is
    incomplete (no report.json, or trim logs newer than it): its logs may be from two runs."""
    import lastrun
    report = TRIM_RUN / "report.json"
    if not report.exists():
        raise YieldError(f"{report} is missing: the whole signoff run is under way or was not made")
    logs = list((TRIM_RUN / "spec" / "trim").glob("*/command.log"))
    newer = [p for p in logs if p.stat().st_mtime > report.stat().st_mtime]
    if newer:
        raise YieldError(f"{len(newer)} trim logs are newer than {report}: a whole signoff run is under way")
    try:
        lastrun.Run(TRIM_RUN).check_inputs(commit)
        return f"that run's input files equal those of commit {commit}"
    except lastrun.RunError as exc:
        return f"that run's input files are not those of commit {commit}: {str(exc).split(': ', 1)[-1]}"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("commit", nargs="?", help="the commit to name in the record (default HEAD)")
    args = ap.parse_args()
    t_start = time.time()
    commit, changed = commit_of(args.commit)
    state = (f"{commit}, uncommitted ({len(changed)} file{'s' * (len(changed) != 1)} of {', '.join(WATCHED)} "
             f"differ{'s' * (len(changed) == 1)})" if changed else commit)
    if not OSDI.exists():
        raise YieldError(f"{OSDI}: not built (make model)")
    if OSDI.stat().st_mtime < (ROOT / "model" / "jortia.va").stat().st_mtime:
        raise YieldError(f"{OSDI} is older than model/jortia.va (make model)")

    # Mismatch and the trim logs first: a missing log fails before the simulations.
    r_mid_s, drift_s, nominal = trim_logs()
    mm_mean, mm_sd, mm_rel = mismatch_sigma(r_mid_s)
    provenance = trim_run_provenance(commit)

    # 1. The model bench at the trim point and the extremes, for each process.
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = []
    for proc in PROCESS:
        jobs.append(Job(proc, [TRIM_POINT], OUT / f"model-{proc}-trim"))
        jobs.append(Job(proc, list(EXTREMES), OUT / f"model-{proc}-extremes"))
    t_runs = time.time()
    run_jobs(jobs)
    found = {}
    for job in jobs:
        found.update(read_job(job, t_runs - 1))
    sets = {k: v[0] for k, v in found.items()}
    figs = {k: v[1] for k, v in found.items()}
    names = list(sets[("tt", TRIM_POINT)])
    for k, p in sets.items():
        if list(p) != names:
            raise YieldError(f"{found[k][2]}: parameters {sorted(set(p) ^ set(names))} differ from tt's")
    bench_seconds = sum(j.seconds for j in jobs)

    # 2. The model in one session: each block-simulated set must give the bench's own |Z_T| at code 8.
    nglog = (OUT / "yield_ngspice.log").open("w")
    model = Model(sets[("tt", TRIM_POINT)], OUT, nglog)
    repro = {}
    for (proc, pt), p in sorted(sets.items()):
        model.set(p, *pt)
        z = model.rt10(8)
        want = figs[(proc, pt)]["zt10_kohm"]
        if abs(z - want) > 1e-4 * want:
            raise YieldError(f"the model with {proc} {point_name(*pt)}'s parameters gives {z:.6g} kOhm at "
                             f"code 8; the model bench printed {want:.5g} kOhm ({found[(proc, pt)][2]})")
        ideal = zt_ideal_kohm(p)
        if abs(ideal - figs[(proc, pt)]["zt_mid_kohm"]) > 1e-4 * ideal:
            raise YieldError(f"A_f R2 (1 + C1/C2) of {proc} {point_name(*pt)}: {ideal:.6g} kOhm, the bench "
                             f"printed zt_mid_kohm = {figs[(proc, pt)]['zt_mid_kohm']:.5g}")
        repro[(proc, pt)] = dict(z=z, tr=figs[(proc, pt)]["tr_zt10_kohm"], ideal=ideal, loop=z / ideal,
                                 af=p["gm6"] / p["g_of"], r2=p["r2"], units=units_mid(p))

    # The model's code span at tt against the trim constants' (what production_trim assumes).
    model.set(sets[("tt", TRIM_POINT)], *TRIM_POINT)
    span_model = {c: model.rt10(c) for c in (0, 8, 15)}

    # 3. The instances.
    zs = draw(N_INSTANCES, SEED)
    insts = []
    t_draw = time.time()
    for n in range(N_INSTANCES):
        z = {g: float(v) for g, v in zip(GROUPS, zs[n, :3])}
        inst = Instance(n + 1, z, float(1 + mm_rel * zs[n, 3]))
        p0 = instance_params(sets, TRIM_POINT, z, inst.mm)
        model.set(p0, *TRIM_POINT)
        sim_errors = []

        def measure(code, sim_errors=sim_errors):
            try:
                return model.rt10(code)
            except Exception as exc:   # a simulation failure is never a rejected part
                sim_errors.append(exc)
                raise
        code, report = production_trim(measure, part=f"model instance {n + 1}")
        if sim_errors:
            raise YieldError(f"instance {n + 1}: the simulation failed in the trim: {sim_errors[0]}")
        inst.code, inst.steps, inst.r_mid, inst.trim_kohm = code, report.steps, report.r_mid_kohm, report.rt_kohm
        inst.loop_err = (inst.r_mid / zt_ideal_kohm(p0)) if inst.r_mid else float("nan")
        if code is None:
            inst.reason = f"rejected ({report.error_kind}): {report.message}"
        else:
            for pt in EXTREMES:
                model.set(instance_params(sets, pt, z, inst.mm), *pt)
                inst.extremes[pt] = model.rt10(code)
            inst.passed, inst.worst, inst.worst_kohm, inst.reason = judge(inst.extremes)
        insts.append(inst)
    draw_seconds = time.time() - t_draw
    nglog.close()

    # 4. The record.
    write_record(commit, state, changed, insts, sets, figs, repro, span_model, r_mid_s, drift_s, nominal,
                 (mm_mean, mm_sd, mm_rel), provenance, bench_seconds, draw_seconds,
                 time.time() - t_start)
    n_pass = sum(i.passed for i in insts)
    print(f"yield = {100 * n_pass / len(insts):.4g} % ({n_pass} of {len(insts)})")
    return 0


# ---------------------------------------------------------------------------------------------
# Writing

def pct(x):
    return f"{100 * x:+.2f} %"


def write_record(commit, state, changed, insts, sets, figs, repro, span_model, r_mid_s, drift_s, nominal, mm,
                 provenance, bench_seconds, draw_seconds, total_seconds):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = len(insts)
    n_pass = sum(i.passed for i in insts)
    codes = [i.code for i in insts if i.code is not None]
    hist = histogram(codes)
    hist_fail = histogram([i.code for i in insts if i.code is not None and not i.passed])
    rejected = [i for i in insts if i.code is None]
    fails = [i for i in insts if not i.passed]
    run_name = f"`make yield` (benches/yield_run.py) at commit {state}, seed {SEED}"
    cmd = "build/venv/bin/python benches/yield_run.py" + (f" {commit}" if commit else "")
    mm_mean, mm_sd, mm_rel = mm
    tp = TRIM_POINT

    L = ["<!-- generated by benches/yield_run.py (make yield); do not edit -->", "# Yield of the production trim on the model", ""]
    L += [f"Made by `{cmd}` at commit {state}"
          + (f": {', '.join(changed[:12])}{' ...' if len(changed) > 12 else ''}." if changed else "."),
          f"Seed {SEED} (numpy default_rng), {n} instances of the Verilog-A model (model/jortia.va compiled to "
          "build/model/jortia.osdi), each trimmed by trim/production.py's production_trim at 27 C and 3.3 V "
          f"(target {TARGET:g} kOhm, k {constants.K}, alpha {constants.ALPHA}, tolerance 2.5 %), then held at "
          "its code and measured at the four supply and temperature extremes. An instance passes when |Z_T| "
          f"at 10 MHz lies within {100 * TOL:g} % of {TARGET:g} kOhm ({TARGET * (1 - TOL):g} to "
          f"{TARGET * (1 + TOL):g} kOhm) at every extreme; a rejected part (no code) fails.", "",
          "## Yield", "",
          f"**{n_pass} of {n} pass: {100 * n_pass / n:.1f} %.** Rejected by the trim: {len(rejected)}; "
          f"trimmed but outside at an extreme: {len(fails) - len(rejected)}.", ""]
    lo_ci, hi_ci = clopper_pearson(n_pass, n)
    dev = np.array([abs(i.worst_kohm / TARGET - 1) for i in insts if i.code is not None])
    L.append(f"Yield 95 % interval (Clopper-Pearson, for the model and the spreads as drawn): "
             f"{100 * lo_ci:.1f} to {100 * hi_ci:.1f} %."
             + (f" The worst extreme's deviation from {TARGET:g} kOhm over the trimmed instances: median "
                f"{100 * np.median(dev):.2f} %, 99th percentile {100 * np.percentile(dev, 99):.2f} %, largest "
                f"{100 * dev.max():.2f} % (limit {100 * TOL:g} %)." if len(dev) else ""))
    L.append("")
    worst_all = max((i for i in insts if i.code is not None), key=lambda i: abs(i.worst_kohm / TARGET - 1), default=None)
    if worst_all:
        L.append(f"Worst trimmed instance: {worst_all.n}, code {worst_all.code}, {worst_all.worst_kohm:.4f} kOhm "
                 f"({pct(worst_all.worst_kohm / TARGET - 1)}) at {point_name(*worst_all.worst)}.")
    by_pt = {pt: np.array([i.extremes[pt] for i in insts if i.code is not None]) for pt in EXTREMES}
    L += ["", "| extreme | min, kOhm | mean, kOhm | max, kOhm | worst instance's deviation |", "|---|---|---|---|---|"]
    for pt in EXTREMES:
        v = by_pt[pt]
        if len(v):
            L.append(f"| {point_name(*pt)} | {v.min():.4f} | {v.mean():.4f} | {v.max():.4f} | "
                     f"{pct(max(v.max() / TARGET - 1, v.min() / TARGET - 1, key=abs))} |")
    tk = np.array([i.trim_kohm for i in insts if i.code is not None])
    if len(tk):
        L.append(f"| {point_name(*tp)} (trim, the code's own measurement) | {tk.min():.4f} | {tk.mean():.4f} | "
                 f"{tk.max():.4f} | {pct(max(tk.max() / TARGET - 1, tk.min() / TARGET - 1, key=abs))} |")
    L += ["", "## Code histogram", "", "![code histogram](yield.png)", "",
          "| code | " + " | ".join(str(c) for c in range(16)) + " | rejected |",
          "|---" * 17 + "|---|",
          "| instances | " + " | ".join(str(hist[c]) for c in range(16)) + f" | {len(rejected)} |",
          "| of them failing | " + " | ".join(str(hist_fail[c]) for c in range(16)) + f" | {len(rejected)} |", ""]

    L += ["## Failures", ""]
    if fails:
        L += ["| instance | code | worst extreme | kOhm | reason |", "|---|---|---|---|---|"]
        for i in fails:
            L.append(f"| {i.n} | {i.code if i.code is not None else 'none'} | "
                     f"{point_name(*i.worst) if i.worst else '-'} | "
                     f"{f'{i.worst_kohm:.4f}' if i.worst_kohm else '-'} | {i.reason} |")
    else:
        L.append(f"None: every one of the {n} instances was trimmed and held within {100 * TOL:g} % at every extreme.")
    L.append("")

    # The spreads and their sources.
    L += ["## The spreads and their sources", "",
          "Block simulations: the model bench (benches/model_run.py: the top as transistors for its operating "
          "point, then each block alone, the drawn core extracted) run by `signoff sim "
          f"{SIGNOFF_CONFIG} model --corner C --samples 0 --at temp=... --at vdd=... -j 1` with the process of tt, "
          f"of slow_hot (ss; resistors and MIM wcs) and of fast_cold (ff; bcs), each at {point_name(*tp)} and at "
          "the four extremes (six runs, folders build/yield/model-*; they are run again by every record). "
          "The model with each run's parameters, set by `altermod` in this script's one libngspice session, "
          "gives the bench's own |Z_T| at 10 MHz (code 8) to 0.01 % (checked for every run, else the script stops).", "",
          "| process at 27 C, 3.3 V | R2, Ohm | A_f | 1 + C1/C2 (code 8) | A_f R2 (1 + C1/C2), kOhm | loop error | model \\|Z_T\\|, kOhm | transistors \\|Z_T\\|, kOhm | model - transistors |",
          "|---|---|---|---|---|---|---|---|---|"]
    for proc in PROCESS:
        r = repro[(proc, tp)]
        L.append(f"| {proc} ({PROCESS[proc]}) | {r['r2']:.2f} | {r['af']:.4f} | {r['units']:.4f} | {r['ideal']:.4f} | "
                 f"{r['loop']:.4f} | {r['z']:.4f} | {r['tr']:.4f} | {pct(r['z'] / r['tr'] - 1)} |")
    t = repro[("tt", tp)]
    s0, s15 = span(constants.K, constants.ALPHA)
    m0, m15 = span_model[0] / span_model[8], span_model[15] / span_model[8]
    L += ["", f"The trim's code span: the model at tt gives |Z_T(code 0)| / |Z_T(code 8)| = {m0:.4f} and "
          f"|Z_T(code 15)| / |Z_T(code 8)| = {m15:.4f} ({span_model[0]:.4f}, {span_model[8]:.4f} and "
          f"{span_model[15]:.4f} kOhm); trim/constants.py (k {constants.K}, alpha {constants.ALPHA}, from the "
          f"transistors) gives {s0:.4f} and {s15:.4f}, the span production_trim solves the code with."]
    L += ["", "The loop error is |Z_T(10 MHz)| / (A_f R2 (1 + C1/C2)), all of the model at code 8 (1 + C1/C2 as "
          "the model bench's zt_mid: VS2's own capacitance counts as part of C1). Process sigma, the corner "
          f"taken as {CORNER_SIGMA:g} sigma (ratio to tt to the power 1/{CORNER_SIGMA:g}):", "",
          "| quantity | 1 sigma towards ss | 1 sigma towards ff |", "|---|---|---|"]
    for label, key in (("R2", "r2"), ("A_f", "af"), ("loop error", "loop"), ("1 + C1/C2", "units"),
                       ("model \\|Z_T\\| at code 8 (R_mid)", "z")):
        lo = (repro[("ss", tp)][key] / t[key]) ** (1 / CORNER_SIGMA) - 1
        hi = (repro[("ff", tp)][key] / t[key]) ** (1 / CORNER_SIGMA) - 1
        L.append(f"| {label} | {pct(lo)} | {pct(hi)} |")
    L += ["", "The draw: three independent standard normals z per instance, one for R2 (r2), one for the "
          "follower (gm6, g_of, cgs6, c_t6, c_of: A_f) and one for every other parameter (the loop, the "
          "C1/C2 array, the servo: the loop error and 1 + C1/C2). Each parameter goes from its tt value "
          f"towards ss (z < 0) or ff (z > 0), log-linearly, reaching the corner's value at |z| = {CORNER_SIGMA:g} "
          "(linearly where tt and the corner differ in sign). The corners do not tell how the groups correlate: "
          "they are drawn independent.", ""]

    # Supply and temperature.
    L += ["Supply and temperature: each parameter at an extreme is the instance's value at the trim point "
          "times that parameter's ratio extreme / trim point, the ratio interpolated between tt's and the "
          "corner's (log-linearly by the group's z, as above). The ratios of the main figures:", "",
          "| process | extreme | R2 | A_f | loop error | model \\|Z_T\\| (code 8) | transistors \\|Z_T\\| (code 8) |",
          "|---|---|---|---|---|---|---|"]
    for proc in PROCESS:
        b = repro[(proc, tp)]
        for pt in EXTREMES:
            r = repro[(proc, pt)]
            L.append(f"| {proc} | {point_name(*pt)} | {r['r2'] / b['r2']:.4f} | {r['af'] / b['af']:.4f} | "
                     f"{r['loop'] / b['loop']:.4f} | {r['z'] / b['z']:.4f} | {r['tr'] / b['tr']:.4f} |")
    # Mismatch.
    samples = sorted(r_mid_s)
    L += ["", f"Mismatch: R_mid (|Z_T| at code 8, 27 C, 3.3 V) of the {len(samples)} tt mismatch samples of the "
          f"trim bench's logs ({TRIM_RUN.relative_to(ROOT)}/spec/trim/tt_*_sample_*/command.log, read with "
          f"doc/trim_codes.py's parser; {provenance}): mean {mm_mean:.4f} kOhm, sigma {mm_sd * 1e3:.1f} Ohm "
          f"= {100 * mm_rel:.2f} % (n - 1). It is drawn as a factor 1 + {mm_rel:.4f} z on R2, the same at every point "
          "(so it scales R_mid and moves no ratio).", "",
          "| sample | " + " | ".join(str(s) for s in samples) + " |", "|---" * (len(samples) + 1) + "|",
          "| R_mid, kOhm | " + " | ".join(f"{r_mid_s[s]:.4f}" for s in samples) + " |", ""]
    nom = {pt: nominal[("tt",) + pt] for pt in EXTREMES if ("tt",) + pt in nominal}
    L += ["Not drawn: mismatch of the supply and temperature drift. In the same logs, |Z_T| held at the code over "
          "|Z_T| at the trim point, across the samples (sample sigma; tt without mismatch for comparison):", "",
          "| extreme | samples' mean | samples' sigma | tt, no mismatch |", "|---|---|---|---|"]
    for pt in EXTREMES:
        if pt not in drift_s:
            raise YieldError(f"trim logs: no tt sample at {point_name(*pt)}")
        d = np.array(drift_s[pt])
        nm = nom.get(pt)
        L.append(f"| {point_name(*pt)} | {d.mean():.4f} | {100 * d.std(ddof=1):.2f} % | "
                 f"{nm['rt_kohm'] / nm['trim_kohm']:.4f} |" if nm else
                 f"| {point_name(*pt)} | {d.mean():.4f} | {100 * d.std(ddof=1):.2f} % | not run |")
    L += ["", "## Run", "",
          f"Six signoff sims ({bench_seconds / 60:.1f} min of run time, two at once), then the draw "
          f"({n} instances, {draw_seconds:.0f} s in one libngspice session); {total_seconds / 60:.1f} min in all. "
          "Per instance: doc/yield.csv (z of each group, the mismatch factor, R_mid, the loop error, the trim "
          "steps, the code, |Z_T| at each extreme, the verdict).",
          ""]
    (DOC / "yield.md").write_text("\n".join(L))

    # CSV.
    buf = io.StringIO()
    buf.write(f"# generated by benches/yield_run.py (make yield) at commit {state}, seed {SEED}; do not edit\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["instance", "z_r2", "z_af", "z_loop", "mismatch_factor", "r_mid_kohm", "loop_error", "steps",
                "code", "trim_kohm"] + [f"zt_{t:g}C_{v:g}V_kohm" for t, v in EXTREMES]
               + ["worst_point", "result", "reason"])
    for i in insts:
        w.writerow([i.n, f"{i.z['R2']:.5f}", f"{i.z['A_f']:.5f}", f"{i.z['loop']:.5f}", f"{i.mm:.6f}",
                    f"{i.r_mid:.5f}" if i.r_mid else "", f"{i.loop_err:.5f}",
                    " ".join(f"{c}:{v:.5f}" for c, v in i.steps), "" if i.code is None else i.code,
                    "" if i.trim_kohm is None else f"{i.trim_kohm:.5f}"]
                   + [f"{i.extremes[pt]:.5f}" if pt in i.extremes else "" for pt in EXTREMES]
                   + [point_name(*i.worst) if i.worst else "", "pass" if i.passed else "fail", i.reason])
    (DOC / "yield.csv").write_text(buf.getvalue())

    # PNG.
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    x = np.arange(16)
    ok = [hist[c] - hist_fail[c] for c in x]
    ax.bar(x, ok, color="#4477aa", label="pass")
    ax.bar(x, [hist_fail[c] for c in x], bottom=ok, color="#cc3311", label="fail")
    ax.set_xticks(x)
    ax.set_xlabel("trim code")
    ax.set_ylabel("instances")
    ax.set_title(f"Model yield: {n_pass}/{n} within {100 * TOL:g} % at the extremes"
                 + (f", {len(rejected)} rejected" if rejected else ""), fontsize=10)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(f"{run_name.replace('`', '')}, {n} instances", 120)),
             fontsize=6.5)
    fig.subplots_adjust(bottom=0.2)
    fig.savefig(DOC / "yield.png", dpi=100)
    plt.close(fig)
    size = (DOC / "yield.png").stat().st_size
    if size > 80_000:
        raise YieldError(f"doc/yield.png is {size} bytes (limit 80 kB)")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:   # every failure ends the record with its reason
        print(f"yield_run failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
