"""A small analog layout engine on klayout.db with the kit's SG13_dev PCells.

The layout is generated from a block's device list (flow.md: `{name, kind: nmos|pmos|cmim,
w_um, l_um, ng, nets, group}`), so that new sizes give a new layout with no edit of the drawing.
A poly resistor is `{name, kind: rppd, w_um, l_um, bends: 0|1, nets: {a, b, sub}, group}` with sub
the vss net (the kit's rppd has the substrate as its third node); rppd_lvs_params() gives the w, l,
b and ps that the kit's LVS deck extracts from it (with one bend its l is not the model's l).

Floor plan (bottom to top):

    ptap strip (vss)                    substrate ties, Metal1, dropped to the vss track
    NMOS row                            gate straps face up; rppd resistors here too, turned so
                                        that both terminals are taken straight up (_res_cell)
    lower channel                       horizontal Metal3 tracks, one net each (packed)
    upper channel                       horizontal Metal3 tracks
    PMOS row (one NWell)                mirrored in y: gate straps face down
    ntap strip (vdd)                    NWell ties
    top row                             cap_cmim, plates taken down in Metal4; then the macros,
                                        left to right, their terms taken down in Metal4

Every MOS terminal (source strap, drain strap, gate strap) is taken by a vertical Metal2 wire from
its own x position to its net's track in the channel next to its row; the capacitor plates come
down in Metal4 (which nothing else uses except the jumpers). A net with a track in both channels is
joined by a Metal4 jumper inside its span, clear of the other Metal4 wires. A PMOS finger taller
than 18 um adds a second NWell tie strip under the PMOS row (latch-up rule LU.a). Because every vertical of a row lies inside its own
device's x range and the two rows' verticals end in different channels, no two wires of different
nets meet by construction (tests/test_layout.py runs the full DRC deck and LVS on four lists,
tests/test_layout_macros.py on lists with macros and with a bridge). Pins are Metal3 labels on the text datatype (30/25) with a pin
box (30/2) at the left end of their net's track; a clock net's pin at the right end, beside its
switches (its gates are small: the antenna rule Ant.b bounds the length of its track).

Devices of one group of two are placed side by side about the row's centre, the second mirrored
in x (input pair, matched mirrors); other groups are kept together. A group of two devices of the
same kind and size gives net pairs (`net_pairs`: each terminal whose two nets differ); the nets of a
pair share one span on two adjacent lines in each channel where both run along it (a net met in one
place only in a channel is packed alone there: `channel_pairs`).

Net classes: a device may carry `net_class: {terminal: "clock"}`. A list with any net class is
drawn with shielded channels (`_pack_channel`): from the device row outwards, the clock tracks on
lines of their own next to the row (short gate wires), the supply's track (vss in the lower
channel, vdd in the upper) across the whole channel, then slots of net pairs each closed by another
full-width supply track (every net of a pair has its partner on one side and a supply on the
other), then the other nets. The supply tracks are joined by the Metal2 tie drop at the left. A
clock track thus has no other signal track next to it; the remaining clock coupling is where wires
cross. The nets on a switch's source and drain (a device with a clock gate) get the slots nearest
the row, and a switch's three wires are drawn further apart (SW_SRC_OFFSET, SW_GATE_OFFSET): the
coupling of its source and drain wires is a capacitor across the open switch. A list without net
classes is packed without shields (pairs adjacent). In every row the devices' gate sides lie on the
channel edge, so that the wires of a short device do not run side by side across the row.

Macros (build(macros=[...], layout=...)): cells of the same Layout placed in the top row after the
capacitors, MACRO_GAP apart and MACRO_GAP above the NWell; a macro is {"name", "cell", "bbox",
"terms": [(net, x, y)]} with each term a 200 nm Metal4 wire ending on its bottom edge
(check_macros). Each term is taken straight down in Metal4 to its net's Metal3 track (upper
channel unless the net has only a lower track) with a Via3 at the wire's lower end; a net met only
on macros gets a track like any other, and the jumpers keep JUMPER_CLEAR from the drops. A block
drawn by this engine becomes a macro by block_macro(): drawn into the same Layout under a cell-name
prefix (build(layout=..., prefix=...): its dev_* and new PCell variant cells carry the prefix, its
top cell keeps its name, the drawing is that of the block on its own), then wrapped in a cell where
each pin taken has its track carried past the block's bounding box (a left pin to the left, a
clock pin, at the right end of its track, to the right) to a Via3 and a Metal4 wire down to the
wrapper's bottom edge.

Antenna (Ant.b: the kit's deck sums each layer's metal of a net, joined up to that layer, over its
gate area; at most 200 on a net without diffusion): a pin on a net of MOS gates only (an input)
whose track's Metal3 over the gate area it reaches in its channel is above ANT_BRIDGE_RATIO has its
track cut between the pin and its first terminal and joined there by a short Metal4 bridge
(_antenna_bridges): the pin's stretch is then no part of the gates' net at the Metal3 step.

build(..., guard_ring=True) closes one substrate tie ring (Activ, pSD, Cont, Metal1, as the tie
strips) around everything drawn, RING_GAP outside the block's bounding box; its Metal1 is joined to
the vss tie strip's Metal1 at both ends of that strip, so the ring is vss by metal. The Metal3 pins
lie inside it and are reached over it. oxstep.guardring judges such a ring on the GDS.

`step(block)` runs blocks/<block>/layout.py, which calls `build()` and `write()`.
"""
import os
import subprocess
import sys
from pathlib import Path

from . import kit

# ---------------------------------------------------------------- layers (layer, datatype)
L_ACTIV = (1, 0)
L_POLY = (5, 0)
L_CONT = (6, 0)
L_M1 = (8, 0)
L_PSD = (14, 0)
L_M2 = (10, 0)
L_V1 = (19, 0)
L_V2 = (29, 0)
L_M3 = (30, 0)
L_M3_PIN = (30, 2)
L_M3_TEXT = (30, 25)
L_NWELL = (31, 0)
L_V3 = (49, 0)
L_M4 = (50, 0)
L_V4 = (66, 0)
L_M5 = (67, 0)
L_TV1 = (125, 0)
L_TM1 = (126, 0)
L_POLYRES = (128, 0)

# ---------------------------------------------------------------- dimensions, nm (5 nm grid)
GRID = 5
VIA = 190          # Via1..Via4 side
PAD = 290          # metal pad around a via: 50 nm enclosure on every side
HP = PAD // 2
WIRE = 200         # Metal2/Metal4 vertical width (M2.a, M4.a = 0.20)
TRACK = 290        # Metal3 track width (holds a Via2/Via3 with 50 nm enclosure)
TRACK_PITCH = 600
TRACK_GAP_X = 400  # gap between two track segments sharing a line
JUMPER_CLEAR = 800  # Metal4 centre to centre: 200 nm wires, 290 nm pads, > 0.21 um apart
ROW_GAP = 600      # between device bounding boxes in a row
CHAN_GAP = 700     # between a row's farthest point and the first track, and between channels
CONT = 160
GATE_OFFSET = 550  # gate wire right of the last strip
# a device whose gate is a clock net (a switch): its three wires further apart, since the
# coupling of its source and drain wires is a capacitor across the open switch
SW_SRC_OFFSET = 800   # source wire left of the first source strip
SW_GATE_OFFSET = 1350
MIN_FINGER_W = 300
ONE_TIE_PFINGER_W = 18000  # LU.a (P+ Activ within 20 um of an NWell tie) with the top tie strip
MAX_PFINGER_W = 38000      # ... with a second tie strip on the gate side of the PMOS row
BOTTOM_TIE_H = 870         # room for that strip: 190 gap + 260 Metal1 + 20 Activ + 400 NWell
CAP_PITCH_EXTRA = 3600  # beyond the MIM width, see _cap_cell
MIN_CAP_SIDE = 1700
NET_CLASSES = ("clock",)
# macros (build(macros=...)): the gap between macros in their row and between the NWell (or the
# upper channel) and their bottom edge; terms at least MIN_TERM_PITCH apart (M4.a + M4.b)
MACRO_GAP = 2000
MIN_TERM_PITCH = 410
# Ant.b on a pin's track (_antenna_bridges): the estimated Metal3 ratio (track area over the gate
# area it reaches) above which the track is cut and joined by a Metal4 bridge: 0.6 of Ant.b's 200,
# leaving 80 to Metal1, Metal2 and Metal4 (the OTA's clock tracks, estimated at up to 112, pass
# the full deck without a bridge; B3's sel4 at 175 and sign at 181 did not); the cut's width, the
# bridge's half length and its clearance to vertical Metal4 wires
ANT_BRIDGE_RATIO = 120.0
BRIDGE_GAP = 400
BRIDGE_HALF = BRIDGE_GAP // 2 + 290
BRIDGE_CLEAR = 500
# rppd (kit DRC deck: Rppd.a min. GatPoly width 0.50, Rppd.e min. SalBlock length 0.50 um)
MIN_RES_W = 500
MIN_RES_L = 500
# bends 0 or 1: with two or more the kit's PCell (default ps 0.18 um < SalBlock 0.2 + 0.2) pushes
# the contacts out of the body and shortens it, and the LVS deck's extracted l is then no simple
# function of w and l (w/l/b 1/4/2 gave 5.395, 1/4/3 gave 5.595); with ps >= 0.4 um the PCell
# fails for an even b >= 2
MAX_RES_BENDS = 1
RES_PS = 180          # the PCell's default poly space between stripes (ps), nm
# guard ring (a _tie strip closed around the block): Metal1 width, pSD past the Metal1, the gap
# between the block's bounding box and the ring's pSD, the largest contact pitch
RING_M1 = 260
RING_PSD_EXT = 120
RING_GAP = 500
RING_CONT_PITCH = 720
RES_MARGIN = 400      # below an rppd's pSD/EXTBlock: clear of the tie strip's pSD (EXTB.c, pSD.b 0.31)


class LayoutError(RuntimeError):
    """The device list cannot be drawn by this engine (the step fails)."""


def nm(x_um):
    """um -> nm integer on the 5 nm grid; off-grid values are an error, not a rounding."""
    v = round(x_um * 1000)
    if abs(v - x_um * 1000) > 1e-6 or v % GRID:
        raise LayoutError(f"{x_um} um is not on the {GRID} nm grid")
    return v


def snap(v):
    return int(GRID * round(v / GRID))


# ---------------------------------------------------------------- kit PCells
_DB = None


def _kit_db():
    """Import pya with the kit's SG13_dev PCell library registered."""
    global _DB
    if _DB is not None:
        return _DB
    tech = kit.klayout_tech()
    for p in (tech / "python" / "pycell4klayout-api" / "source" / "python", tech / "python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    import tempfile
    import pya  # noqa: E402
    # the kit's PCell library writes and removes <tempdir>/<module>_pre.py while it loads: give it
    # a folder of its own, or two processes loading it at once remove each other's file
    old = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="oxstep_pycell_")
    try:
        import sg13g2_pycell_lib  # noqa: F401,E402
        import sg13g2_native_pcell_lib  # noqa: F401,E402
    finally:
        tempfile.tempdir = old
    _DB = pya
    return pya


def new_layout():
    """An empty pya.Layout in this engine's unit (1 nm), with the kit's PCells loaded: the Layout
    a block with macros is drawn into (build(layout=...))."""
    pya = _kit_db()
    ly = pya.Layout()
    ly.dbu = 0.001
    return ly


# ---------------------------------------------------------------- device list checks
def check_devices(devices, vdd="vdd", vss="vss"):
    names = set()
    for d in devices:
        for key in ("name", "kind", "w_um", "l_um", "nets"):
            if key not in d:
                raise LayoutError(f"device {d!r} has no {key}")
        if d["name"] in names:
            raise LayoutError(f"device name {d['name']} twice")
        names.add(d["name"])
        kind = d["kind"]
        nets = d["nets"]
        if kind in ("nmos", "pmos"):
            if set(nets) != {"d", "g", "s", "b"}:
                raise LayoutError(f"{d['name']}: MOS nets must be d, g, s, b: {nets}")
            ng = int(d.get("ng", 1))
            if ng < 1 or ng != d.get("ng", 1):
                raise LayoutError(f"{d['name']}: ng must be a positive integer")
            w, l = nm(d["w_um"]), nm(d["l_um"])
            if w % ng:
                raise LayoutError(f"{d['name']}: W {d['w_um']} um is not divisible into {ng} fingers")
            if (w // ng) < MIN_FINGER_W:
                raise LayoutError(f"{d['name']}: finger width {w / ng / 1000} um < "
                                  f"{MIN_FINGER_W / 1000} um (this engine's minimum)")
            if kind == "pmos" and (w // ng) > MAX_PFINGER_W:
                raise LayoutError(f"{d['name']}: PMOS finger width {w / ng / 1000} um > "
                                  f"{MAX_PFINGER_W / 1000} um (latch-up rule LU.a with two tie strips)")
            if l < 130:
                raise LayoutError(f"{d['name']}: L below 0.13 um")
            want_b = vss if kind == "nmos" else vdd
            if nets["b"] != want_b:
                raise LayoutError(f"{d['name']}: {kind} bulk must be {want_b}, is {nets['b']}")
        elif kind == "cmim":
            if set(nets) != {"top", "bot"}:
                raise LayoutError(f"{d['name']}: cmim nets must be top, bot: {nets}")
            for k in ("w_um", "l_um"):
                if nm(d[k]) < MIN_CAP_SIDE:
                    raise LayoutError(f"{d['name']}: cmim side {d[k]} um < {MIN_CAP_SIDE / 1000} um")
        elif kind == "rppd":
            if set(nets) != {"a", "b", "sub"}:
                raise LayoutError(f"{d['name']}: rppd nets must be a, b, sub: {nets}")
            if nets["sub"] != vss:
                raise LayoutError(f"{d['name']}: rppd sub (the substrate) must be {vss}, is {nets['sub']}")
            if nets["a"] == nets["b"]:
                raise LayoutError(f"{d['name']}: rppd a and b on one net {nets['a']}")
            bends = d.get("bends", 0)
            if not isinstance(bends, int) or isinstance(bends, bool) or not 0 <= bends <= MAX_RES_BENDS:
                raise LayoutError(f"{d['name']}: rppd bends must be an integer 0..{MAX_RES_BENDS}: "
                                  f"{bends!r}")
            if d.get("ng", 1) != 1:
                raise LayoutError(f"{d['name']}: rppd has no fingers (ng must be 1 or absent)")
            if nm(d["w_um"]) < MIN_RES_W:
                raise LayoutError(f"{d['name']}: rppd w {d['w_um']} um < {MIN_RES_W / 1000} um (Rppd.a)")
            if nm(d["l_um"]) < MIN_RES_L:
                raise LayoutError(f"{d['name']}: rppd l {d['l_um']} um < {MIN_RES_L / 1000} um (Rppd.e)")
        else:
            raise LayoutError(f"{d['name']}: unknown kind {kind!r}")


def all_nets(devices):
    nets = set()
    for d in devices:
        nets.update(d["nets"].values())
    return nets


# ---------------------------------------------------------------- the drawing
class _Drawer:
    """Shapes into cells of one Layout. Cells this drawing makes are named with `prefix`: its
    dev_* cells always, a PCell variant cell when the Layout did not hold it before (`before`: the
    cell indices present when the drawing began; KLayout keeps one variant cell per PCell and
    parameter set, so a variant that is already there is the same cell, shared)."""

    def __init__(self, layout, prefix=""):
        self.ly = layout
        self._li = {}
        self.prefix = prefix
        self.before = {c.cell_index() for c in layout.each_cell()}

    def new_cell(self, name):
        name = self.prefix + name
        if self.ly.has_cell(name):
            raise LayoutError(f"cell {name} is in the layout already (another name prefix?)")
        return self.ly.create_cell(name)

    def li(self, ld):
        if ld not in self._li:
            self._li[ld] = self.ly.layer(ld[0], ld[1])
        return self._li[ld]

    def box(self, cell, ld, x1, y1, x2, y2):
        pya = _DB
        for v in (x1, y1, x2, y2):
            if v % GRID:
                raise LayoutError(f"off-grid coordinate {v} nm on layer {ld}")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty box on {ld}: {(x1, y1, x2, y2)}")
        cell.shapes(self.li(ld)).insert(pya.Box(x1, y1, x2, y2))

    def cbox(self, cell, ld, x, y, w, h=None):
        h = w if h is None else h
        self.box(cell, ld, x - w // 2, y - h // 2, x + w // 2, y + h // 2)

    def via(self, cell, vld, lo, hi, x, y):
        """A via with a PAD of metal on both of its layers."""
        self.cbox(cell, vld, x, y, VIA)
        self.cbox(cell, lo, x, y, PAD)
        self.cbox(cell, hi, x, y, PAD)


def _pcell(dr, name, params):
    """The kit's PCell variant `name` with params in dr's Layout (a _Drawer: its prefix applies;
    a plain Layout: no prefix)."""
    if not isinstance(dr, _Drawer):
        dr = _Drawer(dr)
    cell = dr.ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"the kit's SG13_dev library did not give a {name} PCell")
    if dr.prefix and cell.cell_index() not in dr.before and not cell.name.startswith(dr.prefix):
        # KLayout names a new variant <pcell>$<k> unique among the names present, so the one
        # made next may take a name that is free again: the prefixed name is made unique here
        base = new = dr.prefix + cell.name
        k = 0
        while dr.ly.has_cell(new):
            k += 1
            new = f"{base}${k}"
        dr.ly.rename_cell(cell.cell_index(), new)
    return cell


def _shapes(layout, cell, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return []
    out = set()
    for s in cell.shapes(li).each():
        if s.is_box() or s.is_polygon():
            b = s.bbox()
            out.add((b.left, b.bottom, b.right, b.top))
    return sorted(out)


class _Dev:
    """A device cell in local coordinates with its terminal points (pad centres) and bbox."""

    def __init__(self, spec, cell, terms, bbox, kind):
        self.spec = spec
        self.cell = cell
        self.terms = terms    # role -> (x, y, layer_of_vertical)
        self.bbox = bbox      # (x1, y1, x2, y2), NWell excluded
        self.kind = kind
        self.trans = None
        # terminals taken by a vertical Metal2 wire to a track, in drawing order
        self.wires = ("a", "b") if kind == "rppd" else ("s", "d", "g")


def _mos_cell(dr, spec):
    """MOS PCell plus source bar (bottom), drain bar and gate strap (top), local coordinates.

    The active area spans y 0..Wf; every terminal pad lies below the gate strap so that a vertical
    Metal2 wire can go from it straight up (towards +y) without meeting another net."""
    ly = dr.ly
    ng = int(spec.get("ng", 1))
    w, l = nm(spec["w_um"]), nm(spec["l_um"])
    pc = _pcell(dr, spec["kind"], {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": str(ng)})
    cell = dr.new_cell(f"dev_{spec['name']}")
    cell.insert(_DB.CellInstArray(pc.cell_index(), _DB.Trans()))

    act = _shapes(ly, pc, L_ACTIV)
    ax1 = min(b[0] for b in act)
    ax2 = max(b[2] for b in act)
    ay1 = min(b[1] for b in act)
    ay2 = max(b[3] for b in act)
    if ay1 != 0:
        raise LayoutError(f"{spec['name']}: unexpected PCell active origin {ay1}")
    wf = ay2 - ay1
    if wf * ng != w:
        raise LayoutError(f"{spec['name']}: PCell finger width {wf} nm x {ng} != W {w} nm")
    strips = [b for b in _shapes(ly, pc, L_M1) if b[1] == 0 and b[3] == wf]
    xs = sorted({snap((b[0] + b[2]) / 2) for b in strips})
    if len(xs) != ng + 1:
        raise LayoutError(f"{spec['name']}: found {len(xs)} source/drain strips for ng={ng}")
    polys = sorted({(b[0], b[2]) for b in _shapes(ly, pc, L_POLY)})
    if len(polys) != ng:
        raise LayoutError(f"{spec['name']}: found {len(polys)} gate fingers for ng={ng}")
    sx = xs[0::2]
    dx = xs[1::2]
    half_strip = 80

    # source: strips extended down to a Metal1 bar below the active area
    sb_y1, sb_y2 = -490, -200
    for x in sx:
        dr.box(cell, L_M1, x - half_strip, sb_y1, x + half_strip, HP)
    # a switch's source Via1 (and its vertical wire) sits SW_SRC_OFFSET left of the first strip,
    # so that its source and drain wires are not at the strip pitch
    switch = (spec.get("net_class") or {}).get("g") == "clock"
    s_x = sx[0] - (SW_SRC_OFFSET if switch else 0)
    dr.box(cell, L_M1, s_x - HP, sb_y1, sx[-1] + HP, sb_y2)
    s_y = (sb_y1 + sb_y2) // 2
    dr.via(cell, L_V1, L_M1, L_M2, s_x, s_y)

    # drain: a Via1 on every drain strip, joined in Metal2 across the active area
    d_y = snap(wf / 2)
    for x in dx:
        dr.via(cell, L_V1, L_M1, L_M2, x, d_y)
        dr.cbox(cell, L_M1, x, d_y, PAD, 330)  # M1.d: 0.09 um2 even on a 0.3 um finger
    if len(dx) > 1:
        dr.box(cell, L_M2, dx[0] - HP, d_y - HP, dx[-1] + HP, d_y + HP)

    # gate: poly bar above the active area, contacts, Metal1 bar, Via1 right of the last strip
    xf = [snap((a + b) / 2) for a, b in polys]  # finger centre on the grid (L may be odd in nm/5)
    g_x = xs[-1] + (SW_GATE_OFFSET if switch else GATE_OFFSET)
    g_y = wf + 330
    for a, b in polys:  # finger extensions under the bar
        dr.box(cell, L_POLY, a, wf, b, wf + 200)
    dr.box(cell, L_POLY, min(polys[0][0], xf[0] - 150), wf + 140,
           max(polys[-1][1], xf[-1] + 150), wf + 480)
    for x in xf:
        dr.cbox(cell, L_CONT, x, wf + 330, CONT)
    dr.box(cell, L_M1, xf[0] - 130, wf + 200, g_x + HP, wf + 460)
    dr.via(cell, L_V1, L_M1, L_M2, g_x, g_y)

    core = _core_bbox(ly, cell)
    terms = {"s": (s_x, s_y), "d": (dx[0], d_y), "g": (g_x, g_y)}
    return _Dev(spec, cell, terms, core, spec["kind"])


def _core_bbox(ly, cell):
    """Bounding box over all layers except NWell (one NWell covers the PMOS row)."""
    x1 = y1 = 10 ** 12
    x2 = y2 = -10 ** 12
    skip = {ly.find_layer(*L_NWELL)}
    for li in ly.layer_indexes():
        if li in skip:
            continue
        b = cell.bbox(li)
        if b.empty():
            continue
        x1, y1, x2, y2 = min(x1, b.left), min(y1, b.bottom), max(x2, b.right), max(y2, b.top)
    return (x1, y1, x2, y2)


def _cap_cell(dr, spec):
    """cap_cmim with its bottom plate (Metal5) widened to the left for a Via4, and its top plate
    (TopMetal1) widened to the right over a TopVia1 on a Metal5 island with a Via4.
    Terminal points are Metal4 pads at y = -300 (below the MIM), taken down in Metal4."""
    ly = dr.ly
    w, l = nm(spec["w_um"]), nm(spec["l_um"])
    pc = _pcell(dr, "cmim", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"})
    cell = dr.new_cell(f"dev_{spec['name']}")
    cell.insert(_DB.CellInstArray(pc.cell_index(), _DB.Trans()))
    mim = _shapes(ly, pc, (36, 0))
    if not mim or mim[0][:2] != (0, 0) or mim[0][2] != w or mim[0][3] != l:
        raise LayoutError(f"{spec['name']}: unexpected cmim PCell MIM box {mim}")
    # bottom plate: Metal5 extended 700 nm further left; Via4 in it
    dr.box(cell, L_M5, -1300, -600, -600, l + 600)
    bx, by = -950, -300
    dr.cbox(cell, L_V4, bx, by, VIA)
    dr.cbox(cell, L_M4, bx, by, PAD)
    # top plate: TopMetal1 extended over a Metal5 island (210 nm clear of the bottom plate)
    dr.box(cell, L_TM1, -20, -20, w + 1750, l + 20)
    dr.box(cell, L_M5, w + 810, -600, w + 1430, 920)
    dr.box(cell, L_TV1, w + 910, 400, w + 1330, 820)
    tx, ty = w + 1120, -300
    dr.cbox(cell, L_V4, tx, ty, VIA)
    dr.cbox(cell, L_M4, tx, ty, PAD)
    terms = {"bot": (bx, by), "top": (tx, ty)}
    return _Dev(spec, cell, terms, _core_bbox(ly, cell), "cmim")


def rppd_lvs_params(spec):
    """{w, l, b, ps} (um, b an integer) that the kit's LVS deck extracts from this engine's rppd:
    the reference netlist must carry them (`R<name> a b sub rppd w=<w>u l=<l>u ps=<ps>u b=<b> m=1`).
    With no bend these are the device's w, l (ps 0, may be left out). With one bend the deck gives
    l = l_um + w_um (its length edge plus the width) and ps = 0.18 um, while the ngspice model's l
    is the length of one stripe: the LVS netlist and the simulation netlist differ there."""
    w, l, b = nm(spec["w_um"]), nm(spec["l_um"]), int(spec.get("bends", 0))
    if b == 0:
        return {"w": w / 1000, "l": l / 1000, "b": 0, "ps": 0.0}
    if b == 1:
        return {"w": w / 1000, "l": (l + w) / 1000, "b": 1, "ps": RES_PS / 1000}
    raise LayoutError(f"{spec['name']}: rppd bends {b} > {MAX_RES_BENDS}")


def _res_cell(dr, spec):
    """rppd PCell turned so that its two terminals can be taken straight up (+y) by Metal2 wires
    that meet nothing else of the device: with an even number of bends the terminals are at the
    two ends of the body, turned R90 they lie at its two x ends; with an odd number both are on
    one side at different x, mirrored in y (M0) they face up. A Via1 with a Metal1 and Metal2 pad
    on each terminal's Metal1; the bbox has RES_MARGIN more below (pSD/EXTBlock clear of the
    tie strip under the row)."""
    ly = dr.ly
    w, l = nm(spec["w_um"]), nm(spec["l_um"])
    bends = int(spec.get("bends", 0))
    pc = _pcell(dr, "rppd", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "b": str(bends)})
    m1 = _shapes(ly, pc, L_M1)
    body = _shapes(ly, pc, L_POLYRES)
    if len(m1) != 2 or not body:
        raise LayoutError(f"{spec['name']}: rppd PCell has {len(m1)} Metal1 terminals, "
                          f"{len(body)} PolyRes shapes")
    if body[0][:3] != (0, 0, w) and bends == 0:
        raise LayoutError(f"{spec['name']}: unexpected rppd PCell body {body}")
    cell = dr.new_cell(f"dev_{spec['name']}")
    t = _DB.Trans(_DB.Trans.R90 if bends % 2 == 0 else _DB.Trans.M0, 0, 0)
    cell.insert(_DB.CellInstArray(pc.cell_index(), t))
    plus, minus = sorted(m1, key=lambda b: (b[1], b[0]))   # PLUS: the lower left one
    terms = {}
    for role, b in (("a", plus), ("b", minus)):
        c = t * _DB.Point(snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2))
        dr.via(cell, L_V1, L_M1, L_M2, c.x, c.y)
        terms[role] = (c.x, c.y)
    xa, xb = terms["a"][0], terms["b"][0]
    if abs(xa - xb) < PAD + 210:      # M2.b between the two terminal pads (never seen)
        raise LayoutError(f"{spec['name']}: rppd terminals {abs(xa - xb)} nm apart in x")
    x1, y1, x2, y2 = _core_bbox(ly, cell)
    return _Dev(spec, cell, terms, (x1, y1 - RES_MARGIN, x2, y2), "rppd")


# ---------------------------------------------------------------- placement
def row_order(specs):
    """Order a row: groups of exactly two sit about the centre (second one mirrored), nested in
    list order; other devices keep list order, groups together, split between the two ends.
    Returns [(spec, mirrored)]."""
    groups = {}
    order = []
    for s in specs:
        g = s.get("group") or f"__single_{s['name']}"
        if g not in groups:
            groups[g] = []
            order.append(g)
        groups[g].append(s)
    pairs = [groups[g] for g in order if len(groups[g]) == 2]
    others = [groups[g] for g in order if len(groups[g]) != 2]
    left, right = [], []
    for p in pairs:                       # innermost first
        left.insert(0, (p[0], False))
        right.append((p[1], True))
    for i, grp in enumerate(others):
        items = [(s, j % 2 == 1) for j, s in enumerate(grp)]
        if i % 2 == 0:
            left = items + left
        else:
            right = right + items
    return left + right


def _place_row(devs_mirror, x0, y_anchor, flip_y):
    """Place device cells left to right from x0. flip_y: gate side faces down (PMOS row);
    y_anchor is where the source-bar side (local y=-490) of the row's tallest device lands. Every
    device's gate side lies on the row's channel edge, so that a short device's terminal wires
    do not run side by side across the row's height. Returns right edge."""
    pya = _DB
    x = x0
    depth = max((d.bbox[3] - d.bbox[1] for d, _ in devs_mirror), default=0)
    for dev, mirror_x in devs_mirror:
        x1, y1, x2, y2 = dev.bbox
        y_anchor_d = y_anchor + (depth - (y2 - y1)) * (-1 if flip_y else 1)
        if not flip_y:
            if mirror_x:  # M90: x -> -x
                t = pya.Trans(pya.Trans.M90, x + x2, y_anchor_d - y1)
            else:
                t = pya.Trans(pya.Trans.R0, x - x1, y_anchor_d - y1)
        else:
            if mirror_x:  # R180: x -> -x, y -> -y
                t = pya.Trans(pya.Trans.R180, x + x2, y_anchor_d + y1)
            else:         # M0: y -> -y
                t = pya.Trans(pya.Trans.M0, x - x1, y_anchor_d + y1)
        dev.trans = t
        x += (x2 - x1) + ROW_GAP
    return x - ROW_GAP


def _tpoint(dev, role):
    x, y = dev.terms[role]
    p = dev.trans * _DB.Point(x, y)
    return p.x, p.y


def _tbbox(dev):
    b = dev.trans * _DB.Box(*dev.bbox)
    return b.left, b.bottom, b.right, b.top


# ---------------------------------------------------------------- tracks
def _pack(spans, pairs=()):
    """spans: {net: (x1, x2)} -> ({net: line index}, line count); left-edge packing, nets sorted
    for repeatability. A pair (a, b) with both nets in spans is packed as one item on two
    adjacent lines (a below b) over the union of the two spans."""
    items = []
    paired = set()
    for a, b in pairs:
        if a in spans and b in spans and a not in paired and b not in paired:
            x1 = min(spans[a][0], spans[b][0])
            x2 = max(spans[a][1], spans[b][1])
            items.append(((x1, x2), (a, b)))
            paired.update((a, b))
    items += [(sp, (n,)) for n, sp in spans.items() if n not in paired]
    lines = []   # right end of the last segment on each line
    out = {}
    for (a, b), nets in sorted(items, key=lambda it: (it[0][0], it[0][1], it[1])):
        k = len(nets)
        for i in range(len(lines) + 1):
            while len(lines) < i + k:
                lines.append(None)
            if all(e is None or a >= e + TRACK_GAP_X for e in lines[i:i + k]):
                for j, n in enumerate(nets):
                    lines[i + j] = b
                    out[n] = i + j
                break
    return out, len(lines)


def net_classes(devices, vdd="vdd", vss="vss"):
    """{net: class} from the devices' optional `net_class` ({terminal role: class}); the one
    class the engine acts on is "clock". A net given two classes, or a supply given one, is an
    error."""
    out = {}
    for d in devices:
        for role, cls in (d.get("net_class") or {}).items():
            if role not in d["nets"]:
                raise LayoutError(f"{d['name']}: net_class names terminal {role!r}, which it has not")
            if cls not in NET_CLASSES:
                raise LayoutError(f"{d['name']}: unknown net class {cls!r}")
            net = d["nets"][role]
            if net in (vdd, vss):
                raise LayoutError(f"{d['name']}: supply {net} cannot be of class {cls}")
            if out.setdefault(net, cls) != cls:
                raise LayoutError(f"net {net} is given classes {out[net]} and {cls}")
    return out


def net_pairs(devices, exclude=()):
    """Differential net pairs from matched device pairs: in a group of exactly two devices of the
    same kind and size, each terminal whose nets differ gives a pair (first device's net, second's).
    Supplies and nets in `exclude` are left out; a net that would be in two pairs is in none."""
    groups = {}
    for d in devices:
        if d.get("group") is not None:
            groups.setdefault(d["group"], []).append(d)
    cand = []
    for g in sorted(groups, key=str):
        devs = groups[g]
        if len(devs) != 2:
            continue
        a, b = devs
        if (a["kind"], a["w_um"], a["l_um"], a.get("ng", 1), a.get("bends", 0)) != \
                (b["kind"], b["w_um"], b["l_um"], b.get("ng", 1), b.get("bends", 0)):
            continue
        for role in sorted(a["nets"]):
            na, nb = a["nets"][role], b["nets"].get(role)
            if nb is None or na == nb or na in exclude or nb in exclude:
                continue
            cand.append((na, nb))
    partner = {}
    bad = set()
    for na, nb in cand:
        for x, y in ((na, nb), (nb, na)):
            if partner.setdefault(x, y) != y:
                bad.add(x)
    out = []
    for na, nb in cand:
        if na in bad or nb in bad or partner.get(nb) != na:
            continue
        if (na, nb) not in out and (nb, na) not in out:
            out.append((na, nb))
    return out


def channel_pairs(pairs, chan):
    """The pairs that share one span in a channel (chan: {net: [x of its vias there]}): those whose
    two nets each run along it (vias more than one PAD apart). A net met in one place only (a
    terminal with its jumper over it) is packed alone: the partner's span would give it a track
    that joins nothing past that place (a dead Metal3 stub)."""
    def runs(n):
        xs = chan.get(n) or ()
        return bool(xs) and max(xs) - min(xs) > PAD
    return [p for p in pairs if runs(p[0]) and runs(p[1])]


def switched_nets(devices, clocks, vdd="vdd", vss="vss"):
    """Nets on the source or drain of a device whose gate is a clock net (the switches' nets)."""
    out = set()
    for d in devices:
        if d["kind"] in ("nmos", "pmos") and d["nets"]["g"] in clocks:
            out.update(d["nets"][r] for r in ("s", "d"))
    return out - set(clocks) - {vdd, vss}


def _pack_channel(spans, clocks, supply, pairs, shielded, row_below, near=()):
    """Lines of one channel: ({net: line index}, line count, [extra supply line indices]).

    Not shielded (or no supply track in the channel and no clock net): _pack of every net, pairs
    on adjacent lines. Shielded, from the device row outwards: the clock nets on lines of their
    own next to the row (short gate wires), the supply's track, slots of the `near` pairs (the
    switches' nets: their terminal wires run side by side only up to the first of their tracks),
    the other `near` nets, a supply track, slots of the other pairs, the other nets. A slot is
    (a, b, supply): with the supply track before it, each net of a pair has its partner on one side
    and a supply track on the other. Every supply track spans the whole channel; the two nets of a
    pair share one span. row_below: line 0 is next to the channel's device row (below it);
    otherwise the order is reversed."""
    for a, b in pairs:               # the two nets of a pair: one span (equal tracks)
        if a in spans and b in spans:
            u = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
            spans[a] = spans[b] = u
    if shielded and supply not in spans and any(n in clocks for n in spans):
        raise LayoutError(f"clock nets {sorted(n for n in spans if n in clocks)} in a channel "
                          f"without its supply {supply} to shield them")
    if not shielded or supply not in spans:
        out, n = _pack(spans, pairs)
        return out, n, []
    spans[supply] = (min(s[0] for s in spans.values()), max(s[1] for s in spans.values()))
    clk = {n: sp for n, sp in spans.items() if n in clocks}
    rest = {n: sp for n, sp in spans.items() if n not in clk and n != supply}
    in_pair = {n for p in pairs for n in p if p[0] in rest and p[1] in rest}
    pos, shields = {}, []
    cline, nc = _pack(clk, pairs)
    pos.update(cline)
    pos[supply] = nc
    base = nc + 1                    # the line after the last supply track
    for group in (True, False):
        sel = {n: sp for n, sp in rest.items() if (n in near) == group}
        pline, npl = _pack({n: sp for n, sp in sel.items() if n in in_pair}, pairs)
        sline, ns = _pack({n: sp for n, sp in sel.items() if n not in in_pair})
        if npl and base != (shields[-1] + 1 if shields else nc + 1):
            shields.append(base)     # singles before these slots: close them off
            base += 1
        for n, k in pline.items():   # _pack puts pairs on lines (2m, 2m+1)
            pos[n] = base + 3 * (k // 2) + (k % 2)
        shields += [base + 3 * m + 2 for m in range(npl // 2)]
        base += 3 * (npl // 2)
        for n, k in sline.items():
            pos[n] = base + k
        base += ns
    total = base
    if row_below:
        return pos, total, shields
    return ({n: total - 1 - k for n, k in pos.items()}, total, [total - 1 - k for k in shields])


def check_macros(macros, layout):
    """A macro: {"name", "cell": a pya.Cell of `layout`, "bbox": (x1, y1, x2, y2) nm in the cell's
    coordinates, holding all of the cell, "terms": [(net, x, y), ...]} with every term on the
    bottom edge (y = y1), its Metal4 (200 nm wide, x +- 100) there in the cell, inside the bbox
    by that half width and at least MIN_TERM_PITCH from the next term. Refuses anything else."""
    names = set()
    for m in macros:
        for key in ("name", "cell", "bbox", "terms"):
            if key not in m:
                raise LayoutError(f"macro {m.get('name', m)!r} has no {key}")
        name = m["name"]
        if name in names:
            raise LayoutError(f"macro name {name} twice")
        names.add(name)
        cell = m["cell"]
        if cell.layout() is not layout:
            raise LayoutError(f"macro {name}: its cell is not in the layout")
        x1, y1, x2, y2 = m["bbox"]
        if any(v % GRID for v in (x1, y1, x2, y2)) or x2 <= x1 or y2 <= y1:
            raise LayoutError(f"macro {name}: bbox {m['bbox']} is empty or off the grid")
        b = cell.bbox()
        if b.empty() or b.left < x1 or b.bottom < y1 or b.right > x2 or b.top > y2:
            raise LayoutError(f"macro {name}: cell {cell.name} ({b}) is not inside its bbox "
                              f"{m['bbox']}")
        if not m["terms"]:
            raise LayoutError(f"macro {name} has no terms")
        m4 = None
        li = layout.find_layer(*L_M4)
        if li is not None:
            m4 = _DB.Region(cell.begin_shapes_rec(li))
        xs = []
        for t in m["terms"]:
            if len(t) != 3 or not isinstance(t[0], str) or not t[0]:
                raise LayoutError(f"macro {name}: term {t!r} is not (net, x, y)")
            net, x, y = t
            if y != y1:
                raise LayoutError(f"macro {name}: term {net} at y {y} is not on its bottom edge {y1}")
            if x % GRID or x - WIRE // 2 < x1 or x + WIRE // 2 > x2:
                raise LayoutError(f"macro {name}: term {net} at x {x} off the grid or not inside "
                                  f"the bbox")
            foot = _DB.Region(_DB.Box(x - WIRE // 2, y1, x + WIRE // 2, y1 + WIRE))
            if m4 is None or not (foot - m4).is_empty():
                raise LayoutError(f"macro {name}: no Metal4 wire of term {net} at x {x} on the "
                                  f"bottom edge")
            xs.append(x)
        xs.sort()
        for a, c in zip(xs, xs[1:]):
            if c - a < MIN_TERM_PITCH:
                raise LayoutError(f"macro {name}: terms at x {a} and {c} are closer than "
                                  f"{MIN_TERM_PITCH} nm")


def block_macro(layout, cell, info, take, name, clear=1500, pitch=800, drop=1500):
    """A block drawn by build() (its top `cell` in `layout`, its `info`) wrapped for another
    block's top row: a cell `name` holding it, where each pin in `take` has its Metal3 track
    carried on past the block's bounding box (a pin at the left end of its track to the left, one
    at the right end, a clock, to the right; the nearest column `clear` out, the next `pitch`
    further) to a Via3 and a Metal4 wire straight down to the wrapper's bottom edge, `drop` below
    the block. Returns (cell, bbox, {pin: (x, y)}): the wrapper, its bbox and each term's point
    on the bottom edge, in the wrapper's coordinates (the block at its own origin). The pins not
    in `take` are not brought out."""
    pya = _kit_db()
    if layout.has_cell(name):
        raise LayoutError(f"cell {name} is in the layout already")
    x1, y1, x2, y2 = (round(v * 1000) for v in info["bbox_um"])
    missing = [p for p in take if p not in info["pins"]]
    if missing:
        raise LayoutError(f"{cell.name} has no pins {missing}")
    xc = (x1 + x2) / 2
    side = {p: ("L" if info["pins"][p][0] * 1000 < xc else "R") for p in take}
    w = layout.create_cell(name)
    w.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    dr = _Drawer(layout)
    yb = y1 - drop
    pos = {}
    for s in ("L", "R"):
        # the nearest column for the pin nearest the bottom: the columns never cross a track
        # carried out further (each track ends at its own column)
        ps = sorted((p for p in take if side[p] == s), key=lambda p: info["pins"][p][1])
        for k, p in enumerate(ps):
            px, py = (round(v * 1000) for v in info["pins"][p])
            if s == "L":
                x = x1 - clear - k * pitch
                dr.box(w, L_M3, x - VIA // 2 - 50, py - TRACK // 2, px, py + TRACK // 2)
            else:
                x = x2 + clear + k * pitch
                dr.box(w, L_M3, px, py - TRACK // 2, x + VIA // 2 + 50, py + TRACK // 2)
            dr.cbox(w, L_V3, x, py, VIA)
            dr.box(w, L_M4, x - WIRE // 2, yb, x + WIRE // 2, py + VIA // 2 + 50)
            pos[p] = (x, yb)
    b = w.bbox()
    return w, (b.left, b.bottom, b.right, b.top), pos


def _antenna_bridges(devices, macros, pins, pin_x, pin_ch, lower, upper, lspan, uspan, taken,
                     vdd, vss):
    """{net: (channel, x)}: where a pin's track is cut and joined by a Metal4 bridge. The kit's
    antenna deck sums, layer by layer, the metal of a net as it is joined up to that layer, over
    its gates' area; a net with no diffusion in the block (an input: MOS gates only, no source,
    drain, resistor or macro term) is held to Ant.b (200). A pin at the block's edge gives its
    track a stretch from the pin to the first terminal that carries no gate; cut there and
    joined in Metal4, that stretch is no part of the gates' net at the Metal3 step, and at the
    Metal4 step only the Metal4 counts. A pin's track gets the bridge when its Metal3 area over
    the gate area it reaches in that channel is above ANT_BRIDGE_RATIO, at the first x next to
    its first terminal that keeps the bridge BRIDGE_CLEAR from every vertical Metal4 wire
    (`taken`: capacitor and macro drops, jumpers); none when the stretch has no room for it."""
    diff = {vdd, vss}
    gate = {}
    for d in devices:
        n = d["nets"]
        if d["kind"] in ("nmos", "pmos"):
            diff.update((n["s"], n["d"]))
            key = (n["g"], "L" if d["kind"] == "nmos" else "U")
            gate[key] = gate.get(key, 0.0) + d["w_um"] * d["l_um"]
        elif d["kind"] == "rppd":
            diff.update((n["a"], n["b"]))
    diff.update(t[0] for m in macros for t in m["terms"])
    out = {}
    for p in pins:
        ch = pin_ch[p]
        g = gate.get((p, ch), 0.0)
        if p in diff or g <= 0:
            continue
        a, b = (lspan if ch == "L" else uspan)[p]
        if (b - a) * TRACK / 1e6 / g <= ANT_BRIDGE_RATIO:
            continue
        xs = [x for x in (lower if ch == "L" else upper)[p] if x != pin_x[p]]
        left = pin_x[p] - a < b - pin_x[p]          # the pin at the track's left end
        step = -200 if left else 200
        xc = snap(min(xs) - 200 - BRIDGE_HALF) if left else snap(max(xs) + 200 + BRIDGE_HALF)
        while (xc - BRIDGE_HALF - 145 >= a + 600) if left else (xc + BRIDGE_HALF + 145 <= b - 600):
            if all(abs(t - xc) >= BRIDGE_HALF + BRIDGE_CLEAR for t in taken):
                out[p] = (ch, xc)
                break
            xc += step
    return out


def build(devices, pins, top, vdd="vdd", vss="vss", guard_ring=False, layout=None, prefix="",
          macros=()):
    """Draw the block. Returns (layout, top_cell, info) with info: bbox_um, tracks, rows.

    layout: a pya.Layout (dbu 1 nm) to draw into, else a new one; prefix: the start of the name of
    every cell this drawing makes but the top cell (see _Drawer), so that a block drawn by this
    engine can be drawn into another block's Layout and placed there (block_macro) with the same
    drawing as on its own. macros: cells of that Layout placed in the top row (see check_macros);
    their terms are taken down to their nets' tracks, and their nets count as the devices' nets.

    guard_ring: one closed substrate tie ring (Activ, pSD, Cont, Metal1 as in _tie) around
    everything drawn, RING_GAP outside the block's bounding box, its Metal1 joined to the vss tie
    strip's Metal1 at both ends of that strip (vss by metal); info["guard_ring"] gives its net,
    outer box (Activ) and widths. The pins' Metal3 tracks lie inside it and are reached over it."""
    pya = _kit_db()
    check_devices(devices, vdd=vdd, vss=vss)
    macros = list(macros)
    if macros and layout is None:
        raise LayoutError("macros are cells of a Layout: pass that Layout (layout=)")
    check_macros(macros, layout)
    nets = all_nets(devices) | {t[0] for m in macros for t in m["terms"]}
    for p in pins:
        if p not in nets:
            raise LayoutError(f"pin {p} is on no device or macro")
    kinds = {d["kind"] for d in devices}
    for s, k in ((vss, "nmos"), (vdd, "pmos"), (vss, "rppd")):
        if k in kinds and s not in pins:
            what = "the rppd substrate" if k == "rppd" else f"the {k} bulk"
            raise LayoutError(f"supply {s} ({what}) is not a pin")

    if layout is None:
        ly = pya.Layout()
        ly.dbu = 0.001
    else:
        ly = layout
        if abs(ly.dbu - 0.001) > 1e-12:
            raise LayoutError(f"the layout's dbu is {ly.dbu} um, this engine draws in 1 nm")
        if ly.has_cell(top):
            raise LayoutError(f"cell {top} is in the layout already")
    dr = _Drawer(ly, prefix)
    topc = ly.create_cell(top)

    nspecs = [d for d in devices if d["kind"] == "nmos"]
    pspecs = [d for d in devices if d["kind"] == "pmos"]
    cspecs = [d for d in devices if d["kind"] == "cmim"]
    made = {}
    for d in nspecs + pspecs:
        made[d["name"]] = _mos_cell(dr, d)
    for d in cspecs:
        made[d["name"]] = _cap_cell(dr, d)
    rspecs = [d for d in devices if d["kind"] == "rppd"]
    for d in rspecs:
        made[d["name"]] = _res_cell(dr, d)

    x_tap = 0                      # tie drops (Metal2) at the left of both rows
    x_rows = x_tap + HP + ROW_GAP + 300
    # a second NWell tie strip under the PMOS row when its tallest finger needs it (LU.a)
    bottom_tie = any(nm(d["w_um"]) // int(d.get("ng", 1)) > ONE_TIE_PFINGER_W for d in pspecs)
    # resistors sit in the NMOS row (on the substrate; both terminals taken up to the lower channel)
    nrow = [(made[s["name"]], m)
            for s, m in row_order([d for d in devices if d["kind"] in ("nmos", "rppd")])]
    prow = [(made[s["name"]], m) for s, m in row_order(pspecs)]
    crow = [(made[s["name"]], m) for s, m in row_order(cspecs)]

    # ---- NMOS row: source-bar side at y=0, gates up
    y_nrow = 0
    xr_n = _place_row(nrow, x_rows, y_nrow, flip_y=False) if nrow else x_rows
    n_top = max((_tbbox(d)[3] for d, _ in nrow), default=y_nrow)
    xr_p_guess = _place_row(prow, x_rows, 0, flip_y=True) if prow else x_rows
    x_right = max(xr_n, xr_p_guess)

    # ---- terminal points per channel
    lower, upper = {}, {}          # net -> list of x
    pts = []                       # (channel, net, x, y, kind) kind: m2 (device) or m4 (cap)
    for d, _ in nrow:
        for role in d.wires:
            x, y = _tpoint(d, role)
            net = d.spec["nets"][role]
            lower.setdefault(net, []).append(x)
            pts.append(("L", net, x, y, "m2"))
    for d, _ in prow:
        for role in d.wires:
            x, _y = _tpoint(d, role)
            net = d.spec["nets"][role]
            upper.setdefault(net, []).append(x)
    if nrow:
        lower.setdefault(vss, []).append(x_tap)
    if prow:
        upper.setdefault(vdd, []).append(x_tap)

    # capacitor row x positions (y later)
    xc = x_rows
    for d, m in crow:
        x1, y1, x2, y2 = d.bbox
        d._x = xc - x1
        d._m = m
        xc += (x2 - x1) + 1800
    # macros to the right of the capacitors, in list order
    xm = xc + (MACRO_GAP - 1800 if crow else 0)
    mac_x = []
    for m in macros:
        mac_x.append(xm - m["bbox"][0])
        xm += m["bbox"][2] - m["bbox"][0] + MACRO_GAP
    x_right = max(x_right, xc - 1800, xm - MACRO_GAP)
    cap_pts = []
    for d, m in crow:
        for role in ("bot", "top"):
            x = d._x + d.terms[role][0]
            net = d.spec["nets"][role]
            ch = "U" if net in upper else ("L" if net in lower else "U")
            (upper if ch == "U" else lower).setdefault(net, []).append(x)
            cap_pts.append((ch, net, x, d, role))
    mac_pts = []                   # (channel, net, x) of each macro term
    for m, dx in zip(macros, mac_x):
        for net, tx, _ty in m["terms"]:
            ch = "U" if net in upper else ("L" if net in lower else "U")
            (upper if ch == "U" else lower).setdefault(net, []).append(dx + tx)
            mac_pts.append((ch, net, dx + tx))

    # ---- jumpers (Metal4) for nets in both channels: inside the overlap of the net's two spans
    # where possible, clear of every other Metal4 wire (capacitor drops and other jumpers)
    both = sorted(set(lower) & set(upper))
    taken = [x for _c, _n, x, _d, _r in cap_pts] + [x for _c, _n, x in mac_pts]
    x_jump = {}
    for net in both:
        a = max(min(lower[net]), min(upper[net]))
        b = min(max(lower[net]), max(upper[net]))
        xj = _free_x(snap((a + b) / 2), taken)
        x_jump[net] = xj
        taken.append(xj)
        lower[net].append(xj)
        upper[net].append(xj)
    x_left = x_tap - 1500
    classes = net_classes(devices, vdd=vdd, vss=vss)
    clocks = {n for n, c in classes.items() if c == "clock"}
    # the pins at the left edge, but a clock's at the right edge, next to its switches: a clock
    # net holds small gates only, and the antenna rule (Ant.b: metal at most 200 times the gate
    # area on a net without diffusion) bounds its track's length
    x_pin_r = max([max(xs) for xs in lower.values()] + [max(xs) for xs in upper.values()]) + 1500
    pin_x = {p: (x_pin_r - 300 if p in clocks else x_left + 300) for p in pins}
    pin_ch = {}
    for p in pins:
        ch = "L" if p in lower else "U"
        pin_ch[p] = ch
        (lower if ch == "L" else upper)[p].append(pin_x[p])

    def spans(chan):
        return {n: (min(xs) - 300, max(xs) + 300) for n, xs in chan.items()}
    lspan, uspan = spans(lower), spans(upper)
    for p, ch in pin_ch.items():
        sp = lspan if ch == "L" else uspan
        sp[p] = (x_left, sp[p][1]) if p not in clocks else (sp[p][0], x_pin_r)
    bridges = _antenna_bridges(devices, macros, pins, pin_x, pin_ch, lower, upper, lspan, uspan,
                               taken, vdd, vss)
    pairs = net_pairs(devices, exclude={vdd, vss})
    # a list with net classes gets shielded channels (see _pack_channel)
    shielded = bool(classes)
    near = switched_nets(devices, clocks, vdd=vdd, vss=vss)
    lpairs, upairs = channel_pairs(pairs, lower), channel_pairs(pairs, upper)
    lline, nl, lshield = _pack_channel(lspan, clocks, vss, lpairs, shielded, row_below=True,
                                       near=near)
    uline, nu, ushield = _pack_channel(uspan, clocks, vdd, upairs, shielded, row_below=False,
                                       near=near)

    y_l0 = n_top + CHAN_GAP
    ly_of = {n: y_l0 + i * TRACK_PITCH for n, i in lline.items()}
    y_u0 = y_l0 + max(nl - 1, 0) * TRACK_PITCH + CHAN_GAP + TRACK_PITCH
    uy_of = {n: y_u0 + i * TRACK_PITCH for n, i in uline.items()}
    lshield_y = [y_l0 + i * TRACK_PITCH for i in lshield]
    ushield_y = [y_u0 + i * TRACK_PITCH for i in ushield]
    y_ctop = y_u0 + max(nu - 1, 0) * TRACK_PITCH

    # ---- PMOS row: gate side down, lowest point CHAN_GAP above the top track
    if prow:
        depth = max(d.bbox[3] - d.bbox[1] for d, _ in prow)  # source-bar side to gate side
        y_panchor = y_ctop + CHAN_GAP + depth + (BOTTOM_TIE_H if bottom_tie else 0)
        _place_row(prow, x_rows, y_panchor, flip_y=True)
        p_top = max(_tbbox(d)[3] for d, _ in prow)
    else:
        y_panchor = p_top = y_ctop + CHAN_GAP
    for d, _ in nrow + prow:
        topc.insert(pya.CellInstArray(d.cell.cell_index(), d.trans))

    # ---- Metal2 verticals from MOS terminals to their tracks
    for d, _ in nrow:
        for role in d.wires:
            x, y = _tpoint(d, role)
            yt = ly_of[d.spec["nets"][role]]
            dr.box(topc, L_M2, x - WIRE // 2, y, x + WIRE // 2, yt)
            dr.via(topc, L_V2, L_M2, L_M3, x, yt)
    for d, _ in prow:
        for role in d.wires:
            x, y = _tpoint(d, role)
            yt = uy_of[d.spec["nets"][role]]
            dr.box(topc, L_M2, x - WIRE // 2, yt, x + WIRE // 2, y)
            dr.via(topc, L_V2, L_M2, L_M3, x, yt)

    # ---- substrate tie strip under the NMOS row, NWell tie strip over the PMOS row
    x_t1, x_t2 = x_tap - 400, max(xr_n, x_rows) + 300
    if nrow:
        y_tm2 = y_nrow - 190          # 190 nm below the source bars (Metal1)
        y_tm1 = y_tm2 - 260
        _tie(dr, topc, x_t1, x_t2, y_tm1, y_tm2, p_type=True)
        dr.via(topc, L_V1, L_M1, L_M2, x_tap, (y_tm1 + y_tm2) // 2)
        dr.box(topc, L_M2, x_tap - WIRE // 2, (y_tm1 + y_tm2) // 2, x_tap + WIRE // 2,
               max([ly_of[vss]] + lshield_y))
        for y in [ly_of[vss]] + lshield_y:
            dr.via(topc, L_V2, L_M2, L_M3, x_tap, y)

    nw_top = p_top
    if prow:
        xr_p = max(_tbbox(d)[2] for d, _ in prow)
        y_nt1 = y_panchor + 190
        y_nt2 = y_nt1 + 260
        _tie(dr, topc, x_t1, xr_p + 300, y_nt1, y_nt2, p_type=False)
        dr.via(topc, L_V1, L_M1, L_M2, x_tap, (y_nt1 + y_nt2) // 2)
        dr.box(topc, L_M2, x_tap - WIRE // 2, min([uy_of[vdd]] + ushield_y), x_tap + WIRE // 2,
               (y_nt1 + y_nt2) // 2)
        for y in [uy_of[vdd]] + ushield_y:
            dr.via(topc, L_V2, L_M2, L_M3, x_tap, y)
        nw_y1 = min(_tbbox_layer(ly, d, L_NWELL)[1] for d, _ in prow)
        if bottom_tie:
            y_low = min(_tbbox(d)[1] for d, _ in prow)
            y_bt2 = y_low - 190
            y_bt1 = y_bt2 - 260
            _tie(dr, topc, x_t1, xr_p + 300, y_bt1, y_bt2, p_type=False)
            dr.via(topc, L_V1, L_M1, L_M2, x_tap, (y_bt1 + y_bt2) // 2)  # on the vdd drop
            nw_y1 = min(nw_y1, y_bt1 - 20 - 400)
        # one NWell over the PMOS row and its tie strips
        dr.box(topc, L_NWELL, x_t1 - 400, nw_y1, xr_p + 700, y_nt2 + 20 + 400)
        nw_top = y_nt2 + 420

    # ---- capacitor row above the NWell, plates taken down in Metal4
    y_cap = nw_top + 1500          # the MIM's lower edge
    for d, m in crow:
        d.trans = pya.Trans(pya.Trans.R0, d._x, y_cap)
        topc.insert(pya.CellInstArray(d.cell.cell_index(), d.trans))
    for ch, net, x, d, role in cap_pts:
        yt = (uy_of if ch == "U" else ly_of)[net]
        ytop = y_cap + d.terms[role][1]
        dr.box(topc, L_M4, x - WIRE // 2, yt, x + WIRE // 2, ytop)
        dr.via(topc, L_V3, L_M3, L_M4, x, yt)

    # ---- macros above the NWell, each term taken straight down in Metal4 (a 200 nm wire with
    # its Via3 at its lower end: 5 nm side enclosure, 50 nm end cap, so terms 410 nm apart pass)
    y_mac = nw_top + MACRO_GAP     # the macros' bottom edge
    mac_info = []
    for m, dx in zip(macros, mac_x):
        t = pya.Trans(pya.Trans.R0, dx, y_mac - m["bbox"][1])
        topc.insert(pya.CellInstArray(m["cell"].cell_index(), t))
        x1, y1, x2, y2 = m["bbox"]
        mac_info.append({"name": m["name"], "cell": m["cell"].name,
                         "origin_um": [dx / 1000, (y_mac - m["bbox"][1]) / 1000],
                         "bbox_um": [(x1 + dx) / 1000, y_mac / 1000, (x2 + dx) / 1000,
                                     (y2 - y1 + y_mac) / 1000],
                         "terms": [[net, (tx + dx) / 1000, y_mac / 1000] for net, tx, _ in m["terms"]]})
    for ch, net, x in mac_pts:
        yt = (uy_of if ch == "U" else ly_of)[net]
        dr.box(topc, L_M4, x - WIRE // 2, yt - VIA // 2 - 50, x + WIRE // 2, y_mac)
        dr.cbox(topc, L_V3, x, yt, VIA)

    # ---- jumpers
    for net, x in x_jump.items():
        dr.box(topc, L_M4, x - WIRE // 2, ly_of[net], x + WIRE // 2, uy_of[net])
        dr.via(topc, L_V3, L_M3, L_M4, x, ly_of[net])
        dr.via(topc, L_V3, L_M3, L_M4, x, uy_of[net])

    # ---- tracks
    for ch, chan_span, y_of in (("L", lspan, ly_of), ("U", uspan, uy_of)):
        for net, (a, b) in chan_span.items():
            y = y_of[net]
            xc = bridges.get(net, (None, None))[1] if bridges.get(net, (None,))[0] == ch else None
            if xc is None:
                dr.box(topc, L_M3, snap(a), y - TRACK // 2, snap(b), y + TRACK // 2)
                continue
            # the track cut at xc and joined by a Metal4 bridge (see _antenna_bridges)
            h = BRIDGE_GAP // 2
            dr.box(topc, L_M3, snap(a), y - TRACK // 2, xc - h, y + TRACK // 2)
            dr.box(topc, L_M3, xc + h, y - TRACK // 2, snap(b), y + TRACK // 2)
            for xv in (xc - h - 145, xc + h + 145):
                dr.cbox(topc, L_V3, xv, y, VIA)
            dr.box(topc, L_M4, xc - BRIDGE_HALF, y - WIRE // 2, xc + BRIDGE_HALF, y + WIRE // 2)
    for chan_span, sup, ys in ((lspan, vss, lshield_y), (uspan, vdd, ushield_y)):
        for y in ys:
            a, b = chan_span[sup]
            dr.box(topc, L_M3, snap(a), y - TRACK // 2, snap(b), y + TRACK // 2)

    # ---- pins: label (text datatype) and pin box at the left end of the net's track (a clock's
    # at the right end)
    for p in pins:
        y = (ly_of if pin_ch[p] == "L" else uy_of)[p]
        dr.box(topc, L_M3_PIN, pin_x[p] - 300, y - TRACK // 2, pin_x[p] + 300, y + TRACK // 2)
        t = pya.Text(p, pya.Trans(pin_x[p], y))
        t.size = 200
        topc.shapes(dr.li(L_M3_TEXT)).insert(t)

    ring = None
    if guard_ring:
        if not nrow:
            raise LayoutError("a guard ring needs the vss tie strip (an nmos or rppd device)")
        ring = _guard_ring(dr, topc, (x_t1, y_tm1, x_t2, y_tm2), vss)

    bb = topc.bbox()
    info = {
        "bbox_um": [bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000],
        "size_um": [bb.width() / 1000, bb.height() / 1000],
        "tracks": {"lower": nl, "upper": nu},
        "net_tracks": {net: [{"channel": ch, "y_um": yo[net] / 1000,
                              "x_um": [snap(sp[net][0]) / 1000, snap(sp[net][1]) / 1000]}
                             for ch, sp, yo in (("lower", lspan, ly_of), ("upper", uspan, uy_of))
                             if net in sp]
                       for net in sorted(set(lspan) | set(uspan))},
        "shield_tracks": [{"net": sup, "channel": ch, "y_um": y / 1000,
                           "x_um": [snap(sp[sup][0]) / 1000, snap(sp[sup][1]) / 1000]}
                          for ch, sup, sp, ys in (("lower", vss, lspan, lshield_y),
                                                  ("upper", vdd, uspan, ushield_y))
                          for y in ys],
        "pins": {p: [pin_x[p] / 1000, (ly_of if pin_ch[p] == "L" else uy_of)[p] / 1000]
                 for p in pins},
        "jumpers_x_um": {net: x / 1000 for net, x in x_jump.items()},
        "antenna_bridges": {net: {"channel": "lower" if ch == "L" else "upper", "x_um": x / 1000}
                            for net, (ch, x) in sorted(bridges.items())},
        "net_classes": {n: classes[n] for n in sorted(classes)},
        "net_pairs": [list(p) for p in pairs],
        "channel_pairs": {"lower": [list(p) for p in lpairs], "upper": [list(p) for p in upairs]},
        "rows": {"nmos": [d.spec["name"] for d, _ in nrow if d.kind == "nmos"],
                 "pmos": [d.spec["name"] for d, _ in prow],
                 "cmim": [d.spec["name"] for d, _ in crow],
                 "rppd": [d.spec["name"] for d, _ in nrow if d.kind == "rppd"],
                 "macros": [m["name"] for m in macros]},
        "macros": mac_info,
    }
    if ring is not None:
        info["guard_ring"] = ring
    return ly, topc, info


def _ring_contacts(a, b):
    """Contact centres from a to b (both included) at most RING_CONT_PITCH apart, on the grid."""
    n = max(1, -(-(b - a) // RING_CONT_PITCH))
    return [a + snap((b - a) * k / n) for k in range(n + 1)]


def _guard_ring(dr, cell, tie, vss):
    """Draw the guard ring around everything in cell; tie = the vss tie strip's Metal1 box
    (x1, y1, x2, y2), joined to the ring by Metal1 straps on its own line at both ends.
    Returns info["guard_ring"]."""
    bb = cell.bbox()
    # Metal1 centre line of the ring: pSD (RING_PSD_EXT past the Metal1) RING_GAP clear of bb
    off = RING_GAP + RING_PSD_EXT + RING_M1 // 2
    cx1, cy1 = snap(bb.left - off), snap(bb.bottom - off)
    cx2, cy2 = snap(bb.right + off), snap(bb.top + off)
    h = RING_M1 // 2
    sides = [(cx1 - h, cy1 - h, cx2 + h, cy1 + h), (cx1 - h, cy2 - h, cx2 + h, cy2 + h),
             (cx1 - h, cy1 - h, cx1 + h, cy2 + h), (cx2 - h, cy1 - h, cx2 + h, cy2 + h)]
    for x1, y1, x2, y2 in sides:
        dr.box(cell, L_M1, x1, y1, x2, y2)
        dr.box(cell, L_ACTIV, x1 - 20, y1 - 20, x2 + 20, y2 + 20)
        dr.box(cell, L_PSD, x1 - RING_PSD_EXT, y1 - RING_PSD_EXT, x2 + RING_PSD_EXT,
               y2 + RING_PSD_EXT)
    pts = set()
    for x in _ring_contacts(cx1, cx2):
        pts.update({(x, cy1), (x, cy2)})
    for y in _ring_contacts(cy1, cy2):
        pts.update({(cx1, y), (cx2, y)})
    for x, y in sorted(pts):
        dr.cbox(cell, L_CONT, x, y, CONT)
    # the joints: the vss tie strip's Metal1 carried out to the ring on both sides
    tx1, ty1, tx2, ty2 = tie
    joints = [(cx1 + h, ty1, tx1, ty2), (tx2, ty1, cx2 - h, ty2)]
    for j in joints:
        dr.box(cell, L_M1, *j)
    ax1, ay1, ax2, ay2 = cx1 - h - 20, cy1 - h - 20, cx2 + h + 20, cy2 + h + 20
    return {"net": vss, "outer_um": [ax1 / 1000, ay1 / 1000, ax2 / 1000, ay2 / 1000],
            "width_um": (RING_M1 + 40) / 1000, "metal1_width_um": RING_M1 / 1000,
            "psd_width_um": (RING_M1 + 2 * RING_PSD_EXT) / 1000,
            "cont_pitch_max_um": RING_CONT_PITCH / 1000, "contacts": len(pts),
            "joints_um": [[v / 1000 for v in j] for j in joints]}


def _free_x(x0, taken, clear=JUMPER_CLEAR):
    """The x nearest x0 (5 nm grid, steps of 200 nm) at least `clear` from every x in taken."""
    for k in range(20000):
        x = x0 + ((k + 1) // 2) * 200 * (1 if k % 2 else -1)   # x0, +200, -200, +400, ...
        if all(abs(x - t) >= clear for t in taken):
            return x
    raise LayoutError("no free x for a jumper")


def _tbbox_layer(ly, dev, ld):
    li = ly.find_layer(*ld)
    b = dev.cell.bbox(li) if li is not None else None
    if b is None or b.empty():
        return _tbbox(dev)
    t = dev.trans * b
    return t.left, t.bottom, t.right, t.top


def _tie(dr, cell, x1, x2, y1, y2, p_type):
    """A tie strip: Metal1 y1..y2 (260 nm) on Activ with a contact every 720 nm
    (p_type: pSD substrate tie, else an N+ NWell tie)."""
    x1, x2 = snap(x1), snap(x2)
    dr.box(cell, L_M1, x1, y1, x2, y2)
    dr.box(cell, L_ACTIV, x1 - 20, y1 - 20, x2 + 20, y2 + 20)
    if p_type:
        dr.box(cell, L_PSD, x1 - 120, y1 - 120, x2 + 120, y2 + 120)
    yc = (y1 + y2) // 2
    x = x1 + 130
    while x + 130 <= x2:
        dr.cbox(cell, L_CONT, x, yc, CONT)
        x += 720


# ---------------------------------------------------------------- a block's layout script
def block_inputs(here):
    """(block, pins, devices, guard_ring) of a block folder `here`: block.yaml's name and pins,
    sizing.py's devices(), and guard_ring True when block.yaml names `guard_ring: vss` (the
    engine's ring is on vss; another net is an error)."""
    import importlib.util
    here = Path(here)
    data = kit.read_block_yaml(here / "block.yaml")
    block = data.get("block", here.name)
    ring = data.get("guard_ring")
    if ring not in (None, "vss"):
        raise LayoutError(f"{block}: guard_ring {ring!r}: this engine draws the ring on vss only")
    spec = importlib.util.spec_from_file_location(f"{block}_sizing_layout", here / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return block, list(data["pins"]), mod.devices(), ring == "vss"


def write_block(ly, top, info, block, here, n_devices):
    """Write build/<b>/<b>.gds, blocks/<b>/<b>_layout.png and build/<b>/layout/layout.json
    (bounding box, rows, tracks); print one line. Returns 0."""
    import json
    out = kit.block_build(block)
    write(ly, top, out / f"{block}.gds", Path(here) / f"{block}_layout.png")
    (out / "layout").mkdir(parents=True, exist_ok=True)
    (out / "layout" / "layout.json").write_text(json.dumps(info, indent=1) + "\n")
    w, h = info["size_um"]
    print(f"layout {block}: {n_devices} devices, {w:.2f} x {h:.2f} um, "
          f"tracks lower/upper {info['tracks']['lower']}/{info['tracks']['upper']}")
    return 0


# ---------------------------------------------------------------- output
def write(layout, top, gds, png=None, png_width=900):
    """Write the GDS and, if asked, a small PNG drawn with the kit's layer properties."""
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if png:
        render_png(gds, top.name, png, png_width)


def render_png(gds, topname, png, width=900):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))
    view.max_hier()
    cv = view.cellview(0)
    cv.cell_name = topname
    view.zoom_fit()
    b = cv.layout().top_cell().dbbox() if cv.layout().top_cell() else None
    height = width
    if b is not None and b.width() > 0:
        height = max(200, min(2 * width, int(width * b.height() / b.width())))
    view.set_config("background-color", "#ffffff")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


# ---------------------------------------------------------------- the flow step
# ---------------------------------------------------------------- extracted coupling limits
def coupling(cc, a, b):
    """Coupling capacitance between nets a and b from {(net, net): fF} (either order)."""
    return cc.get(tuple(sorted((a, b))), 0.0)


def clock_coupling_fails(cc, nets, clocks, limit_ff):
    """Failures of the net clock coupling into each net: per clock edge a phase and its
    complement switch together, so the net coupling c(net, phi) - c(net, phib) must stay below
    limit_ff in magnitude (each sign is a failure of its own), and so must c(net, phi) alone.
    clocks: [(phi, phib), ...]. Returns a list of text (empty when all pass)."""
    out = []
    for net in nets:
        for phi, phib in clocks:
            c_net = coupling(cc, net, phi) - coupling(cc, net, phib)
            if not abs(c_net) < limit_ff:
                out.append(f"{net}: net coupling from {phi}/{phib} {c_net:+.4g} fF, limit "
                           f"{limit_ff:g} fF")
            if not coupling(cc, net, phi) < limit_ff:
                out.append(f"{net}: coupling from {phi} {coupling(cc, net, phi):.4g} fF, limit "
                           f"{limit_ff:g} fF")
    return out


def pn_balance_fails(cc, pairs, rel_tol):
    """Failures of the total coupling of each P/N net pair: the two totals (every coupling
    capacitor of the net) must differ by at most rel_tol of the larger, in either direction."""
    def total(n):
        return sum(v for k, v in cc.items() if n in k)
    out = []
    for p, n in pairs:
        tp, tn = total(p), total(n)
        if not abs(tp - tn) <= rel_tol * max(tp, tn):
            out.append(f"{p} {tp:.4g} fF against {n} {tn:.4g} fF: differ by more than "
                       f"{rel_tol:.0%}")
    return out


PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_problem(path, max_bytes=300_000):
    """None when path is a PNG (signature and a non-empty IHDR) no larger than max_bytes."""
    path = Path(path)
    if not path.is_file():
        return f"{path.name} was not written"
    data = path.read_bytes()
    if not data.startswith(PNG_SIGNATURE) or data[12:16] != b"IHDR":
        return f"{path.name} is not a PNG"
    w, h = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    if w == 0 or h == 0:
        return f"{path.name} is an empty image"
    if len(data) > max_bytes:
        return f"{path.name} is {len(data)} bytes, more than {max_bytes}"
    return None


def step(block, **opts):
    """Run blocks/<block>/layout.py; pass only if it exits 0 and wrote, in this run, the GDS with
    the one top cell <block> and the PNG (both removed before the script runs, so that a stale
    file from an earlier run is never taken for this run's)."""
    script = kit.blocks_dir() / block / "layout.py"
    if not script.is_file():
        print(f"layout: no {script}", file=sys.stderr)
        return 1
    out = kit.block_build(block)
    gds = out / f"{block}.gds"
    png = kit.blocks_dir() / block / f"{block}_layout.png"
    run_dir = out / "layout"
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in (gds, png):
        if f.exists():
            f.unlink()
    env = kit.tool_env(run_dir)
    env["PYTHONPATH"] = str(kit.REPO) + os.pathsep + env.get("PYTHONPATH", "")
    r = subprocess.run([sys.executable, str(script)], cwd=str(kit.REPO), env=env)
    if r.returncode != 0:
        print(f"layout: {script.name} exited {r.returncode}", file=sys.stderr)
        return 1
    if not gds.is_file():
        print(f"layout: {gds} was not written", file=sys.stderr)
        return 1
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError subclasses on a bad file
        print(f"layout: {gds.name} does not read: {e}", file=sys.stderr)
        return 1
    tops = [c.name for c in ly.top_cells()]
    if tops != [block]:
        print(f"layout: top cells of {gds.name} are {tops}, expected [{block}]", file=sys.stderr)
        return 1
    bad = png_problem(png)
    if bad:
        print(f"layout: {bad}", file=sys.stderr)
        return 1
    return 0
