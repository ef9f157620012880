#!/usr/bin/env python3
"""Writes the production trim codes of README.md (between its 'trim-codes:begin' and 'trim-codes:end'
markers) from the trim bench's logs of the last whole signoff run: build/signoff/jortia/spec/trim/
*/command.log of `signoff run signoff/jortia.toml`. The bench (benches/trim_run.py) trims at 27 C
and 3.3 V with the point's process and mismatch sample, then holds the code at the point's supply and
temperature; so each corner, and each mismatch sample, has one production code, chosen again in each
of its runs. The table gives that code, R_mid (|Z_T| at code 8) and the trimmed |Z_T| at the trim
point, and whether every supply and temperature point chose the same code (the points where not are
listed). The runs expected are those of the rows whose figure is trim.* (signoff/jortia.limits.toml,
signoff/corners.toml): a missing, unread or unparsed log, or a rejected part, fails (exit 1).

Run: python3 doc/trim_codes.py COMMIT   (COMMIT: the commit the signoff run was made on)
"""
import argparse
import itertools
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "jortia"
BEGIN, END = "<!-- trim-codes:begin -->", "<!-- trim-codes:end -->"
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)"
                    r"(?:_sample_(?P<sample>[0-9]+))?$")
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
FIGURES = {"r_mid_kohm": NUMBER, "trim_kohm": NUMBER, "code": r"([0-9]+)", "rt_kohm": NUMBER}


class LogError(Exception):
    pass


def corners_in_order():
    return [c["name"] for c in tomllib.loads((ROOT / "signoff" / "corners.toml").read_text())["corner"]]


def expected_runs():
    """Folder name -> (corner, sample or None, temp, vdd) of every trim run the rows ask for."""
    corners = corners_in_order()
    out = {}
    for row in tomllib.loads((ROOT / "signoff" / "jortia.limits.toml").read_text())["spec"]:
        if not row["figure"].startswith("trim."):
            continue
        at = row.get("at", {})
        if set(at) != {"temp", "vdd"}:
            raise LogError(f"row {row['name']}: `at` is {at}; this script reads temp and vdd sweeps only")
        temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
        vdds = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        samples = list(range(1, row["samples"] + 1)) if "samples" in row else [None]
        row_corners = row.get("corners", ["tt"] if "samples" in row else corners)
        for corner, sample, temp, vdd in itertools.product(row_corners, samples, temps, vdds):
            name = f"{corner}_temp_{temp}_vdd_{vdd}" + (f"_sample_{sample}" if sample else "")
            out[name] = (corner, sample, float(temp), float(vdd))
    if not out:
        raise LogError("no row of signoff/jortia.limits.toml has a trim.* figure")
    return out


def parse(log: Path) -> dict:
    """The figures of one trim run's command.log; LogError where one is missing, doubled or rejected."""
    if not log.is_file():
        raise LogError(f"{log}: missing")
    text = log.read_text(errors="replace")
    if "trim step at 27 C and 3.3 V" not in text:
        raise LogError(f"{log}: no 'trim step at 27 C and 3.3 V'")
    if "production trim: REJECT" in text or "trim bench failed" in text:
        raise LogError(f"{log}: the part was rejected or the bench failed")
    got = {}
    for name, pattern in FIGURES.items():
        found = re.findall(rf"^{name} = {pattern}$", text, re.M)
        if len(found) != 1:
            raise LogError(f"{log}: {len(found)} lines '{name} = ...' (one expected)")
        got[name] = int(found[0]) if name == "code" else float(found[0])
    report = re.findall(r"^production trim: ACCEPT, code ([0-9]+)$", text, re.M)
    if len(report) > 1 or (report and int(report[0]) != got["code"]):
        raise LogError(f"{log}: the production report's code {report} is not code = {got['code']}")
    got["report"] = bool(report)
    return got


def collect(run: Path):
    """(corner, sample) -> [(temp, vdd, figures)], every expected run parsed; extra folders fail."""
    trim = run / "spec" / "trim"
    expected = expected_runs()
    found = {p.name for p in trim.glob("*") if p.is_dir()} if trim.is_dir() else set()
    if not found:
        raise LogError(f"no trim runs under {trim}")
    bad = sorted(n for n in found if not FOLDER.match(n))
    if bad:
        raise LogError(f"unparsed run folders: {bad}")
    missing, extra = sorted(set(expected) - found), sorted(found - set(expected))
    if missing:
        raise LogError(f"{len(missing)} trim runs missing, e.g. {missing[:4]}")
    if extra:
        raise LogError(f"{len(extra)} trim runs no row asks for, e.g. {extra[:4]}")
    groups = defaultdict(list)
    for name, (corner, sample, temp, vdd) in expected.items():
        groups[(corner, sample)].append((temp, vdd, parse(trim / name / "command.log")))
    return groups


def span(values, fmt="{:.5g}"):
    lo, hi = min(values), max(values)
    return fmt.format(lo) if lo == hi else f"{fmt.format(lo)} to {fmt.format(hi)}"


def table(groups, commit: str) -> str:
    order = {c: i for i, c in enumerate(corners_in_order())}
    keys = sorted(groups, key=lambda cs: (order[cs[0]], cs[1] or 0))
    n_runs = sum(len(v) for v in groups.values())
    n_report = sum(f["report"] for v in groups.values() for _, _, f in v)
    lines = [f"Read from the trim bench's logs (build/signoff/jortia/spec/trim/*/command.log, {n_runs} runs)",
             f"of `signoff run signoff/jortia.toml` at commit {commit}, the core extracted. Each run trims at",
             "27 C and 3.3 V with its corner's process (and its sample's mismatch), then holds the code at",
             "its supply and temperature point. R_mid is |Z_T| at code 8, 'at the code' the trimmed |Z_T|,",
             "both at 10 MHz, 27 C and 3.3 V; the last column is |Z_T| at 10 MHz with the code held, over",
             "the points (rows transimpedance and transimpedance_mc, 4.75 to 5.25 kOhm).",
             (f"All {n_runs} logs carry the production report (`production trim: ACCEPT`)." if n_report == n_runs else
              f"{n_report} of the {n_runs} logs carry the production report (`production trim: ACCEPT`); in the others"
              "\n`code =` is the code that trim.procedure.trim chose, before the bench called trim/production.py."),
             "",
             "| corner | sample | code | R_mid, kOhm | at the code, kOhm | points | same code at every point | held over the points, kOhm |",
             "|---|---|---|---|---|---|---|---|"]
    differ = []
    for corner, sample in keys:
        runs = sorted(groups[(corner, sample)], key=lambda r: (r[0], r[1]))
        codes = [f["code"] for _, _, f in runs]
        common = max(set(codes), key=codes.count)
        same = len(set(codes)) == 1
        if not same:
            where = [f"{t:g} C {v:g} V: {f['code']}" for t, v, f in runs if f["code"] != common]
            differ.append(f"{corner} {f'sample {sample}' if sample else '(no mismatch)'}: {common} at most "
                          "points; " + ", ".join(where))
        lines.append(f"| {corner} | {sample or '- (none)'} | {common if same else ' / '.join(map(str, sorted(set(codes))))} "
                     f"| {span([f['r_mid_kohm'] for _, _, f in runs])} | {span([f['trim_kohm'] for _, _, f in runs])} "
                     f"| {len(runs)} | {'yes' if same else 'no'} | {span([f['rt_kohm'] for _, _, f in runs])} |")
    lines.append("")
    per_corner = [f"{c} " + " / ".join(str(x) for x in sorted({f['code'] for _, _, f in groups[(c, None)]}))
                  for c, s in keys if s is None]
    sampled = [groups[k][0][2]["code"] for k in keys if k[1] is not None]
    counts = ", ".join(f"code {c}: {sampled.count(c)}" for c in sorted(set(sampled)))
    lines.append(f"Production codes: {', '.join(per_corner)}" + (f"; over the {len(sampled)} mismatch samples "
                                                                 f"at tt, {counts}." if sampled else "."))
    if differ:
        lines.append("The code chosen at 27 C and 3.3 V differs between the points of: " + "; ".join(differ) + ".")
    else:
        lines.append("Every corner and every sample chose the same code at each of its supply and temperature points.")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("commit", help="the commit the signoff run was made on")
    parser.add_argument("--run", type=Path, default=RUN, help="the signoff run's folder (build/signoff/jortia)")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args()
    try:
        body = table(collect(args.run), args.commit)
    except (LogError, OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"doc/trim_codes.py: {exc}", file=sys.stderr)
        return 1
    text = args.readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        print(f"doc/trim_codes.py: {args.readme} needs one '{BEGIN}' before one '{END}'", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    args.readme.write_text(f"{head}{BEGIN}\n<!-- generated by doc/trim_codes.py; do not edit by hand -->\n"
                           f"{body}\n{END}{tail}")
    print(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
