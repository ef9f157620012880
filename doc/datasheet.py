#!/usr/bin/env python3
"""make datasheet: writes doc/datasheet.md from the last whole signoff run (build/signoff/jortia,
`signoff run signoff/jortia.toml`) and the hand-written paragraphs of doc/datasheet_text.md.

Run: python3 doc/datasheet.py COMMIT [--run FOLDER]. COMMIT is the commit the run was made on: every
input file whose sha256 the run's report.json records must equal that commit's file (git show), or
the script fails; the drawn core's GDS (build/gds, never committed) cannot be compared and are named
as such. The rows, limits and corners are read at COMMIT. Fails, writing nothing, on a missing file,
report section, log line or placeholder it cannot fill.

Placeholders in doc/datasheet_text.md (each must be filled from the run, or the script fails):
  {{run}} {{electrical}} {{trim_codes}}   the generated blocks (each exactly once)
  {{figure NAME}}                         a curve with the run that made it (FIGURES below)
  {{row NAME min|typ|max|worst|where|limit|unit|status}}   a row of the run (values.csv)
  {{fig BENCH.FIGURE CORNER}}             a figure a bench printed at a corner (its log)
  {{figrange BENCH.FIGURE}} {{figmin ...}} {{figmax ...}}   over the bench's corners (no samples)
  {{const NAME}}                          a constant of trim/constants.py at COMMIT
  {{commit}}"""
import argparse
import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import lastrun  # noqa: E402
from lastrun import RunError  # noqa: E402
from results import margin  # noqa: E402  (the same worst point as README's results table)

TEXT = ROOT / "doc" / "datasheet_text.md"
OUT = ROOT / "doc" / "datasheet.md"
SECTIONS = ("What jortia is", "Features", "Ports", "Absolute maximum ratings", "Recommended operating conditions",
            "Electrical characteristics", "Trim", "Application notes", "Curves", "The run")
BLOCKS = ("run", "electrical", "trim_codes")
# Curves: picture, the CSV that names its run (None: the picture records none), the command and
# generator that make it, and the paths whose change would make it stale.
FIGURES = {
    "ds_gain": ("doc/ds_gain.png", "doc/ds_gain.csv", "make datasheet-curves", "doc/curves.py"),
    "ds_pulse": ("doc/ds_pulse.png", "doc/ds_pulse.csv", "make datasheet-curves", "doc/curves.py"),
    "ds_noise": ("doc/ds_noise.png", "doc/ds_noise.csv", "make datasheet-curves", "doc/curves.py"),
    "recovery": ("doc/recovery.png", "doc/recovery.csv", "make recovery", "benches/recovery.py"),
    "tia_input": ("doc/tia_input.png", None, "$PYTHON_EXE layout/draw.py tia_input PNG", "layout/draw.py"),
    "tia_gain2": ("doc/tia_gain2.png", None, "$PYTHON_EXE layout/draw.py tia_gain2 PNG", "layout/draw.py"),
    "tia_cfb": ("doc/tia_cfb.png", None, "$PYTHON_EXE layout/draw.py tia_cfb PNG", "layout/draw.py"),
}
FIGURE_INPUTS = ("circuits",)
PLACEHOLDER = re.compile(r"\{\{([^{}]*)\}\}")


def num(v: float) -> str:
    return f"{v:.4g}"


def cell(text: str) -> str:
    """Text for a markdown table cell."""
    return str(text).replace("|", "\\|")


def limit(lo, hi) -> str:
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is None and hi is None:
        raise RunError("a row has neither min nor max")
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


class Sheet:
    def __init__(self, run: lastrun.Run, commit: str):
        self.run, self.commit = run, commit
        self.checked, self.unchecked = run.check_inputs(commit)
        self.rows = lastrun.rows(commit)
        self.corners = lastrun.corners(commit)
        self.values = run.values()
        self.items = run.items()
        names = {r["name"] for r in self.rows}
        extra = set(self.items) - names
        if extra:
            raise RunError(f"report.json judges rows that the configuration at {commit} lacks: {sorted(extra)}")
        for r in self.rows:
            if r["name"] not in self.items and not r.get("stretch"):
                raise RunError(f"report.json has no item for the row {r['name']}")
        for name, got in self.values.items():
            for p, _ in got:
                if p.corner not in self.corners:
                    raise RunError(f"values.csv: row {name} at {p.text}, a corner not in signoff/corners.toml")
        self.trims = run.trim()

    # -- one row
    def row(self, name: str) -> dict:
        spec = next((r for r in self.rows if r["name"] == name), None)
        if spec is None:
            raise RunError(f"no row {name} in the configuration at {self.commit}")
        lo, hi = spec.get("min"), spec.get("max")
        got = self.values.get(name, [])
        out = dict(spec=spec, lo=lo, hi=hi, unit=spec.get("unit", ""), limit=limit(lo, hi), got=got)
        item = self.items.get(name)
        if got:
            vals = [v for _, v in got]
            out["min"], out["max"] = min(vals), max(vals)
            w = min(got, key=lambda pv: margin(pv[1], lo, hi))
            out["worst"], out["where"] = w[1], w[0].text
            typ = [v for p, v in got if p.text in lastrun.TYPICAL]
            single = [(p, v) for p, v in got if p.sample is None]
            if typ:
                out["typ"] = num(typ[0])
            elif len(single) == 1:
                out["typ"] = f"{num(single[0][1])} ({single[0][0].text})"
            else:
                out["typ"] = "-"
        if spec.get("stretch") and item is None:
            out["status"] = "not measured" if not got else \
                ("stretch, met" if margin(out["worst"], lo, hi) >= 0 else "stretch, missed")
        elif item["status"] == "pass":
            out["status"] = "met"
        elif item["status"] != "fail":
            out["status"] = f"{item['status']} (the run's word; not met)"
            out["text"] = item.get("text", "")
        elif "pending" in item:
            out["status"] = ("not measured" if not got else "missed") + ", open (pending)"
            out["pending"] = item["pending"]
            out["text"] = item.get("text", "")
        else:
            out["status"] = "missed" if got else "not measured"
            out["text"] = item.get("text", "")
        return out

    def over(self, got) -> str:
        """Where a row ran: corners, supply/temperature points, samples."""
        cs = [c for c in self.corners if any(p.corner == c for p, _ in got)]
        points = {(p.temp, p.vdd) for p, _ in got if p.temp is not None}
        samples = {p.sample for p, _ in got if p.sample is not None}
        text = ", ".join(cs)
        if points:
            text += f"; {len(points)} points of temp x vdd"
        if samples:
            text += f"; {len(samples)} mismatch samples"
        return text

    # -- blocks
    def block_run(self) -> str:
        rep = self.run.report
        folder = self.run.folder.relative_to(ROOT) if self.run.folder.is_relative_to(ROOT) else self.run.folder
        nl = self.run.folder / "netlists"
        if not nl.is_dir():
            raise RunError(f"{nl} is missing")
        files = sorted(p.name for p in nl.glob("*.spice"))
        if not files:
            raise RunError(f"{nl} holds no netlist")
        schem = [f[: -len(".schematic.spice")] for f in files if f.endswith(".schematic.spice")]
        extr = [f[: -len(".spice")] for f in files if not f.endswith(".schematic.spice")]
        cells = {c["name"]: c for c in lastrun.tomllib.loads(
            lastrun.config_text("signoff/jortia.toml", self.commit)).get("cell", [])}
        drawn = []
        for c in extr:
            first = (nl / f"{c}.spice").read_text().splitlines()[:1]
            by = first[0].lstrip("* ").split(", ", 1)[1] if first and ", " in first[0] else "no first line"
            par = cells.get(c, {}).get("parasitics")
            drawn.append(f"{c} ({by}; parasitics = \"{par}\" in signoff/jortia.toml)" if par else f"{c} ({by})")
        lines = [f"Every figure of this datasheet not marked otherwise comes from one run: `signoff run "
                 f"signoff/jortia.toml` (part of `make test`), its folder {folder}, at commit {self.commit}. "
                 f"The {len(self.checked)} input files whose sha256 the run's report.json records equal the files "
                 f"of commit {self.commit} (checked by doc/datasheet.py with `git show`)"
                 + (f"; not compared: {', '.join(self.unchecked)} (built from layout/draw.py, never committed)."
                    if self.unchecked else "."),
                 "",
                 f"Verdict (report.json): **{self.run.verdict()}**"
                 + (" (only SIGNOFF PASS is signed off; OPEN means that all that failed is listed in "
                    "signoff/pending)." if rep["verdict"] == "OPEN" else "."),
                 "",
                 f"Netlists of the run ({folder}/netlists): extracted from the drawn layout: "
                 f"{', '.join(drawn) or 'none'}; schematic: {', '.join(schem) or 'none'}.",
                 "",
                 "Checks of the run (report.json):",
                 ""]
        for name, chk in rep["checks"].items():
            if "status" not in chk:
                raise RunError(f"report.json: the check {name} has no status")
            line = f"- {name}: {chk['status']}"
            if name == "spec":
                n = len(chk["items"])
                met = sum(1 for i in chk["items"] if i["status"] == "pass")
                line += f" ({met} of {n} rows met; see Electrical characteristics)"
            elif chk.get("items"):
                line += "; " + "; ".join(f"{i['name']}: {i['text']}" for i in chk["items"])
            lines.append(line)
        if rep.get("not_run"):
            lines.append(f"- not run: {', '.join(map(str, rep['not_run']))}")
        return "\n".join(lines)

    def block_electrical(self) -> str:
        head = ["| row | min | typ | max | limit | unit | worst at | over | status |",
                "|---|---|---|---|---|---|---|---|---|"]
        defs, opened = [], []
        for spec in self.rows:
            r = self.row(spec["name"])
            if r["got"]:
                head.append(f"| {spec['name']} | {num(r['min'])} | {cell(r['typ'])} | {num(r['max'])} | "
                            f"{r['limit']} | {cell(r['unit'])} | {cell(r['where'])} | {cell(self.over(r['got']))} | "
                            f"{cell(r['status'])} |")
            else:
                head.append(f"| {spec['name']} | - | - | - | {r['limit']} | {r['unit']} | - | - | {r['status']} |")
            defs.append(f"- **{spec['name']}** (`{spec['figure']}`): {spec.get('about', '')}"
                        + (f". Where: {spec['reason']}." if spec.get("reason") else ""))
            if "pending" in r:
                opened.append(f"- **{spec['name']}**: {r['text']}. Reason (signoff/pending): {r['pending']}")
            elif r["status"] != "met" and not r["status"].startswith("stretch"):
                opened.append(f"- **{spec['name']}**: {r['status']}, not in signoff/pending: {r.get('text', '')}")
        locked_names = [r["name"] for r in lastrun.rows(self.commit, lastrun.CONFIGS[:1])]
        own = [r["name"] for r in self.rows if r["name"] not in locked_names]
        out = ["min, max: over every corner, supply/temperature point and mismatch sample at which the row "
               "runs (column 'over'); typ: at tt, 27 C, 3.3 V where the row runs there, else the one point "
               "named; worst: the value with the least margin to the limit, and where. Status: met or missed "
               "as the run's spec check judges the row; 'open (pending)': failed and listed in signoff/pending; "
               "stretch rows are judged here against their limit.",
               f"Locked rows (signoff/jortia.limits.toml, the specification's): {', '.join(locked_names)}. "
               f"The project's own rows (signoff/jortia.toml): {', '.join(own)}.",
               "", *head, "", "Row definitions (the configuration's `about`, the bench and figure):", "",
               *defs]
        out += ["", "Open rows, with their reasons:", ""] + (opened or ["- none"])
        own_items = []
        for line in lastrun.config_text("signoff/pending", self.commit).splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise RunError(f"signoff/pending at {self.commit}: no reason on the line {line!r}")
            if ":" not in key:
                own_items.append(f"- **{key}**: {reason.strip()}")
        out += ["", f"The project's own open items (signoff/pending at {self.commit}, keys with no check):", ""] \
            + (own_items or ["- none"])
        return "\n".join(out)

    def block_trim_codes(self) -> str:
        key = lambda c: tuple(self.corners[c].get(k, "typ") for k in ("process", "res", "cap"))  # noqa: E731
        parts: dict = {}
        for t in self.trims:
            p = t["point"]
            if p.corner not in self.corners:
                raise RunError(f"a trim log names the corner {p.corner}, not in signoff/corners.toml")
            parts.setdefault((p.corner, p.sample), []).append(t)
        order = sorted(parts, key=lambda cs: (list(self.corners).index(cs[0]), cs[1] or 0))
        lines = ["| part | process, res, cap | code | R_mid, code 8 (kOhm) | at the code (kOhm) "
                 "| \\|Z_T\\| with the code held, over the points (kOhm) | points |", "|---|---|---|---|---|---|---|"]
        hist: dict = {}
        for cs in order:
            ts = parts[cs]
            codes = sorted({t["code"] for t in ts})
            rmid = sorted({t["r_mid"] for t in ts})
            trimmed = sorted({t["trimmed"] for t in ts})
            held = [t["held"] for t in ts]
            c_txt = "/".join(map(str, codes))
            if cs[1] is None:
                hist.setdefault("corners", []).append(f"{cs[0]} {c_txt}")
            else:
                hist.setdefault("samples", {})[c_txt] = hist.get("samples", {}).get(c_txt, 0) + 1
            name = cs[0] + (f" sample {cs[1]}" if cs[1] is not None else "")
            lines.append(f"| {name} | {', '.join(key(cs[0]))} | {', '.join(map(str, codes))} | "
                         f"{' / '.join(num(x) for x in rmid)} | {' / '.join(num(x) for x in trimmed)} | "
                         f"{num(min(held))} to {num(max(held))} | {len(ts)} |")
        listed = {c for c, _ in parts}
        same = []
        for c in self.corners:
            if c not in listed:
                twins = [t for t in listed if key(t) == key(c)]
                same.append(f"{c} (the process of {', '.join(twins)}: the same trim)" if twins
                            else f"{c} (no trimmed corner has its process)")
        lines += ["", f"{len(self.trims)} trim logs (spec/trim/*/command.log of the run). R_mid and 'at the code': "
                  "|Z_T| at 10 MHz, 27 C, 3.3 V, at code 8 and at the code chosen. The trim runs at 27 C and "
                  "3.3 V with the part's process and mismatch only, then holds the code at each supply and "
                  "temperature point; corners that the trim rows do not list: " + (", ".join(same) or "none") + ".",
                  "Codes: " + ", ".join(hist.get("corners", [])) + (
                      "; over the mismatch samples: " + ", ".join(
                          f"code {c} {n} of {sum(hist['samples'].values())}"
                          for c, n in sorted(hist["samples"].items(), key=lambda cn: int(cn[0].split("/")[0])))
                      if "samples" in hist else "") + "."]
        return "\n".join(lines)

    def figure(self, name: str) -> str:
        if name not in FIGURES:
            raise RunError(f"no figure {name} (known: {', '.join(FIGURES)})")
        png, data, command, gen = FIGURES[name]
        if not (ROOT / png).exists():
            raise RunError(f"{png} is missing: run `{command}`")
        made = None
        if data is not None:
            if not (ROOT / data).exists():
                raise RunError(f"{data} is missing: run `{command}`")
            first = (ROOT / data).read_text().splitlines()[0]
            if not first.startswith("# generated by") and not first.startswith('"# generated by'):
                raise RunError(f"{data}: the first line does not say what generated it")
            first = first.strip('"').lstrip("# ")
            m = re.search(r"at commit (\w+)( with uncommitted changes)?", first)
            made = (m[1], bool(m[2])) if m else None
            says = f"{data}'s first line: '{first}'"
        else:
            says = f"the picture records no run of its own"
        status = lastrun.git("status", "--porcelain", "--", png).decode().strip()
        last = lastrun.git("log", "-1", "--format=%h", "--", png).decode().strip()
        if made is None:
            text = f"Made by `{command}` ({gen}); {says}" + \
                (f"; it was last committed in {last}" if last else "; it is not committed") + \
                ("; the work tree holds an uncommitted version" if status and last else "") + "."
            base = last
        else:
            text = f"Made by `{command}` ({gen}) at commit {made[0]}" + \
                (" with uncommitted changes" if made[1] else "") + f"; {says}."
            base = made[0]
        if base:
            moved = lastrun.git("diff", "--name-only", base, self.commit, "--", *FIGURE_INPUTS, gen).decode().split()
            circuit = [f for f in moved if f != gen or gen.startswith("layout/")]
            if circuit:
                text += (f" Between {base} and the run's commit {self.commit} these files differ: "
                         f"{', '.join(moved)}; the picture may not show the run's circuit.")
            elif moved:
                text += (f" circuits/ is the same at {base} and at the run's commit {self.commit}; its generator "
                         f"{gen} differs between them.")
            else:
                text += f" circuits/ and {gen} are the same at {base} and at the run's commit {self.commit}."
        return f"![{name}]({Path(png).name})\n\n*{text}*"

    # -- placeholders
    def fill(self, key: str) -> str:
        words = key.split()
        if not words:
            raise RunError("an empty placeholder {{}}")
        kind, args = words[0], words[1:]
        if kind in BLOCKS and not args:
            return getattr(self, f"block_{kind}")()
        if kind == "commit" and not args:
            return self.commit
        if kind == "figure" and len(args) == 1:
            return self.figure(args[0])
        if kind == "row" and len(args) == 2:
            r = self.row(args[0])
            field = args[1]
            if field in ("min", "max", "worst"):
                if field not in r:
                    raise RunError(f"the row {args[0]} has no values in the run")
                return num(r[field])
            if field in ("typ", "where", "limit", "unit", "status"):
                if field not in r:
                    raise RunError(f"the row {args[0]} has no values in the run")
                return r[field]
        if kind in ("fig", "figrange", "figmin", "figmax"):
            bench, _, figure = args[0].partition(".")
            if kind == "fig" and len(args) == 2:
                return num(self.run.figure(bench, figure, args[1]))
            if len(args) == 1:
                folders = [f for f in self.run.folders(bench) if lastrun.parse_folder(f).sample is None]
                vals = [self.run.figure(bench, figure, f) for f in folders]
                if not vals:
                    raise RunError(f"the run has no {bench} log without a sample")
                return {"figrange": f"{num(min(vals))} to {num(max(vals))}",
                        "figmin": num(min(vals)), "figmax": num(max(vals))}[kind]
        if kind == "const" and len(args) == 1:
            tree = ast.parse(lastrun.config_text("trim/constants.py", self.commit))
            for node in tree.body:
                if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == args[0] for t in node.targets):
                    return repr(ast.literal_eval(node.value))
            raise RunError(f"trim/constants.py at {self.commit} has no {args[0]}")
        raise RunError(f"cannot fill the placeholder {{{{{key}}}}}")


def render(text: str, sheet: Sheet) -> str:
    heads = re.findall(r"^## (.+)$", text, re.M)
    for s in SECTIONS:
        if not any(h.startswith(s) for h in heads):
            raise RunError(f"{TEXT.name} has no section '## {s}'")
    keys = PLACEHOLDER.findall(text)
    for b in BLOCKS + tuple(f"figure {f}" for f in FIGURES):
        n = sum(1 for k in keys if k.strip() == b)
        if n != 1:
            raise RunError(f"{TEXT.name} holds {{{{{b}}}}} {n} times (once expected)")
    return PLACEHOLDER.sub(lambda m: sheet.fill(m[1].strip()), text)


def main() -> int:
    ap = argparse.ArgumentParser(description="Writes doc/datasheet.md from the last whole signoff run.")
    ap.add_argument("commit", help="the commit the run was made on")
    ap.add_argument("--run", type=Path, default=lastrun.RUN)
    ap.add_argument("--out", type=Path, default=OUT)
    args = ap.parse_args()
    try:
        commit = lastrun.short_commit(args.commit)
        if not TEXT.exists():
            raise RunError(f"{TEXT} is missing")
        sheet = Sheet(lastrun.Run(args.run), commit)
        body = render(TEXT.read_text(), sheet)
    except RunError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    head = ("<!-- generated by doc/datasheet.py (make datasheet) from the signoff run in "
            f"{args.run.relative_to(ROOT) if args.run.is_relative_to(ROOT) else args.run} at commit {commit} "
            "and doc/datasheet_text.md; do not edit by hand -->\n")
    args.out.write_text(head + body)
    print(f"wrote {args.out} (run at {commit}: {sheet.run.verdict()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
