#!/usr/bin/env python3
"""jortia stress bench (command bench `stress`, one run a corner): device voltages against the
kit's rating (design review R17; architecture, Device ratings).

The Process Specification rates sg13_hv MOS at |Vgs| <= 3.3 V (27 C) for L >= 0.6 um (NMOS) and
L >= 0.5 um (PMOS); the HV model card gives 3.3 V drain-source, and its safe-operating-area
parameters 3.0 V. The supply reaches 3.6 V.

At the point's corner ($SIGNOFF_HEADER: process, temperature, supply), the fixture
(benches/fixture.inc) around circuits/jortia.sp over the leaf cells ($SIGNOFF_NETLIST, the drawn
core extracted), at trim codes 0 (every switch off) and 15 (every TRIM pin on VDD), five cases:
  rest      the operating point, and 2 us of transient from it;
  pulse     80 uA, 5 ns (1 ns edges) at 50 ns, benches/pulse.sp's shape (which starts at 5 ns); 2 us;
  clamp     1 mA for 1 us at 1 us into the PD model, as benches/clamp.sp; 20 us after it;
  return    one 800 uA x 5 ns return at 1 us, as benches/overload.sp; 20 us after it;
  iref0     IREF absent (review R26: an SoC idles a channel by removing IREF), VDD at the corner's
            level, the input quiet: the operating point with IREF = 0 (where a long idle ends),
            and from the operating point with IREF, IREF falling from 50 uA to 0 in 1 us at 1 us
            and staying 0 for 200 us.
Every MOS instance is found by parsing the netlists (the leaf cells, Magic's per-finger devices
included, under the top's hierarchy and the fixture), and its terminals' nets are saved by their
flattened names. For each device the largest |Vgs|, |Vgd|, |Vgb| and |Vds| over time is taken.
Prints v_max_v (largest over every device, pair, case and code) and v_max_short_v (the same over
devices shorter than the specification's L: NMOS l < 0.6 um, PMOS l < 0.5 um); the log names the
device (instance, type, w, l, nets), pair, case and code of each, and the worst offenders. Also
prints v_max_iref_v, the same as v_max_v over the four cases with IREF present (not judged: the
datasheet's figure for operation, while the IREF-absent case is open).

Power-up (row device_voltage_powerup, review R26): the power bench's two ramps (VDD from 0 in 1 us
and in 1 ms, IREF final 20 us after VDD; the TRIM pins of code 15 follow VDD), each run until 150 us
after IREF is final. Prints powerup_over_us, the longest total time any device pair spends above 3.3 V in either ramp
at either code; the log names the device and says whether it is still above at the end, and the
largest voltage in the ramps (all devices, and those shorter than the specification's L).

Each deck, its log and its raw files are written into $SIGNOFF_DIR. Exits non-zero when a
simulation fails (an ngspice exit status, or a line that benches/ngshared.py's ERROR matches), a
netlist cannot be read or a vector is missing.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ngshared import ERROR  # noqa: E402

V_RATED = 3.3            # |Vgs| (Process Specification), Vds (HV card's header)
V_SHORT = 3.0            # the HV card's safe-operating-area parameters (SWSOA), for shorter devices
L_RATED = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}   # the specification rates 3.3 V from here
L_DEFAULT = {"sg13_hv_nmos": 0.34e-6, "sg13_hv_pmos": 0.28e-6}  # the kit subcircuits' own defaults
PAIRS = ("gs", "gd", "gb", "ds")
CODES = (0, 15)
SETTLE_US = 150.0        # power-up runs end this long after IREF is final (start-up takes 23-40 us)

# The kit's devices that are not MOS (its ngspice models' other subcircuits): no voltage of theirs
# is judged here.
KIT_OTHER = {"rppd", "rsil", "rhigh", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic",
             "sg13_hv_svaricap", "isolbox", "ntap1", "ptap1", "dantenna", "dpantenna", "ddnwpsub",
             "dpwdnw", "schottky_nbl1", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv",
             "diodevss_4kv", "bondpad", "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t",
             "npn13g2l_5t", "npn13g2v_5t", "pnpmpa"}
# MOS, or cells of MOS, that this bench does not rate (a 1.2 V device needs a rating of its own).
KIT_MOS_UNRATED = {"sg13_lv_nmos", "sg13_lv_pmos", "nmoscl_2", "nmoscl_4"}


class BenchError(RuntimeError):
    """A netlist, a simulation or a vector failed."""


# ---------------------------------------------------------------------------------------------
# Netlists

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix ('0.45u', '20u', '1e-6', '2.5meg'); no expressions."""
    m = _NUMBER.match(text.strip().lower())
    if not m:
        raise BenchError(f"not a number: '{text}'")
    return float(m[1]) * _SUFFIX.get(m[2] or "", 1.0)


def cards(text: str) -> list[str]:
    """Cards of a SPICE text, lower case (as ngspice reads them), continuations joined, comments
    (whole-line '*', trailing ';' or ' $ ') dropped, 'name = value' closed up to 'name=value'."""
    out: list[str] = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line.lower())
        if line.startswith("+"):
            if not out:
                raise BenchError(f"continuation with no card before it: '{line}'")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


@dataclass
class Instance:
    name: str             # as written, lower case: 'x0', 'xm2'
    nodes: list[str]
    model: str            # the subcircuit it calls
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)


def instance(card: str) -> Instance:
    """An 'X' card: nodes, the subcircuit's name (the last word without '='), its parameters."""
    words = card.split()
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3:
        raise BenchError(f"instance with no nodes: '{card}'")
    params = dict(w.split("=", 1) for w in words if "=" in w)
    return Instance(plain[0], plain[1:-1], plain[-1], params)


def read_netlist(text: str) -> tuple[dict[str, Subckt], list[Instance]]:
    """The subcircuits of a SPICE text by name, and its top-level 'X' instances. Any other element
    outside a subcircuit (sources, loads) is left out; an 'M' card is refused (the kit's MOS are
    subcircuits, and a bare one would go unrated)."""
    subckts: dict[str, Subckt] = {}
    top: list[Instance] = []
    current: Subckt | None = None
    for card in cards(text):
        word = card.split()[0]
        if word == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt: '{card}'")
            head = [w for w in card.split()[1:] if "=" not in w]
            current = Subckt(head[0], head[1:])
        elif word == ".ends":
            if current is None:
                raise BenchError("'.ends' with no .subckt")
            subckts[current.name] = current
            current = None
        elif word.startswith("x"):
            (current.instances if current else top).append(instance(card))
        elif word.startswith("m"):
            raise BenchError(f"a bare MOS card, which this bench does not rate: '{card}'")
    if current is not None:
        raise BenchError(f".subckt {current.name} has no .ends")
    return subckts, top


@dataclass
class Mos:
    name: str             # flattened instance name as ngspice makes it: 'xdut.xg2.x4'
    model: str            # 'sg13_hv_nmos' or 'sg13_hv_pmos'
    w: float              # m, as written on the instance (one finger of an extracted device)
    l: float              # m
    nets: tuple[str, str, str, str]    # d, g, s, b, flattened ('0' is ground)

    @property
    def kind(self) -> str:
        return "nmos" if self.model.endswith("nmos") else "pmos"

    @property
    def short(self) -> bool:
        """Shorter than the L at which the specification rates 3.3 V (0.6 um NMOS, 0.5 um PMOS)."""
        return self.l < L_RATED[self.model] - 1e-12

    def describe(self) -> str:
        d, g, s, b = self.nets
        return (f"{self.name} ({self.model} w={self.w * 1e6:.4g}u l={self.l * 1e6:.4g}u; "
                f"d={d} g={g} s={s} b={b})")


def net_name(node: str, prefix: str, ports: dict[str, str]) -> str:
    """The flattened name of a node seen inside the instance at prefix ('xdut.xg2.'): a port is
    its parent's net, ground is '0', any other node is prefix + node."""
    if node in ("0", "gnd"):
        return "0"
    if node in ports:
        return ports[node]
    return prefix + node


def flatten(top: list[Instance], subckts: dict[str, Subckt]) -> list[Mos]:
    """Every kit MOS under the top-level instances, with flattened names and nets."""
    found: list[Mos] = []

    def walk(instances: list[Instance], prefix: str, ports: dict[str, str], seen: tuple) -> None:
        for inst in instances:
            nets = [net_name(n, prefix, ports) for n in inst.nodes]
            path = prefix + inst.name
            if inst.model in L_RATED:
                if len(nets) != 4:
                    raise BenchError(f"{path}: {inst.model} with {len(nets)} nodes")
                p = inst.params
                l = spice_number(p["l"]) if "l" in p else L_DEFAULT[inst.model]
                w = spice_number(p["w"]) if "w" in p else float("nan")
                found.append(Mos(path, inst.model, w, l, tuple(nets)))
            elif inst.model in subckts:
                if inst.model in seen:
                    raise BenchError(f"{path}: {inst.model} instantiates itself")
                sub = subckts[inst.model]
                if len(nets) != len(sub.ports):
                    raise BenchError(f"{path}: {len(nets)} nodes for {inst.model}'s "
                                     f"{len(sub.ports)} ports")
                walk(sub.instances, path + ".", dict(zip(sub.ports, nets)), seen + (inst.model,))
            elif inst.model in KIT_MOS_UNRATED:
                raise BenchError(f"{path}: {inst.model} has no rating in this bench")
            elif inst.model not in KIT_OTHER:
                raise BenchError(f"{path}: unknown subcircuit {inst.model}")

    walk(top, "", {}, ())
    if not found:
        raise BenchError("no MOS found under the fixture")
    return found


def with_includes(path: Path, depth: int = 0) -> str:
    """A SPICE file's text with each '.include' / '.inc' line replaced by the file it names (a
    relative path from the including file's folder), as ngspice reads it."""
    if depth > 10:
        raise BenchError(f"{path}: includes nested too deep")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            out.append(with_includes((path.parent / name).resolve(), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def devices(netlist: str, top_cell: str, fixture: str) -> list[Mos]:
    """The MOS of the fixture around the top cell over the leaf cells (three SPICE texts, their
    includes expanded: with_includes)."""
    subckts, _ = read_netlist(netlist)
    top_subckts, _ = read_netlist(top_cell)
    subckts.update(top_subckts)
    _, top = read_netlist(fixture)
    return flatten(top, subckts)


def nets_of(mos: list[Mos]) -> list[str]:
    """The nets to save: every MOS terminal's, ground left out."""
    return sorted({n for m in mos for n in m.nets if n != "0"})


# ---------------------------------------------------------------------------------------------
# Simulation results

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """An ngspice binary raw file of real data: {name: values}; node voltages under the net's
    name ('v(xdut.x)' and 'xdut.x' both become 'xdut.x'), the scale under its own ('time')."""
    if not path.exists():
        raise BenchError(f"{path.name}: not written")
    data = path.read_bytes()
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise BenchError(f"{path.name}: not a binary raw file")
    head = data[:cut].decode(errors="replace").splitlines()
    nvars = npoints = None
    names: list[str] = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise BenchError(f"{path.name}: complex data")
        elif line.startswith("Variables:"):
            names = [ln.split()[1].lower() for ln in head[i + 1:i + 1 + (nvars or 0)]]
    if not nvars or npoints is None or len(names) != nvars:
        raise BenchError(f"{path.name}: unreadable header")
    values = np.frombuffer(data[cut + 8:], dtype="<f8")
    if values.size < nvars * npoints or npoints == 0:
        raise BenchError(f"{path.name}: {values.size} values for {npoints} points of {nvars}")
    values = values[:nvars * npoints].reshape(npoints, nvars)
    out = {}
    for k, name in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", name)
        out[m[1] if m else name] = values[:, k]
    return out


def pair_voltage(v: dict[str, np.ndarray], mos: Mos, pair: str) -> np.ndarray:
    """|V(a) - V(b)| of a pair ('gs', 'gd', 'gb', 'ds') over the points of a run."""
    idx = {"d": 0, "g": 1, "s": 2, "b": 3}
    a, b = (mos.nets[idx[pair[0]]], mos.nets[idx[pair[1]]])
    ref = next(iter(v.values()))
    va = np.zeros_like(ref) if a == "0" else v[a]
    vb = np.zeros_like(ref) if b == "0" else v[b]
    return np.abs(va - vb)


def time_above(t: np.ndarray, y: np.ndarray, limit: float) -> float:
    """Total time y spends above limit, crossings interpolated linearly between points."""
    if t.size < 2:
        return 0.0
    y0, y1, dt = y[:-1], y[1:], np.diff(t)
    a0, a1 = y0 > limit, y1 > limit
    part = np.where(a0 & a1, 1.0, 0.0)
    one = a0 ^ a1
    hi, lo = np.maximum(y0, y1), np.minimum(y0, y1)
    part = np.where(one, (hi - limit) / np.where(hi > lo, hi - lo, 1.0), part)
    return float(np.sum(part * dt))


@dataclass
class Peak:
    value: float
    mos: Mos
    pair: str
    case: str
    code: int
    time: float           # s; nan for an operating point

    def text(self) -> str:
        when = "at the operating point" if np.isnan(self.time) else f"at {self.time * 1e6:.4g} us"
        return (f"{self.value:.4f} V |V{self.pair}| of {self.mos.describe()}, case {self.case}, "
                f"code {self.code}, {when}")


def peaks(v: dict[str, np.ndarray], mos: list[Mos], case: str, code: int) -> list[Peak]:
    """Each device's largest value of each pair in one run."""
    missing = [n for n in nets_of(mos) if n not in v]
    if missing:
        raise BenchError(f"{case}, code {code}: no vector for {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    t = v.get("time")
    out = []
    for m in mos:
        for pair in PAIRS:
            y = pair_voltage(v, m, pair)
            k = int(np.argmax(y))
            out.append(Peak(float(y[k]), m, pair, case, code,
                            float(t[k]) if t is not None else float("nan")))
    return out


def worst(items: list[Peak]) -> Peak | None:
    return max(items, key=lambda p: p.value) if items else None


def device_key(mos: Mos) -> tuple:
    """Fingers of one device (an extracted device is one instance a finger, drain and source
    either way round) share this key."""
    d, g, s, b = mos.nets
    return (mos.model, mos.w, mos.l, g, b, tuple(sorted((d, s))))


def offenders(items: list[Peak], count: int = 10, above: float = -1.0) -> list[tuple[Peak, int]]:
    """The devices with the largest peaks, one line a device (its worst pair, case and code), its
    fingers (device_key) counted on that line: [(peak, fingers)], largest first, at most count of
    them, and only those above `above`."""
    best: dict[tuple, Peak] = {}
    fingers: dict[tuple, set] = {}
    for p in items:
        key = device_key(p.mos)
        fingers.setdefault(key, set()).add(p.mos.name)
        if key not in best or p.value > best[key].value:
            best[key] = p
    ranked = sorted(best.items(), key=lambda kv: (-kv[1].value, kv[1].mos.name))
    return [(p, len(fingers[key])) for key, p in ranked if p.value > above][:count]


def offender_line(p: Peak, fingers: int) -> str:
    return "  " + p.text() + (f" [one of {fingers} fingers alike]" if fingers > 1 else "")


# ---------------------------------------------------------------------------------------------
# Decks and runs

# The cases: (name, the current into the PD node, the transient). Time steps: at most 10-20 ns;
# the kit's models under gear and reltol 1e-4 take 0.02-0.3 ns steps through the input's edges.
CASES = [
    ("rest", "0 0 1 0", "tran 10n 2u 0 20n"),
    ("pulse", "0 0 0.05u 0 0.051u 80u 0.055u 80u 0.056u 0", "tran 1n 2u 0 10n"),
    ("clamp", "0 0 1u 0 1.001u 1m 2u 1m 2.001u 0", "tran 1n 22u 0 20n"),
    ("return", "0 0 1u 0 1.001u 800u 1.005u 800u 1.006u 0", "tran 1n 21u 0 10n"),
]
# IREF absent (R26): (name, IREF's waveform, the transient), the input quiet; the last case of a
# case deck (IREF stays altered), its operating point with IREF = 0 after the transient. Steps of
# at most 500 ns: the peaks agreed within 0.2 mV with 200 ns and 1 us (fast_hot, one run each).
IDLE = ("iref0", "0 50u 1u 50u 2u 0", "tran 10n 202u 0 500n")


def deck_text(header: str, netlist: str, save: list[str], control: str) -> str:
    return "\n".join([
        "* jortia stress: header, leaf cells, top, fixture",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'jortia.sp'}",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        "ICASE 0 pd pwl(0 0 1 0)",
        ".control",
        "set filetype=binary",
        "save " + " ".join(f"v({n})" for n in save),
        control,
        ".endc",
        ".end", ""])


def code_control(code: int) -> str:
    """Operating point and the five cases at one trim code; one raw file each (two for iref0)."""
    lines = [f"alter @vt{b}[dc] = {(code >> b) & 1} * @vdd[dc]" for b in range(4)]
    lines += ["op", f"write c{code}_op.raw"]
    for name, source, tran in CASES:
        lines += [f"alter @icase[pwl] = [ {source} ]", tran, f"write c{code}_{name}.raw"]
    name, iref, tran = IDLE
    lines += ["alter @icase[pwl] = [ 0 0 1 0 ]", f"alter @iref[pwl] = [ {iref} ]", tran,
              f"write c{code}_{name}.raw", "alter @iref[dc] = 0", "op", f"write c{code}_{name}_op.raw"]
    return "\n".join(lines)


# Power-up, as benches/power.sp: (name, VDD's rise time from 0, the transient with its end left
# open). IREF's 1 us edge ends 20 us after VDD is final; each run ends SETTLE_US after that. Time
# steps of at most 20 ns and 500 ns (the slow ramp moves 1.8 mV in 500 ns). The fast ramp stopped
# with 'Timestep too small' at fast_cold, code 15, 11-12 us after IREF, as X fell back and M2 took
# M5's current from the keeper: at 100 ns steps (notes F27), and at 50 ns once RCX changed (F29);
# 20 ns passed that edge both times.
RAMPS = [("ramp_1us", 1e-6, "tran 10n {end} 0 20n"),
         ("ramp_1ms", 1e-3, "tran 10n {end} 0 500n")]


def powerup_control(code: int) -> str:
    lines = ["let vfin = @vdd[dc]"]
    for name, ramp, tran in RAMPS:
        iref_end = ramp + 20e-6
        end = iref_end + SETTLE_US * 1e-6
        lines += [f"alter @vdd[pwl] = [ 0 0 {ramp!r} $&vfin ]",
                  f"alter @iref[pwl] = [ 0 0 {iref_end - 1e-6!r} 0 {iref_end!r} 50u ]"]
        # The TRIM pins of code 15 come from the same supply (the SoC's fuses): they ramp with VDD.
        for b in range(4):
            if (code >> b) & 1:
                lines.append(f"alter @vt{b}[pwl] = [ 0 0 {ramp!r} $&vfin ]")
            else:
                lines.append(f"alter @vt{b}[dc] = 0")
        lines += [tran.format(end=repr(end)), f"write p{code}_{name}.raw"]
    return "\n".join(lines)


class Runner:
    def __init__(self, folder: Path):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.env = dict(os.environ)

    def run(self, name: str, save: list[str], control: str) -> None:
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(self.header, self.netlist, save, control))
        start = time.monotonic()
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.env,
                             capture_output=True, text=True)
        log = out.stdout + out.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = ERROR.search(log)
        if out.returncode or bad:
            raise BenchError(f"{name}: ngspice failed (exit {out.returncode})"
                             + (f": '{bad.group(0).strip()}'" if bad else "") + f"; see {name}.log")
        print(f"{name}: ngspice took {time.monotonic() - start:.1f} s")


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        mos = devices(with_includes(Path(os.environ["SIGNOFF_NETLIST"])),
                      with_includes(ROOT / "circuits" / "jortia.sp"),
                      with_includes(ROOT / "benches" / "fixture.inc"))
        save = nets_of(mos)
        print(f"stress: {len(mos)} MOS instances ({sum(m.short for m in mos)} shorter than the specification's L), "
              f"{len(save)} nets saved; corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
              f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
        runner = Runner(folder)
        # The four decks (cases and power-up, codes 0 and 15) are independent: one ngspice process
        # each, at once, so that the bench's time is its longest deck's (each deck one thread). iref0
        # rides in the case decks: a deck of its own would be a fifth process on a shared machine.
        decks = [(f"stress_c{code}", code_control(code)) for code in CODES] + \
                [(f"stress_p{code}", powerup_control(code)) for code in CODES]
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            for job in [pool.submit(runner.run, name, save, control) for name, control in decks]:
                job.result()  # re-raises a deck's BenchError
        found: list[Peak] = []
        for code in CODES:
            found += peaks(read_raw(folder / f"c{code}_op.raw"), mos, "rest", code)
            for name, *_ in CASES + [IDLE]:
                found += peaks(read_raw(folder / f"c{code}_{name}.raw"), mos, name, code)
            found += peaks(read_raw(folder / f"c{code}_{IDLE[0]}_op.raw"), mos, IDLE[0], code)
        over: list[tuple[float, Mos, str, str, int, bool]] = []
        ramp_peaks: list[Peak] = []
        for code in CODES:
            for name, *_ in RAMPS:
                v = read_raw(folder / f"p{code}_{name}.raw")
                missing = [n for n in save if n not in v]
                if missing or "time" not in v:
                    raise BenchError(f"{name}, code {code}: no vector for {(missing or ['time'])[0]}")
                ramp_peaks += peaks(v, mos, name, code)
                for m in mos:
                    for pair in PAIRS:
                        y = pair_voltage(v, m, pair)
                        over.append((time_above(v["time"], y, V_RATED), m, pair, name, code,
                                     bool(y[-1] > V_RATED)))
    except (BenchError, OSError, KeyError) as exc:
        print(f"stress bench failed: {exc}", file=sys.stderr)
        return 1

    top = worst(found)
    found_short = [p for p in found if p.mos.short]
    top_short = worst(found_short)
    print(f"largest: {top.text()}")
    print("largest, devices shorter than the specification's L: "
          + (top_short.text() if top_short else "none (no such device)"))
    print("worst of each case and code:")
    for code in CODES:
        for case in [c[0] for c in CASES + [IDLE]]:
            print(f"  {worst([q for q in found if q.case == case and q.code == code]).text()}")
    n_over = len(offenders(found, 10 ** 6, V_RATED))
    print(f"devices over {V_RATED} V: {n_over}; the largest 10 (a device's worst pair, case and code):")
    for p, n in offenders(found):
        print(offender_line(p, n) + ("  (short)" if p.mos.short else ""))
    n_short = len(offenders(found_short, 10 ** 6, V_SHORT))
    print(f"devices shorter than the specification's L over {V_SHORT} V: {n_short}; the largest 5:")
    for p, n in offenders(found_short, 5):
        print(offender_line(p, n))
    print(f"power-up: the devices longest above {V_RATED} V (a device's longest pair, "
          "ramp and code; total time over the run):")
    longest: dict[tuple, tuple] = {}
    for o in over:
        key = device_key(o[1])
        if key not in longest or o[0] > longest[key][0]:
            longest[key] = o
    ranked = sorted(longest.values(), key=lambda o: (-o[0], o[1].name))
    for secs, m, pair, ramp, code, at_end in [o for o in ranked if o[0] > 0][:5]:
        print(f"  {secs * 1e6:.4g} us |V{pair}| of {m.describe()}, {ramp}, code {code}"
              + (", still above at the end of the run (at rest)" if at_end else ""))
    back = [o for o in ranked if not o[5] and o[0] > 0]
    if back:
        secs, m, pair, ramp, code, _ = back[0]
        print(f"  the longest of those back under {V_RATED} V by the end: {secs * 1e6:.4g} us |V{pair}| "
              f"of {m.describe()}, {ramp}, code {code}")
    ramp_short = worst([p for p in ramp_peaks if p.mos.short])
    print(f"  largest in the ramps: {worst(ramp_peaks).text()}")
    print("  largest in the ramps, devices shorter than the specification's L: "
          + (ramp_short.text() if ramp_short else "none (no such device)"))
    powerup = ranked[0][0] if ranked else 0.0

    present = worst([p for p in found if p.case != IDLE[0]])
    print(f"largest with IREF present: {present.text()}")
    print(f"v_max_v = {top.value:.5g}")
    print(f"v_max_iref_v = {present.value:.5g}")
    print(f"v_max_short_v = {top_short.value if top_short else 0.0:.5g}")
    print(f"powerup_over_us = {powerup * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
