"""Tiny layouts for the DRC and LVS gate tests, drawn with the project's layout engine and the
kit's SG13_dev PCells: an inverter (one NMOS, one PMOS) and planted rule cases around it."""
from pathlib import Path

from oxstep import layout

INV_TOP = "inv"
INV_PINS = ["a", "y", "vdd", "vss"]


def inv_devices():
    return [
        {"name": "MN", "kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
         "nets": {"d": "y", "g": "a", "s": "vss", "b": "vss"}, "group": None},
        {"name": "MP", "kind": "pmos", "w_um": 2.0, "l_um": 0.13, "ng": 2,
         "nets": {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}, "group": None},
    ]


def _inv():
    return layout.build(inv_devices(), INV_PINS, INV_TOP)


def draw_inv(gds):
    ly, top, _ = _inv()
    layout.write(ly, top, gds)
    return Path(gds)


def _m1_pair(ly, top, x0, y0, gap_nm):
    """Two Metal1 boxes 1.0 x 0.5 um side by side, gap_nm apart."""
    import pya
    li = ly.layer(8, 0)
    top.shapes(li).insert(pya.Box(x0, y0, x0 + 1000, y0 + 500))
    top.shapes(li).insert(pya.Box(x0 + 1000 + gap_nm, y0, x0 + 2000 + gap_nm, y0 + 500))


def draw_inv_m1_gaps(gds, gaps_nm):
    """The inverter with one Metal1 pair per gap, below the layout, 5 um apart."""
    ly, top, _ = _inv()
    b = top.bbox()
    for i, g in enumerate(gaps_nm):
        _m1_pair(ly, top, b.left + i * 5000, b.bottom - 3000, g)
    layout.write(ly, top, gds)
    return Path(gds)


def draw_cmim_pairs(gds, gaps_nm, side_um=5.0, top_name="mimpair"):
    """Bare cap_cmim PCells in pairs side by side, MIM edges gaps_nm apart; pairs 20 um apart."""
    pya = layout._kit_db()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    side = round(side_um * 1000)
    pc = ly.create_cell("cmim", "SG13_dev", {"w": f"{side_um:g}u", "l": f"{side_um:g}u"})
    if pc is None:
        raise RuntimeError("no cmim PCell")
    for i, g in enumerate(gaps_nm):
        y = i * 20000
        top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(0, y)))
        top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(side + g, y)))
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    return Path(gds)


def label_points(ly, top, layer=(30, 25)):
    """{label text: (x, y)} of the top cell's labels on a text layer."""
    li = ly.find_layer(*layer)
    out = {}
    for s in top.shapes(li).each():
        if s.is_text():
            out[s.text_string] = (s.text_pos.x, s.text_pos.y)
    return out


def draw_inv_short(gds, net_a, net_b):
    """The inverter with the tracks of two pins shorted by a Metal4 strap and two Via3s at their
    labels (Metal4 crosses the tracks between them without touching them)."""
    import pya
    ly, top, _ = _inv()
    pts = label_points(ly, top)
    (xa, ya), (xb, yb) = pts[net_a], pts[net_b]
    m4, v3, m3 = ly.layer(50, 0), ly.layer(49, 0), ly.layer(30, 0)
    for (x, y) in ((xa, ya), (xb, yb)):
        top.shapes(v3).insert(pya.Box(x - 95, y - 95, x + 95, y + 95))
        top.shapes(m3).insert(pya.Box(x - 145, y - 145, x + 145, y + 145))
        top.shapes(m4).insert(pya.Box(x - 145, y - 145, x + 145, y + 145))
    top.shapes(m4).insert(pya.Box(xa - 100, min(ya, yb), xa + 100, max(ya, yb)))
    layout.write(ly, top, gds)
    return Path(gds)


def draw_inv_open(gds, net):
    """The inverter with a 0.6 um gap cut into the net's labelled track between its pin and its
    first connection, leaving the label on a dangling piece."""
    import pya
    ly, top, info = _inv()
    x_pin, y_pin = (round(v * 1000) for v in info["pins"][net])
    li = ly.layer(30, 0)
    r = pya.Region(top.shapes(li))
    r -= pya.Region(pya.Box(x_pin + 500, y_pin - 300, x_pin + 1100, y_pin + 300))
    top.shapes(li).clear()
    top.shapes(li).insert(r)
    layout.write(ly, top, gds)
    return Path(gds)
