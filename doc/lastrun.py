"""Reads the folder of a whole signoff run (build/signoff/jortia: report.json, spec/values.csv, the
benches' logs, the trim logs) for doc/datasheet.py and doc/curves.py. Every reader fails with
RunError on a missing file, section or line it cannot parse; nothing is skipped or taken as zero."""
import csv
import hashlib
import json
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import trim_codes  # the reader of the trim bench's logs (doc/trim_codes.py)

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "jortia"
CONFIGS = ("signoff/jortia.limits.toml", "signoff/jortia.toml")
CORNERS = "signoff/corners.toml"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
WHERE = re.compile(r"^(?P<corner>[a-z_]+?)(?: temp=(?P<temp>-?[\d.]+) vdd=(?P<vdd>[\d.]+))?"
                   r"(?: sample (?P<sample>\d+))?$")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+))?"
                    r"(?:_sample_(?P<sample>\d+))?$")
TYPICAL = ("tt", "tt temp=27 vdd=3.3")


class RunError(Exception):
    """The run folder, the commit or the configuration cannot give what was asked."""


@dataclass(frozen=True)
class Point:
    """One place a row was judged: corner, optional supply/temperature point, optional sample."""
    corner: str
    temp: float | None
    vdd: float | None
    sample: int | None
    text: str


def parse_where(text: str) -> Point:
    m = WHERE.match(text.strip())
    if not m:
        raise RunError(f"cannot parse the point {text!r} of values.csv")
    return Point(m["corner"], float(m["temp"]) if m["temp"] else None, float(m["vdd"]) if m["vdd"] else None,
                 int(m["sample"]) if m["sample"] else None, text.strip())


def parse_folder(name: str) -> Point:
    """A bench's log folder name, e.g. tt_temp_-40_vdd_3.0_sample_11 or slow_cold."""
    m = FOLDER.match(name)
    if not m:
        raise RunError(f"cannot parse the log folder name {name!r}")
    where = m["corner"] + (f" temp={m['temp']} vdd={m['vdd']}" if m["temp"] else "") + \
        (f" sample {m['sample']}" if m["sample"] else "")
    return Point(m["corner"], float(m["temp"]) if m["temp"] else None, float(m["vdd"]) if m["vdd"] else None,
                 int(m["sample"]) if m["sample"] else None, where)


def git(*args: str) -> bytes:
    out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    if out.returncode:
        raise RunError(f"git {' '.join(args)} failed: {out.stderr.decode().strip()}")
    return out.stdout


def short_commit(commit: str) -> str:
    """The commit's short hash; fails if it is not a commit of this repository."""
    return git("rev-parse", "--short", "--verify", f"{commit}^{{commit}}").decode().strip()


def dirty(paths=("circuits", "benches", "layout")) -> list[str]:
    """Files under paths that differ from HEAD (modified, added or untracked)."""
    out = git("status", "--porcelain", "--untracked-files=all", "--", *paths).decode()
    return [line[3:] for line in out.splitlines() if line.strip()]


def config_text(path: str, commit: str | None) -> str:
    """A configuration file at commit (git show), or in the work tree when commit is None."""
    if commit is None:
        f = ROOT / path
        if not f.exists():
            raise RunError(f"{f} is missing")
        return f.read_text()
    return git("show", f"{commit}:{path}").decode()


def rows(commit: str | None = None, files=CONFIGS) -> list[dict]:
    """Every [[spec]] row of the whole TIA's configuration (files), locked rows first."""
    out = []
    for f in files:
        out += tomllib.loads(config_text(f, commit)).get("spec", [])
    if not out:
        raise RunError("the configuration has no [[spec]] row")
    return out


def corners(commit: str | None = None) -> dict:
    """Corner name -> its table (process, res, cap, vdd, temp), in the file's order."""
    table = tomllib.loads(config_text(CORNERS, commit)).get("corner", [])
    if not table:
        raise RunError(f"{CORNERS} has no [[corner]]")
    return {c["name"]: c for c in table}


class Run:
    """One whole signoff run's folder."""

    def __init__(self, folder: Path = RUN):
        self.folder = Path(folder)
        path = self.folder / "report.json"
        if not path.exists():
            raise RunError(f"{path} is missing: make a whole signoff run first (make test)")
        self.report = json.loads(path.read_text())
        for key in ("verdict", "checks", "inputs"):
            if key not in self.report:
                raise RunError(f"{path} has no '{key}' section")
        if "spec" not in self.report["checks"] or "items" not in self.report["checks"]["spec"]:
            raise RunError(f"{path} has no spec check with items")

    # -- report.json
    def verdict(self) -> str:
        return f"SIGNOFF {self.report['verdict']}"

    def items(self) -> dict:
        """spec item name -> {status, text, pending?}."""
        return {i["name"]: i for i in self.report["checks"]["spec"]["items"]}

    def check_inputs(self, commit: str | None) -> tuple[list[str], list[str]]:
        """Compares the sha256 of every input that report.json records with the file at commit (git
        show) or in the work tree (commit None). Returns (checked, not checked: build outputs, never
        committed); raises RunError listing every file that differs or is missing."""
        checked, skipped, bad = [], [], []
        for name, digest in sorted(self.report["inputs"].items()):
            path = os.path.normpath(name)
            if path.startswith("build/"):
                skipped.append(path)
                continue
            if commit is None:
                f = ROOT / path
                data = f.read_bytes() if f.exists() else None
            else:
                out = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
                data = None if out.returncode else out.stdout
            if data is None:
                bad.append(f"{path} (missing)")
            elif hashlib.sha256(data).hexdigest() != digest:
                bad.append(f"{path} (differs)")
            else:
                checked.append(path)
        if bad:
            where = f"commit {commit}" if commit else "the work tree"
            raise RunError(f"the run in {self.folder} was not made on {where}: " + ", ".join(bad))
        if not checked:
            raise RunError(f"{self.folder}/report.json records no input file that a commit holds")
        return checked, skipped

    # -- spec/values.csv
    def values(self) -> dict[str, list[tuple[Point, float]]]:
        path = self.folder / "spec" / "values.csv"
        if not path.exists():
            raise RunError(f"{path} is missing")
        out: dict[str, list] = {}
        with path.open() as f:
            reader = csv.DictReader(f)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RunError(f"{path}: header {reader.fieldnames} lacks row, where, value")
            for r in reader:
                if r["value"] in ("", None):
                    out.setdefault(r["row"], [])
                    continue
                try:
                    v = float(r["value"])
                except ValueError:
                    raise RunError(f"{path}: cannot read the value {r['value']!r} of row {r['row']}")
                out.setdefault(r["row"], []).append((parse_where(r["where"]), v))
        return out

    # -- the benches' logs
    def log(self, bench: str, folder: str) -> str:
        d = self.folder / "spec" / bench / folder
        for name in ("run.log", "command.log"):
            if (d / name).exists():
                return (d / name).read_text(errors="replace")
        raise RunError(f"{d} holds no run.log or command.log")

    def figure(self, bench: str, name: str, folder: str) -> float:
        """A figure that a bench printed ('name = value') at one corner folder of the run."""
        got = [float(v) for n, v in FIGURE_LINE.findall(self.log(bench, folder)) if n == name]
        if not got:
            raise RunError(f"the {bench} log at {folder} prints no {name}")
        return got[-1]

    def folders(self, bench: str) -> list[str]:
        d = self.folder / "spec" / bench
        if not d.is_dir():
            raise RunError(f"{d} is missing: the run has no {bench} bench")
        return sorted(p.name for p in d.iterdir() if p.is_dir())

    def trim(self) -> list[dict]:
        """Every trim log: point, code, R_mid (code 8 at 27 C, 3.3 V), |Z_T| at the code at the trim
        point, and |Z_T| with the code held at the log's point; each log read by doc/trim_codes.py's
        parser (the one reader of the trim bench's logs)."""
        out = []
        for name in self.folders("trim"):
            try:
                f = trim_codes.parse(self.folder / "spec" / "trim" / name / "command.log")
            except trim_codes.LogError as exc:
                raise RunError(str(exc)) from exc
            out.append(dict(point=parse_folder(name), code=f["code"], r_mid=f["r_mid_kohm"],
                            trimmed=f["trim_kohm"], held=f["rt_kohm"]))
        if not out:
            raise RunError(f"{self.folder}/spec/trim holds no trim log")
        return out

    def trim_code(self, corner: str, corner_table: dict) -> tuple[int, str]:
        """The code the part of this corner's process (process, res, cap) gets: the trim runs at
        27 C and 3.3 V with the process only, so a corner that the trim row does not list takes the
        code of a listed corner with the same process sections. Returns (code, where it was read)."""
        key = lambda c: tuple(corner_table[c].get(k, "typ") for k in ("process", "res", "cap"))  # noqa: E731
        if corner not in corner_table:
            raise RunError(f"no corner {corner} in {CORNERS}")
        logs = [t for t in self.trim() if t["point"].sample is None and t["point"].corner in corner_table
                and key(t["point"].corner) == key(corner)]
        if not logs:
            raise RunError(f"no trim log of the run has the process of {corner} {key(corner)}")
        own = [t for t in logs if t["point"].corner == corner] or logs
        src = ", ".join(sorted({t["point"].corner for t in own}))
        codes = {t["code"] for t in own}
        if len(codes) != 1:
            raise RunError(f"the trim logs of {src} give several codes: {sorted(codes)}")
        return codes.pop(), src
