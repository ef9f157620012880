"""ngspice outside signoff, with the kit's models at one corner: for the generators that write
committed files (trim/constants.py, the plots in doc/). signoff's benches do not use this."""
import os
import re
import subprocess
from pathlib import Path

from benches.ngshared import ERROR

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ["tia_bias", "tia_servo", "tia_input", "tia_gain2", "tia_cfb", "tia_follower", "tia_clamp", "tia_trim", "tia_keep", "jortia"]


# The drawn core, as `signoff extract` writes it (build/extracted/CELL.spice; make constants).
DRAWN = ["tia_input", "tia_gain2", "tia_cfb"]


def cell_file(cell, extracted):
    if extracted and cell in DRAWN:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path}: run `signoff extract signoff/{cell}.toml {cell}` first")
        return path
    return ROOT / "circuits" / f"{cell}.sp"


def header(temp=27, vdd=3.3, process="tt", res="typ", cap="typ", extracted=False):
    """Models of one corner, the options of signoff/jortia.toml, and every block (the drawn core
    extracted when `extracted`)."""
    m = KIT / "models"
    return (f".lib {m}/cornerMOShv.lib mos_{process}\n.lib {m}/cornerRES.lib res_{res}\n"
            f".lib {m}/cornerCAP.lib cap_{cap}\n.lib {m}/cornerDIO.lib dio_{process}\n"
            f".option method=gear reltol=1e-4 rshunt=1e12\n.temp {temp}\n.param vdd={vdd}\n"
            + "".join(f".include {cell_file(c, extracted)}\n" for c in CELLS))


def run(deck: str, folder: Path, osdi=()) -> str:
    """Runs a deck in folder with the kit's OSDI models (and the files in osdi) loaded; raises on
    any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {p}\n" for p in [*sorted((KIT / "osdi").glob("*.osdi")),
                                                                *osdi]))
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2"))
    log = out.stdout + out.stderr
    if out.returncode or ERROR.search(log):
        raise RuntimeError("ngspice failed:\n" + log[-3000:])
    return log


def values(log: str) -> dict:
    """Every 'name = number' line of a log."""
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}


def trim_bits(code: int, vdd: float = 3.3) -> str:
    """Control lines that set TRIM3..0 of the bench fixture to code."""
    return "\n".join(f"alter @vt{b}[dc] = {((code >> b) & 1) * vdd}" for b in range(4))
