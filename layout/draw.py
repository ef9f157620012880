#!/usr/bin/env python3
"""jortia layout: draws the input stage (tia_input), the second stage (tia_gain2) and the C1/C2 trim
array (tia_cfb), one block a run, from the IHP kit's PCells (library SG13_dev) with klayout.db.

Run: $PYTHON_EXE layout/draw.py CELL [PNG]   writes build/gds/CELL.gds (never committed), and a
picture of it for doc/ when PNG is given.
"""
import atexit
import importlib.util
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT_PY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PY), str(KLAYOUT_PY / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
# The kit's PCell library writes and removes fixed file names in the temporary folder when it loads:
# two runs at once (signoff's fault builds) clash there, so each run has a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="jortia-draw-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = Path(__file__).resolve().parent.parent
LAYER = {"GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Metal3": 30, "Metal4": 50,
         "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134, "NWell": 31}   # drawn on purpose 0
LABEL = 25  # IHP's label purpose: port names on metal


# ---- shared helpers (um throughout) -------------------------------------------------------------
def pcell(ly, top, name, x, y, rot=0, **given):
    """Place the kit's PCell `name` with its origin at (x, y), rotated by rot degrees. Every parameter
    of the declaration is passed: the declaration's default unless given; strings ('9.08u') but
    for the integer ones (via counts). Returns the PCell's own cell."""
    decl = db.Library.library_by_name("SG13_dev").layout().pcell_declaration(name)
    params = {p.name: (int if p.type == p.TypeInt else str)(given.get(p.name, p.default))
              for p in decl.get_parameters()}
    assert set(given) <= set(params), f"{name}: unknown parameters {set(given) - set(params)}"
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        sys.exit(f"{name} {given}: the PCell drew nothing")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, False, x, y)))
    return cell


def box(ly, top, layer, x1, y1, x2, y2):
    """A rectangle on a drawing layer, corners in any order."""
    top.shapes(ly.layer(LAYER[layer], 0)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(ly, top, layer, points, w):
    """A Manhattan wire of width w through points [(x, y), ...], square ends half a width beyond."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(ly, top, layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def via(ly, top, x, y, bottom, upper, n=1):
    """The kit's via_stack centred at (x, y), from layer bottom up to layer upper, n x n cuts."""
    pcell(ly, top, "via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=n, vn_rows=n)


def label(ly, top, layer, x, y, text):
    """A port name on metal, in the top cell."""
    top.shapes(ly.layer(LAYER[layer], LABEL)).insert(db.DText(text, db.DTrans(x, y)))


def write(ly, top):
    out = ROOT / "build" / "gds" / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    bb = top.dbbox()
    print(f"wrote {out.relative_to(ROOT)} ({bb.width():.1f} x {bb.height():.1f} um)")


def picture(gds, png, size=800):
    """A PNG of a written block in the kit's layer colours (for doc/), size pixels on its long side."""
    import klayout.lay as lay
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_PY.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    bb = view.cellview(0).layout().top_cell().dbbox().enlarged(10, 3)
    view.zoom_box(bb)
    scale = size / max(bb.width(), bb.height())
    view.save_image(str(png), round(bb.width() * scale), round(bb.height() * scale))
    print(f"wrote {png}")


def load(path):
    """A project script as a module (for the sizes of its netlist generator)."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def um(value):
    """'9.08u' -> 9.08"""
    return float(value.rstrip("u"))


# ---- the stages' helpers --------------------------------------------------------------------------
# Plan of tia_input and tia_gain2: devices in one row on y = 0; a MOS's source/drain strips alternate
# between a Metal1 bus above (A, the outer strips) and one below (B); its gate fingers meet in a poly
# bar under the device, contacted between the B strips and strapped in Metal2. Each terminal leaves on
# a Metal2 riser, up or down, to its net's Metal3 track above or below the row; a net with tracks on
# both sides is joined by a Metal2 riser left of the row. Ports are labelled on their Metal3 track.
def shapes_of(ly, cell, layer, x, y):
    """Boxes (um, placed at x, y) of one layer of a PCell, sorted by x."""
    li = ly.layer(LAYER[layer], 0)
    out = [s.dbox.moved(x, y) for s in cell.shapes(li).each() if s.is_box()]
    return sorted(out, key=lambda b: (b.left, b.bottom))


def mos(ly, top, pins, kind, x, y, w, l, ng, a, b, g, bus=1.0):
    """A multi-finger nmosHV/pmosHV at (x, y): even strips (outer) on net a via a Metal1 bus above,
    odd strips on net b via a bus below, gates on g through a poly bar and a Metal2 strap. Appends
    its pins (net, x, y, layer, 'up'|'down') and returns the PCell and its strips."""
    ws = w / ng
    cell = pcell(ly, top, kind, x, y, w=f"{w:g}u", ws=f"{ws:g}u", l=f"{l:g}u", ng=str(ng))
    strips = [s for s in shapes_of(ly, cell, "Metal1", x, y) if abs(s.height() - ws) < 1e-3]
    polys = [s for s in shapes_of(ly, cell, "GatPoly", x, y) if s.height() > ws]
    top_y, bot_y = y + ws + 0.5, y - 0.9
    for i, s in enumerate(strips):
        if i % 2 == 0:
            box(ly, top, "Metal1", s.left, s.top, s.right, top_y)
        else:
            box(ly, top, "Metal1", s.left, s.bottom, s.right, bot_y)
    box(ly, top, "Metal1", strips[0].left, top_y, strips[-1].right, top_y + bus)
    box(ly, top, "Metal1", strips[1].left, bot_y, strips[-2].right, bot_y - bus)
    box(ly, top, "GatPoly", polys[0].left, y - 0.51, polys[-1].right, y - 0.18)
    pads = [(s.left + s.right) / 2 for s in strips[2:-1:2]]
    for xc in pads:  # poly contact + via1 between the B strips
        box(ly, top, "Cont", xc - 0.08, y - 0.44, xc + 0.08, y - 0.28)
        box(ly, top, "Metal1", xc - 0.145, y - 0.6, xc + 0.145, y - 0.25)
        box(ly, top, "Via1", xc - 0.095, y - 0.52, xc + 0.095, y - 0.33)
    box(ly, top, "Metal2", pads[0] - 0.2, y - 0.6, pads[-1] + 0.2, y - 0.25)
    xm = (strips[0].left + strips[-1].right) / 2
    pins += [(a, xm, top_y + bus / 2, "Metal1", "up"), (b, xm, bot_y - bus / 2, "Metal1", "down"),
             (g, pads[0], y - 0.425, "Metal2", "down")]
    return cell, strips


def dummy(ly, top, kind, x_dev, strips, y, ws, l, side, tap):
    """A one-finger dummy sharing the outer strip of a device placed at x_dev (side +1: right,
    -1: left); its gate and far strip tied by Metal1 to the substrate tap `tap` (its Metal1 box)."""
    pitch = strips[1].left - strips[0].left
    x = x_dev + (len(strips) - 1) * pitch if side > 0 else x_dev - pitch
    cell = pcell(ly, top, kind, x, y, w=f"{ws:g}u", ws=f"{ws:g}u", l=f"{l:g}u", ng="1")
    s = [q for q in shapes_of(ly, cell, "Metal1", x, y) if abs(q.height() - ws) < 1e-3]
    far = s[1] if side > 0 else s[0]
    p = shapes_of(ly, cell, "GatPoly", x, y)[0]
    pc = (p.left + p.right) / 2
    box(ly, top, "GatPoly", p.left, y - 0.9, p.right, y - 0.18)
    box(ly, top, "Cont", pc - 0.08, y - 0.75, pc + 0.08, y - 0.59)
    box(ly, top, "Metal1", far.left, y, far.right, y - 0.9)
    box(ly, top, "Metal1", min(pc - 0.15, tap.left), y - 0.5, max(pc + 0.15, tap.right), y - 0.9)
    box(ly, top, "Metal1", tap.left, tap.bottom, tap.right, y - 0.5)


def tap(ly, top, pins, kind, x, y, length, net):
    """A 1 um wide ptap1/ntap1 column (1 um: NBL.a) with a pin down to `net`; returns its Metal1."""
    cell = pcell(ly, top, kind, x, y, w="1u", l=f"{length:g}u")
    m1 = shapes_of(ly, cell, "Metal1", x, y)[0]
    pins.append((net, (m1.left + m1.right) / 2, m1.bottom + 0.3, "Metal1", "down"))
    return m1


def rppd(ly, top, pins, x, y, w, l, bottom, upper):
    """A straight rppd bar (b = 0), body along y; Metal1 heads below and above."""
    cell = pcell(ly, top, "rppd", x, y, w=f"{w:g}u", l=f"{l:g}u", b="0", R=f"{260 * l / w:g}",
                 Calculate="R")
    heads = shapes_of(ly, cell, "Metal1", x, y)
    heads = sorted({(h.left, h.bottom, h.right, h.top) for h in heads}, key=lambda h: h[1])
    xc = x + w / 2
    pins += [(bottom, xc, (heads[0][1] + heads[0][3]) / 2, "Metal1", "down"),
             (upper, xc, (heads[-1][1] + heads[-1][3]) / 2, "Metal1", "up")]


def cmim(ly, top, pins, x, y, side, plate_top, plate_bottom):
    """A square cap_cmim with a TopMetal1 tab up (top plate, its first port) and a Metal5 tab down."""
    pcell(ly, top, "cmim", x, y, w=f"{side:g}u", l=f"{side:g}u",
          C=f"{1.5e-3 * side * side * 1e-12:.4g}")
    xc = x + side / 2
    box(ly, top, "TopMetal1", xc - 1.5, y + side - 2.0, xc + 1.5, y + side + 4.2)
    box(ly, top, "Metal5", xc - 1.5, y - 0.6, xc + 1.5, y - 4.5)
    pins += [(plate_top, xc, y + side + 3.0, "TopMetal1", "up"),
             (plate_bottom, xc, y - 3.3, "Metal5", "down")]


def route(ly, top, pins, ports, x0, x1, y_up, y_down, pitch=2.4, width=1.2):
    """Joins the pins net by net: Metal2 risers to Metal3 tracks above (y_up...) or below
    (y_down...), tracks on both sides joined left of x0; labels the ports on their tracks."""
    nets = {"up": [], "down": []}
    for net, *_, side in pins:
        if net not in nets[side]:
            nets[side].append(net)
    track = {}
    for side, sign, y0 in (("up", 1, y_up), ("down", -1, y_down)):
        for k, net in enumerate(nets[side]):
            track[net, side] = y0 + sign * k * pitch
    both = [n for n in nets["up"] if n in nets["down"]]
    xr = {n: x0 - 2.0 - k * pitch for k, n in enumerate(both)}
    for (net, side), yt in track.items():
        left = xr.get(net, x0)
        box(ly, top, "Metal3", left - width / 2, yt - width / 2, x1, yt + width / 2)
    for net in both:
        ya, yb = track[net, "up"], track[net, "down"]
        box(ly, top, "Metal2", xr[net] - width / 2, yb, xr[net] + width / 2, ya)
        via(ly, top, xr[net], ya, "Metal2", "Metal3", 2)
        via(ly, top, xr[net], yb, "Metal2", "Metal3", 2)
    for net, x, y, layer, side in pins:
        yt = track[net, side]
        if layer in ("Metal5", "TopMetal1"):
            via(ly, top, x, y, "Metal2", layer, 2)
        elif layer == "Metal1":
            via(ly, top, x, y, "Metal1", "Metal2")
        box(ly, top, "Metal2", x - 0.25, y, x + 0.25, yt)
        via(ly, top, x, yt, "Metal2", "Metal3")
    for net in ports:
        yt = track.get((net, "up"), track.get((net, "down")))
        label(ly, top, "Metal3", x1 - 1.5, yt, net)


# Every n-well drawn, with its net: (cell, net, width, height) in um. An n-well's junction to the
# substrate is in no extracted netlist; layout/wells.py sizes the top's stand-in for it from these.
WELLS = []


def pmos_in_well(ly, top, pins, x, dev, well, a, b, g):
    """A pmosHV (dict w, l, ng) at x in an n-well of its own on net `well`, tapped along its whole
    length; returns the well's right edge."""
    ws = dev["w"] / dev["ng"]
    tn = tap(ly, top, pins, "ntap1", x, 0, ws, well)
    _, s = mos(ly, top, pins, "pmosHV", x + 2.5, 0, dev["w"], dev["l"], dev["ng"], a, b, g, bus=1.5)
    # well ties along the whole device: one row on the A bus (= bulk)
    # and one under the B bus, tied through the well only (LU.a: 20 um from the top row)
    for yt in (ws + 1.74, -3.9):
        pcell(ly, top, "ntap1", s[0].left, yt, w=f"{s[-1].right - s[0].left:.2f}u", l="1u")
    x1, y1, x2, y2 = tn.left - 0.5, -4.4, s[-1].right + 0.62, ws + 3.24
    box(ly, top, "NWell", x1, y1, x2, y2)
    WELLS.append((top.name, well, round(x2 - x1, 3), round(y2 - y1, 3)))
    return x2


def row_extent(top):
    bb = top.dbbox()
    return bb.left, bb.right, bb.bottom, bb.top


# ---- blocks -------------------------------------------------------------------------------------
def tia_input(ly):
    """The input stage: M1 between dummies, its cascode M1C, MPX in its n-well, four rppd and C_X."""
    # sizes (um) as circuits/tia_input.sp
    M1 = dict(w=240, l=0.45, ng=24)     # and M1C, its cascode
    MPX = dict(w=120, l=1.0, ng=12)
    RSX, RL, RB1, RCX = (4, 7.7), (1, 76), (1, 76), (10, 5)   # (w, l) rppd
    CX = 47.1                           # cap_cmim side
    GAP = 3.0
    top = ly.create_cell("tia_input")
    pins = []
    ws = M1["w"] / M1["ng"]
    # M1: taps, dummies, fingers
    x = 0.0
    tl = tap(ly, top, pins, "ptap1", x, 0, ws, "VSS")
    _, s1 = mos(ly, top, pins, "nmosHV", x + 3.5, 0, M1["w"], M1["l"], M1["ng"], "VSS", "N1", "IN")
    xr = s1[-1].right + 2.5
    tr = tap(ly, top, pins, "ptap1", xr, 0, ws, "VSS")
    dummy(ly, top, "nmosHV", x + 3.5, s1, 0, ws, M1["l"], -1, tl)
    dummy(ly, top, "nmosHV", x + 3.5, s1, 0, ws, M1["l"], +1, tr)
    # M1C beside it, a tap after it
    _, s1c = mos(ly, top, pins, "nmosHV", tr.right + 1.5, 0, M1["w"], M1["l"], M1["ng"], "N1", "X", "VBNC1")
    tap(ly, top, pins, "ptap1", s1c[-1].right + 1.5, 0, ws, "VSS")
    # MPX in an n-well on VDD with its tap
    x = s1c[-1].right + 1.5 + 1.0 + GAP + 1.0
    wsp = MPX["w"] / MPX["ng"]
    tn = tap(ly, top, pins, "ntap1", x, 0, wsp, "VDD")
    _, sp = mos(ly, top, pins, "pmosHV", x + 2.5, 0, MPX["w"], MPX["l"], MPX["ng"], "NSX", "X", "VBPX")
    box(ly, top, "NWell", tn.left - 0.5, -0.62, sp[-1].right + 0.62, wsp + 0.62)
    # resistors, then C_X
    x = sp[-1].right + 0.62 + GAP
    for (w, l), b, t in ((RSX, "VDD", "NSX"), (RL, "VSS", "X"), (RB1, "IN", "VB1"), (RCX, "NCX", "VSS")):
        rppd(ly, top, pins, x, 0, w, l, b, t)
        x += w + GAP
    cmim(ly, top, pins, x + 1.0, 0, CX, "X", "NCX")
    x0, x1, yb, yt = row_extent(top)
    route(ly, top, pins, ["IN", "X", "VB1", "VBNC1", "VBPX", "VDD", "VSS"], x0, x1, yt + 3.0, yb - 3.0)
    return top


def tia_gain2(ly):
    """The second stage: M5, M5C and M2 each in its own n-well, then R2 and OUT1's sink MK."""
    # sizes (um) as circuits/tia_gain2.sp
    M2 = dict(w=800, l=0.4, ng=40)      # own n-well on VS2
    M5 = dict(w=1200, l=2.0, ng=60)     # n-well on VDD
    M5C = dict(w=1000, l=1.0, ng=50)    # own n-well on N5
    MK = dict(w=120, l=2.0, ng=10)      # OUT1's sink, in the p-substrate
    R2 = (4, 15.7)                      # (w, l) rppd
    GAP = 4.0                           # between n-wells on different nets
    top = ly.create_cell("tia_gain2")
    pins = []
    x = 0.0
    for dev, well, a, b, g in ((M5, "VDD", "VDD", "N5", "VBP"), (M5C, "N5", "N5", "VS2", "VBPC"),
                               (M2, "VS2", "VS2", "OUT1", "X")):
        x = pmos_in_well(ly, top, pins, x, dev, well, a, b, g) + GAP
    tap(ly, top, pins, "ptap1", x - 2.0, 0, 20, "VSS")
    rppd(ly, top, pins, x + 1.0, 0, R2[0], R2[1], "OUT1", "VSS")
    # MK, OUT1's DC sink: source strips (outer) on VSS, drains on OUT1, a p-tap column on each side
    x += 1.0 + R2[0] + 3.0
    ws = MK["w"] / MK["ng"]
    tap(ly, top, pins, "ptap1", x, 0, ws, "VSS")
    _, s = mos(ly, top, pins, "nmosHV", x + 2.5, 0, MK["w"], MK["l"], MK["ng"], "VSS", "OUT1", "VBK")
    tap(ly, top, pins, "ptap1", s[-1].right + 1.5, 0, ws, "VSS")
    x0, x1, yb, yt = row_extent(top)
    route(ly, top, pins, ["X", "VS2", "OUT1", "VBP", "VBPC", "VBK", "N5", "VDD", "VSS"], x0, x1,
          yt + 3.0, yb - 3.0)
    return top


def tia_cfb(ly):
    """The C1/C2 trim array: 47 cap_cmim units and 2 inner dummies in one 7 x 7 common-centroid core,
    a ring of dummy units around it (plates on VSS), R_z and the four switches on the right."""
    gen = load("circuits/gen_cfb.py")
    CU = um(gen.CU_W)                      # unit MIM side (square), 9.08 um = 125 fF
    RZ_W, RZ_L = um(gen.RZ_W), um(gen.RZ_L)
    SW_L, SW_W = gen.SW_L, gen.W_SW_PER_UNIT
    P = 15.0                               # one pitch both ways: 10.28 um Metal5 plate + channel
    # Core, row +3 at the top: F fixed C1, C C2, 0..3 the switched group of that bit, D dummy.
    # Every group is point-symmetric about the centre; the 1-unit group sits on it.
    CORE = ["FFFFFFF",
            "FC3D3CF",
            "F321C3F",
            "FC202CF",
            "F3C123F",
            "FC3D3CF",
            "FFFFFFF"]
    IN_X = 1.5 * P                         # C2 top plates join IN on TopMetal2 in the channels at +-IN_X
    # Metal4 tracks of the bottom plates in the channels between rows (channel y / P: nets), and the
    # channel each core row reaches with its Metal5 stub.
    TRACKS = {1.5: ["VS2", "S3", "S2", "S1"], 0.5: ["VS2", "S2", "S0"], -1.5: ["VS2", "S3", "S2", "S1"]}
    ROW_TO = {2: 1.5, 1: 1.5, 0: 0.5, -1: -1.5, -2: -1.5}
    BUS_X = {"S3": 71.0, "S2": 73.0, "S1": 75.0, "S0": 77.0, "VS2": 79.0}   # Metal3 buses, right of the array
    X_DEV = 88.0                           # left edge of R_z and the switches
    Y_RZ = 3.8                             # R_z's top contact under the C1T TopMetal1 route at y = P/2
    Y_SW = {0: -32.0, 1: -42.0, 2: -52.0, 3: -62.0}  # switch origins, one each 10 um
    Y_VSS = -26.0                          # Metal5 strap from the dummy ring to the switches' VSS spine

    top = ly.create_cell("tia_cfb")
    n = len(CORE) // 2
    kind = {}                              # (row, col) -> F C 0-3 D, ring included
    for r in range(-n - 1, n + 2):
        for c in range(-n - 1, n + 2):
            kind[r, c] = CORE[n - r][c + n] if max(abs(r), abs(c)) <= n else "D"
    units = "".join(kind.values())
    assert all(kind[r, c] == kind[-r, -c] for r, c in kind), "a group is not centred"
    assert (units.count("C"), units.count("F")) == (gen.N_C2, gen.N_C1_FIXED)
    assert all(units.count(str(b)) == 2 ** b for b in range(gen.BITS)) and kind[0, 0] == "0"
    bottom = {"C": "VS2", "F": "VSS", "D": "VSS", **{str(b): f"S{b}" for b in range(gen.BITS)}}
    topnet = {"C": "IN", "D": "VSS", **{k: "C1T" for k in "F0123"}}
    h = CU / 2                             # half the MIM

    def track_y(ch, net):                  # the Metal4 track of net in channel ch, 1 um apart
        return ch * P + (TRACKS[ch].index(net) - (len(TRACKS[ch]) - 1) / 2) * 1.0

    # Units: cap_cmim with its origin at the MIM's lower-left corner, centred on the grid.
    for (r, c), k in kind.items():
        pcell(ly, top, "cmim", c * P - h, r * P - h, w=gen.CU_W, l=gen.CU_W)

    # Dummies: top plate to bottom plate (VSS) through a TopVia1 just outside the MIM, on the side
    # away from the core (the two inner ones: right in the top half, left in the bottom half).
    for (r, c), k in kind.items():
        if k != "D":
            continue
        if max(abs(r), abs(c)) > n:        # ring: outwards
            dx, dy = (1 if c > 0 else -1, 0) if abs(c) > n else (0, 1 if r > 0 else -1)
        else:                              # inner: the side of its row's sign, point-symmetric
            dx, dy = (1 if r > 0 else -1), 0
        px, py = c * P + dx * P / 2, r * P + dy * P / 2
        wire(ly, top, "TopMetal1", [(c * P, r * P), (px, py)], 2.0)
        wire(ly, top, "Metal5", [(c * P + dx * h, r * P + dy * h), (px, py)], 1.0)
        via(ly, top, px, py, "Metal5", "TopMetal1", 2)

    # VSS bottom plates (dummies, fixed C1) join their neighbours on Metal5, 3.5 um off the cells'
    # centre line; C1 top plates join theirs on TopMetal1 (C1T) on that line, so that the two never
    # overlap, and never under an IN line. Bridges narrower than a plate keep metal under 30 um wide.
    in_rows = {x: [r for (r, c), k in kind.items() if k == "C" and (x > 0) == (c > 0)] for x in (-IN_X, IN_X)}
    group = {cell: cell for cell in kind}  # union-find over the C1T bridges

    def root(cell):
        while group[cell] != cell:
            cell = group[cell]
        return cell
    for (r, c), k in kind.items():
        for dr, dc in ((0, 1), (1, 0)):
            other = kind.get((r + dr, c + dc))
            if other is None:
                continue
            if bottom[k] == bottom[other] == "VSS":
                wire(ly, top, "Metal5", [(c * P - 3.5 * dr, r * P + 3.5 * dc),
                                         ((c + dc) * P - 3.5 * dr, (r + dr) * P + 3.5 * dc)], 2.0)
            x_mid = (c + dc / 2) * P
            if topnet[k] == topnet[other] == "C1T" and not (x_mid in in_rows and r >= min(in_rows[x_mid])):
                wire(ly, top, "TopMetal1", [(c * P, r * P), ((c + dc) * P, (r + dr) * P)], 2.0)
                group[root((r, c))] = root((r + dr, c + dc))
    pieces = {root(cell) for cell, k in kind.items() if topnet[k] == "C1T"}
    assert len(pieces) == 1, f"C1T in pieces: {[[x for x in kind if root(x) == p] for p in pieces]}"

    # C2 top plates: a TopMetal1 stub into the channel at +-IN_X, a TopVia2 and a TopMetal2 line up
    # to the IN bar above the array.
    y_in = (n + 1) * P + P / 2 + 2.0
    for (r, c), k in kind.items():
        if k == "C":
            x = IN_X if c > 0 else -IN_X
            assert abs(c * P - x) == P / 2, "a C2 unit beside no IN channel"
            wire(ly, top, "TopMetal1", [(c * P, r * P), (x, r * P)], 2.0)
            via(ly, top, x, r * P, "TopMetal1", "TopMetal2")
    for x, rs in in_rows.items():
        wire(ly, top, "TopMetal2", [(x, min(rs) * P), (x, y_in)], 2.0)
    wire(ly, top, "TopMetal2", [(-IN_X, y_in), (IN_X, y_in)], 2.0)
    label(ly, top, "TopMetal2", 0, y_in, "IN")

    # Bottom plates of C2 and of the switched groups: a Metal5 stub to the net's Metal4 track in
    # the row's channel (from above at x - 2.5, from below at x + 2.5), the tracks to Metal3 buses.
    reach = {}
    for (r, c), k in kind.items():
        net = bottom[k]
        if net == "VSS":
            continue
        ch = ROW_TO[r]
        ty = track_y(ch, net)
        sx = c * P + (-2.5 if ch < r else 2.5)
        wire(ly, top, "Metal5", [(sx, r * P), (sx, ty)], 0.6)
        via(ly, top, sx, ty, "Metal4", "Metal5")
        reach.setdefault((ch, net), []).append(sx)
    bus_y = {net: [] for net in BUS_X}
    for (ch, net), xs in reach.items():
        ty = track_y(ch, net)
        wire(ly, top, "Metal4", [(min(xs), ty), (BUS_X[net], ty)], 0.5)
        via(ly, top, BUS_X[net], ty, "Metal3", "Metal4")
        bus_y[net].append(ty)

    # R_z: a straight rppd bar (b=0), current along its length l; bottom contact VS2, top C1T.
    pcell(ly, top, "rppd", X_DEV, Y_RZ, w=gen.RZ_W, l=gen.RZ_L, b="0")
    y_bot, y_top = Y_RZ - 0.215, Y_RZ + RZ_L + 0.215
    xs = [X_DEV + 2.0 + 5.0 * i for i in range(int(RZ_W // 5))]   # a via stack each 5 um of contact
    for x in xs:
        via(ly, top, x, y_bot, "Metal1", "Metal3", 2)
        via(ly, top, x, y_top, "Metal1", "TopMetal1", 2)
    wire(ly, top, "Metal3", [(BUS_X["VS2"], y_bot), (xs[-1], y_bot)], 0.6)
    bus_y["VS2"].append(y_bot)
    # C1T: from the fixed units' TopMetal1 at column n over the channel at y = P/2 to R_z.
    wire(ly, top, "TopMetal1", [(n * P, P / 2), (xs[-1], P / 2)], 2.0)
    wire(ly, top, "TopMetal1", [(xs[0], y_top), (xs[-1], y_top)], 1.64)

    # Switches: sg13_hv_nmos, 2.5 um a unit (the netlist's sizes), drain S<b> on the odd strips, source
    # VSS on the even ones, fingers joined by a poly bar below; a ptap beside each on the VSS spine.
    # The kit's nmosHV: fingers 0.83 um apart, gate centres at 0.565 um, contact strips at 0.15 um.
    x_spine = X_DEV + 5.5
    for b in range(gen.BITS):
        ng = max(1, 2 ** b // 2)
        wf = SW_W * 2 ** b / ng
        x0, y0 = X_DEV, Y_SW[b]
        pcell(ly, top, "nmosHV", x0, y0, w=f"{SW_W * 2 ** b:g}u", l=SW_L, ng=str(ng))
        gates = [x0 + 0.565 + 0.83 * g for g in range(ng)]
        box(ly, top, "GatPoly", gates[0] - 0.225, y0 - 0.68, gates[-1] + 0.225, y0 - 0.18)
        for x in gates:
            box(ly, top, "Cont", x - 0.08, y0 - 0.51, x + 0.08, y0 - 0.35)
        wire(ly, top, "Metal1", [(x0 - 2.0, y0 - 0.43), (gates[-1], y0 - 0.43)], 0.26)
        label(ly, top, "Metal1", x0 - 1.5, y0 - 0.43, f"TRIM{b}")
        strips = [x0 + 0.15 + 0.83 * s for s in range(ng + 1)]
        for s, x in enumerate(strips):
            yv = y0 + wf + (0.5 if s % 2 else 1.5)
            wire(ly, top, "Metal1", [(x, y0 + wf - 0.1), (x, yv)], 0.16)
            via(ly, top, x, yv, "Metal1", "Metal2")
        y_d, y_s = y0 + wf + 0.5, y0 + wf + 1.5
        wire(ly, top, "Metal2", [(BUS_X[f"S{b}"], y_d), (strips[-1 if ng % 2 else -2], y_d)], 0.3)
        via(ly, top, BUS_X[f"S{b}"], y_d, "Metal2", "Metal3")
        bus_y[f"S{b}"].append(y_d)
        wire(ly, top, "Metal2", [(strips[0], y_s), (x_spine, y_s)], 0.3)
        via(ly, top, x_spine, y_s, "Metal2", "Metal5", 2)
        pcell(ly, top, "ptap1", x_spine - 0.5, y0 + wf / 2 - 0.5, w="1u", l="1u")
        via(ly, top, x_spine, y0 + wf / 2, "Metal1", "Metal5", 2)
    wire(ly, top, "Metal5", [(n * P + P, Y_VSS), (x_spine, Y_VSS), (x_spine, Y_SW[3])], 2.0)
    label(ly, top, "Metal5", x_spine, Y_VSS, "VSS")
    for net, ys in bus_y.items():
        wire(ly, top, "Metal3", [(BUS_X[net], min(ys)), (BUS_X[net], max(ys))], 1.0)
    label(ly, top, "Metal3", BUS_X["VS2"], y_bot, "VS2")
    return top


BLOCKS = {"tia_input": tia_input, "tia_gain2": tia_gain2, "tia_cfb": tia_cfb}

if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BLOCKS:
        sys.exit(f"usage: layout/draw.py CELL [PNG]   (CELL: {', '.join(BLOCKS)})")
    layout = db.Layout()
    layout.dbu = 0.001
    write(layout, BLOCKS[sys.argv[1]](layout))
    if len(sys.argv) == 3:
        picture(ROOT / "build" / "gds" / f"{sys.argv[1]}.gds", sys.argv[2])
