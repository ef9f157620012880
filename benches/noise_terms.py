#!/usr/bin/env python3
"""Groups the .noise contributions that benches/noise.sp wrote (noise_terms.txt, in $SIGNOFF_DIR)
into the architecture's noise-budget terms, and prints each term's share of the output noise power
at 50 MHz as n_<term>_pct. The shares of all devices add to 100 %; a device that no term names is
counted under 'other'. Exits non-zero when a file or its 50 MHz row is missing."""
import os
import sys
from pathlib import Path

# Budget terms (architecture, "Noise at 50 MHz"). A drawn block is simulated extracted, where
# devices are renumbered (finger by finger), so a device's term comes from its block and its nets,
# read from the cells that signoff wrote beside the deck (cells.spice): (block, rule, term).
BLOCK_TERMS = {"xfol": "follower", "xcfb": "rz_switch", "xservo": "servo", "xbias": "bias",
               "xclamp": "clamp"}


def device_term(block, model, nets):
    """The budget term of one device card of block `block` (instance name below the top cell)."""
    if block == "xin":
        return "rbias1" if model == "rppd" and {"IN", "VB1"} <= set(nets) else "m1_load"
    if block == "xg2":
        if model == "rppd":
            return "r2"
        if nets[1] == "VBK":
            return "sink"   # MK, OUT1's DC sink: a current into OUT1 as R2's is
        return "m2" if nets[1] == "X" else "m5"
    return BLOCK_TERMS.get(block, "other")


def instance_terms(cells):
    """{'xdut.<block>.<device>': term} from cells.spice, through jortia's instances of each cell."""
    subckts, name = {}, None
    for line in cells.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            name = w[1]
            subckts[name] = []
        elif w[0].lower() == ".ends":
            name = None
        elif name and w[0][0] in "Xx":
            nets = [t for t in w[1:] if "=" not in t]
            subckts[name].append((w[0].lower(), nets[-1], nets[:-1]))
    blocks = {c: b for b, c in (("xin", "tia_input"), ("xg2", "tia_gain2"), ("xcfb", "tia_cfb"),
                                ("xfol", "tia_follower"), ("xservo", "tia_servo"), ("xbias", "tia_bias"),
                                ("xclamp", "tia_clamp"), ("xtrim", "tia_trim"), ("xkeep", "tia_keep"))}
    out = {}
    for cell, block in blocks.items():
        for inst, model, nets in subckts.get(cell, []):
            out[f"xdut.{block}.{inst}."] = device_term(block, model, nets)
    return out


def device_totals(header, row):
    """onoise_<device> columns that are a device's total (not one of its named sources)."""
    names = [h for h in header if h.startswith("onoise_") and h != "onoise_spectrum"]
    totals = {}
    for i, name in enumerate(header):
        if name not in names:
            continue
        # A device's sources are named <device>_<source>; keep only names no other name prefixes.
        if any(name.startswith(o + "_") for o in names if o != name):
            continue
        totals[name] = row[i] ** 2
    return totals


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_terms.txt"
    lines = path.read_text().split("\n")
    # Some OSDI noise sources carry spaces in their names ('..._body 1/f noise'): a token that does
    # not start a vector name belongs to the name before it.
    header = []
    for tok in lines[0].split():
        if tok.startswith(("onoise", "inoise", "frequency")) or not header:
            header.append(tok)
        else:
            header[-1] += " " + tok
    rows = [[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    if any(len(r) != len(header) for r in rows):
        sys.exit(f"noise_terms: {len(header)} names against {len(rows[0])} columns")
    f = [r[header.index("frequency")] for r in rows]
    row = rows[min(range(len(f)), key=lambda i: abs(f[i] - 50e6))]
    if abs(row[header.index("frequency")] - 50e6) > 1e3:
        sys.exit("noise_terms: no 50 MHz row")
    totals = device_totals(header, row)
    whole = sum(totals.values())
    if whole <= 0:
        sys.exit("noise_terms: no device noise")
    terms = instance_terms(path.with_name("cells.spice"))
    shares = {t: 0.0 for t in ("rbias1", "r2", "sink", "m1_load", "m5", "m2", "pd_rs", "other",
                               *BLOCK_TERMS.values())}
    for name, p in totals.items():
        key = name.split("_", 1)[1].split(".", 1)[-1] + "."
        term = next((t for k, t in terms.items() if key.startswith(k)), None)
        if term is None:
            term = "pd_rs" if name.startswith("onoise_rpd") else "other"
        shares[term] += p
    for t, p in sorted(shares.items(), key=lambda kv: -kv[1]):
        print(f"n_{t}_pct = {100 * p / whole:.2f}")


if __name__ == "__main__":
    main()
