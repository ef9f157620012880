#!/usr/bin/env python3
"""Groups the .noise contributions that benches/noise.sp wrote (noise_terms.txt, in $SIGNOFF_DIR)
into the architecture's noise-budget terms, and prints each term's share of the output noise power
at 50 MHz as n_<term>_pct. The shares of all devices add to 100 %; a device that no term names is
counted under 'other'. Exits non-zero when the file or its 50 MHz row is missing."""
import os
import sys
from pathlib import Path

# Budget terms (architecture, "Noise at 50 MHz") by instance path below the top cell.
TERMS = [
    ("rbias1", ("xin.xrb1.",)),
    ("r2", ("xg2.xr2.",)),
    ("m1_load", ("xin.xm1.", "xin.xm1c.", "xin.xmpx.", "xin.xrsx.", "xin.xrl.")),
    ("m5", ("xg2.xm5.", "xg2.xm5c.")),
    ("m2", ("xg2.xm2.",)),
    ("follower", ("xfol.",)),
    ("rz_switch", ("xcfb.",)),
    ("servo", ("xservo.",)),
    ("bias", ("xbias.",)),
    ("pd_rs", ("onoise_rpd",)),
]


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
    shares = {t: 0.0 for t, _ in TERMS}
    shares["other"] = 0.0
    for name, p in totals.items():
        term = next((t for t, keys in TERMS if any(k in name for k in keys)), "other")
        shares[term] += p
    for t, p in sorted(shares.items(), key=lambda kv: -kv[1]):
        print(f"n_{t}_pct = {100 * p / whole:.2f}")


if __name__ == "__main__":
    main()
