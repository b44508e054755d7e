"""Tiny layouts for the DRC and LVS gate tests, drawn with the project's layout engine and the
kit's SG13_dev PCells: an inverter (one NMOS, one PMOS) and planted rule cases around it, and
minimum NMOS gates on Metal1 plates for the antenna rule Ant.b (drawn directly with klayout.db)."""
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


def m1_gap_boxes(gds):
    """[[x1, y1, x2, y2], ...] (um) of the gaps between the Metal1 pairs that draw_inv_m1_gaps
    drew, computed from its own placement (the inverter read back from gds)."""
    ly, top, _ = _inv()
    b = top.bbox()
    import klayout.db as kdb
    got = kdb.Layout()
    got.read(str(gds))
    li = got.find_layer(8, 0)
    out = []
    for i in range(64):
        x0, y0 = b.left + i * 5000, b.bottom - 3000
        boxes = [s.bbox() for s in got.top_cell().shapes(li).each()
                 if s.bbox().bottom == y0 and s.bbox().height() == 500
                 and x0 <= s.bbox().left < x0 + 4000]
        if len(boxes) != 2:
            break
        a, c = sorted(boxes, key=lambda bx: bx.left)
        out.append([a.right / 1000, y0 / 1000, c.left / 1000, (y0 + 500) / 1000])
    return out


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


ANT_TOP = "antgate"
ANT_SITE_PITCH = 20000  # nm between the sites of draw_gate_plates


def draw_gate_plates(gds, plates_nm, top_name=ANT_TOP):
    """One minimum NMOS (W 0.15 um, L 0.13 um, the kit's PCell) per (width, length) in plates_nm,
    its gate taken by a poly bar, one contact and a 0.26 um Metal1 neck to a Metal1 plate of that
    size; nothing else on the gate net (no diffusion: no protection diode). Sites ANT_SITE_PITCH
    apart in x; source and drain strips lengthened to M1.d's area and left open; a pSD substrate
    tie under each device (LU.b)."""
    pya = layout._kit_db()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    pc = ly.create_cell("nmos", "SG13_dev", {"w": "0.15u", "l": "0.13u", "ng": "1"})
    if pc is None:
        raise RuntimeError("no nmos PCell")
    activ, poly, cont, m1, psd = (ly.layer(*ld) for ld in ((1, 0), (5, 0), (6, 0), (8, 0), (14, 0)))
    pb = pc.bbox_per_layer(poly)            # the gate finger, 0.18 um past the active area
    xf = (pb.left + pb.right) // 2
    strips = [s.bbox() for s in pc.shapes(m1).each()]
    if len(strips) != 2:
        raise RuntimeError(f"nmos PCell: {len(strips)} Metal1 strips, expected 2")
    for i, (w, l) in enumerate(plates_nm):
        x0 = i * ANT_SITE_PITCH
        top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(x0, 0)))
        for b in strips:
            top.shapes(m1).insert(pya.Box(x0 + b.left, -330, x0 + b.right, b.bottom))
        x1, x2 = x0 - 400, x0 + 1270      # substrate tie strip, as oxstep.layout draws one
        top.shapes(m1).insert(pya.Box(x1, -1200, x2, -940))
        top.shapes(activ).insert(pya.Box(x1 - 20, -1220, x2 + 20, -920))
        top.shapes(psd).insert(pya.Box(x1 - 120, -1320, x2 + 120, -820))
        for xc in range(x1 + 130, x2 - 129, 720):
            top.shapes(cont).insert(pya.Box(xc - 80, -1150, xc + 80, -990))
        x = x0 + xf
        top.shapes(poly).insert(pya.Box(x0 + pb.left, pb.top, x0 + pb.right, pb.top + 35))
        top.shapes(poly).insert(pya.Box(x - 150, pb.top + 35, x + 150, pb.top + 375))
        yc = pb.top + 205                   # contact centre: 90 nm poly enclosure above and below
        top.shapes(cont).insert(pya.Box(x - 80, yc - 80, x + 80, yc + 80))
        top.shapes(m1).insert(pya.Box(x - 130, yc - 130, x + 130, 1500))
        top.shapes(m1).insert(pya.Box(x - w // 2, 1500, x + w // 2, 1500 + l))
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    return Path(gds)


def gate_plate_areas(gds, n_sites, top_name=ANT_TOP):
    """[(gate um2, Metal1 um2 on the gate net)] per site of draw_gate_plates, from the written GDS:
    gate = GatPoly and Activ; the net's Metal1 = merged Metal1 touching a contact on GatPoly."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)

    def reg(l, d):
        return db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()

    activ, poly, cont, m1 = reg(1, 0), reg(5, 0), reg(6, 0), reg(8, 0)
    out = []
    for i in range(n_sites):
        win = db.Region(db.Box(i * ANT_SITE_PITCH - ANT_SITE_PITCH // 2, -10 ** 6,
                               i * ANT_SITE_PITCH + ANT_SITE_PITCH // 2, 10 ** 6))
        gate = (activ & poly) & win
        net_m1 = m1.interacting(cont & poly & win)
        out.append((gate.area() * 1e-6, net_m1.area() * 1e-6))
    return out
