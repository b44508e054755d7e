"""A small list with macros for the layout engine's macro tests: an inverter (MN, MP: a -> y) in
the engine's rows, and in the top row the tiny inverter drawn by the engine as its own cell `inv`
(y -> z, wrapped by layout.block_macro) and one MIM capacitor cell (top plate z, bottom plate
vss) with its plates taken down to Metal4 terms. Net z is met on the macros only."""
from oxstep import layout

import tiny

TOP = "mtop"
PINS = ["a", "z", "vdd", "vss"]
INV_PREFIX = "inv_"
MIM_SIDE = 3040


def strip_devices():
    return [
        {"name": "XN", "kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
         "nets": {"d": "y", "g": "a", "s": "vss", "b": "vss"}, "group": None},
        {"name": "XP", "kind": "pmos", "w_um": 2.0, "l_um": 0.13, "ng": 1,
         "nets": {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}, "group": None},
    ]


def inv_macro(ly, take=("a", "y", "vdd", "vss"), nets=None, name="inv_macro"):
    """The tiny inverter drawn into ly (cell `inv`, prefix inv_) and wrapped; its pins mapped to
    nets of the top list (default a -> y, y -> z). Returns (macro, inverter info)."""
    nets = nets or {"a": "y", "y": "z", "vdd": "vdd", "vss": "vss"}
    _ly, cell, info = layout.build(tiny.inv_devices(), tiny.INV_PINS, tiny.INV_TOP, layout=ly,
                                   prefix=INV_PREFIX)
    w, bbox, pos = layout.block_macro(ly, cell, info, list(take), name)
    return {"name": "X1", "cell": w, "bbox": bbox,
            "terms": [(nets[p], x, y) for p, (x, y) in pos.items()]}, info


def mim_macro(ly, top_net="z", bot_net="vss", name="mim"):
    """One cmim (MIM_SIDE square): bottom plate (Metal5) through a Via4 to a Metal4 wire on the
    left, top plate (TopMetal1) over a TopVia1 and a Metal5 island to a Via4 and a Metal4 wire on
    the right; both wires end on the cell's bottom edge 1.5 um below the plate."""
    pya = layout._kit_db()
    s = MIM_SIDE
    pc = ly.create_cell("cmim", "SG13_dev", {"w": f"{s / 1000:g}u", "l": f"{s / 1000:g}u"})
    cell = ly.create_cell(name)
    cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    dr = layout._Drawer(ly)
    yb, yc = -2100, s // 2
    xb, xt = -2100, s + 2100
    dr.box(cell, layout.L_M5, xb - 310, yc - 310, -600, yc + 310)
    dr.via(cell, layout.L_V4, layout.L_M4, layout.L_M5, xb, yc)
    dr.box(cell, layout.L_M4, xb - 100, yb, xb + 100, yc)
    dr.box(cell, layout.L_TM1, 260, 260, xt + 630, s - 260)
    dr.box(cell, layout.L_TV1, xt - 210, yc - 210, xt + 210, yc + 210)
    dr.box(cell, layout.L_M5, xt - 310, yc - 1010, xt + 310, yc + 310)
    dr.via(cell, layout.L_V4, layout.L_M4, layout.L_M5, xt, yc - 700)
    dr.box(cell, layout.L_M4, xt - 100, yb, xt + 100, yc - 700)
    b = cell.bbox()
    return {"name": name, "cell": cell, "bbox": (b.left, b.bottom, b.right, b.top),
            "terms": [(bot_net, xb, yb), (top_net, xt, yb)]}


def draw(take=("a", "y", "vdd", "vss"), nets=None):
    """(layout, top cell, info) of the list with both macros."""
    ly = layout.new_layout()
    inv, _ = inv_macro(ly, take, nets)
    mim = mim_macro(ly)
    return layout.build(strip_devices(), PINS, TOP, layout=ly, macros=[inv, mim])


def cdl(inv_nets="y z vdd vss", extra=""):
    """The reference netlist: the top list, the inverter's call and the capacitor, then the
    inverter's subcircuit."""
    return (f".subckt {TOP} {' '.join(PINS)}\n"
            "MXN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            "MXP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n"
            f"XX1 {inv_nets} inv\n"
            f"Cmim z vss cap_cmim w={MIM_SIDE / 1000:g}u l={MIM_SIDE / 1000:g}u m=1\n"
            f"{extra}"
            ".ends\n"
            ".subckt inv a y vdd vss\n"
            "MMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            "MMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1\n"
            ".ends\n")
