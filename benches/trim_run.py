#!/usr/bin/env python3
"""jortia trim bench (command bench, one ngspice session a run).

At 27 C and 3.3 V, with the point's process and mismatch, the production trim entry point
(trim.production.production_trim, with its defaults: what a tester runs) measures |Z_T| at 10 MHz
through the transistors, chooses the code and refines it, and prints its report; the code is then
held and |Z_T| at 10 MHz is measured at the point's supply and temperature ($SIGNOFF_VDD,
$SIGNOFF_TEMP). Prints rt_kohm, code (the production code), r_mid_kohm and trim_kohm (the gain at
the trim point). Exits non-zero when a simulation fails or the part is rejected (no code).
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ngshared import Ngspice, NgspiceError  # noqa: E402
from trim.production import production_trim  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27.0, 3.3


def deck(folder: Path) -> Path:
    lines = ["* jortia trim: header, leaf cells, top, fixture",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'circuits' / 'jortia.sp'}",
             f".include {ROOT / 'benches' / 'fixture.inc'}",
             ".end"]
    path = folder / "trim.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


class Bench:
    def __init__(self, ng: Ngspice):
        self.ng = ng

    def point(self, vdd: float, temp: float) -> None:
        """Supply and temperature for the next analyses (the mismatch draw is kept)."""
        self.ng.cmd(f"alterparam vdd = {vdd}")
        self.ng.cmd("reset")
        self.ng.cmd(f"option temp = {temp}")

    def rt10(self, code: int) -> float:
        """|Z_T| at 10 MHz in kOhm with TRIM3..0 = code."""
        for bit in range(4):
            self.ng.cmd(f"alter @vt{bit}[dc] = {(code >> bit) & 1} * @vdd[dc]")
        self.ng.cmd("op")
        self.ng.cmd("ac lin 1 10meg 10meg")
        self.ng.cmd("let rt10 = mag(v(out))/1e3")
        return self.ng.real("rt10")[0]


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    ng = Ngspice()
    bench = Bench(ng)
    try:
        # The shared library does not read the start-up file that signoff writes for ngspice
        # (OSDI models, one thread): run its lines as commands first.
        init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        for line in init.read_text().splitlines():
            if line.strip() and not line.startswith("*"):
                ng.cmd(line)
        ng.cmd(f"source {deck(folder)}")
        print(f"trim step at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
        bench.point(TRIM_VDD, TRIM_TEMP)
        code, report = production_trim(bench.rt10)
        print(f"trim steps (code, kOhm): {report.steps}")
        print(report.text())
        if code is None:
            print(f"trim bench failed: part rejected, no code: {report.error_type}: {report.message}",
                  file=sys.stderr)
            return 1
        print(f"check at {temp:g} C and {vdd:g} V, code held")
        bench.point(vdd, temp)
        rt = bench.rt10(code)
    except NgspiceError as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"r_mid_kohm = {report.r_mid_kohm:.5g}")
    print(f"trim_kohm = {report.rt_kohm:.5g}")
    print(f"code = {code}")
    print(f"rt_kohm = {rt:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
