"""Small layouts for the extraction tests, drawn with the kit's SG13_dev PCells (klayout.db, headless).

tiny: one nmos (w 2u over 2 fingers, l 0.5u) with a poly gate strap and a Metal1 source bar, one
ptap1 tying the substrate to `vss`, one cmim 10u x 10u; pin labels on the text datatype 25.
wire: an nmos whose drain runs on as a Metal1 wire 1 um wide to the label `a`; two lengths give
the wire's own R and C by difference.
pair: two parallel Metal1 wires labelled `a` and `b`.
"""
from pathlib import Path

TINY_PINS = ["g", "d", "s", "top", "bot", "vss"]  # declared order, not Magic's label order
TINY_TOP = "tiny"
WIRE_TOP = "wire"
PAIR_TOP = "pair"
WIRE_W_UM = 1.0
MIM_W_UM = MIM_L_UM = 10.0


def _pya():
    """pya with the kit's SG13_dev PCells (loaded by oxstep.layout, in a private temporary folder)."""
    from oxstep import layout
    return layout._kit_db()


def _pcell(ly, name, params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev PCell {name} did not load")
    return cell


def draw_tiny(path, drop=()):
    """Write the tiny layout to path; labels named in drop are left out."""
    pya = _pya()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TINY_TOP)
    m1, m1t, poly, cont = ly.layer(8, 0), ly.layer(8, 25), ly.layer(5, 0), ly.layer(6, 0)
    m5t, tm1t = ly.layer(67, 25), ly.layer(126, 25)
    nmos = _pcell(ly, "nmos", {"w": "2u", "l": "0.5u", "ng": "2"})
    top.insert(pya.CellInstArray(nmos.cell_index(), pya.Trans(0, 0)))
    # gate strap above the active: poly over both fingers, one contact, a Metal1 pad
    top.shapes(poly).insert(pya.Box(340, 1180, 1720, 1480))
    top.shapes(cont).insert(pya.Box(950, 1250, 1110, 1410))
    top.shapes(m1).insert(pya.Box(900, 1200, 1160, 1460))
    # source bar below the active joining the two outer Metal1 strips
    for box in [(70, -400, 230, 0), (1830, -400, 1990, 0), (70, -400, 1990, -240)]:
        top.shapes(m1).insert(pya.Box(*box))
    ptap = _pcell(ly, "ptap1", {"w": "0.78u", "l": "0.78u"})
    top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(-2000, 0)))
    cmim = _pcell(ly, "cmim", {"w": f"{MIM_W_UM:g}u", "l": f"{MIM_L_UM:g}u"})
    top.insert(pya.CellInstArray(cmim.cell_index(), pya.Trans(5000, 0)))
    labels = {"s": (m1t, 150, 500), "d": (m1t, 1030, 500), "g": (m1t, 1030, 1330),
              "vss": (m1t, -1610, 390), "top": (tm1t, 10000, 5000), "bot": (m5t, 4600, 5000)}
    for name, (layer, x, y) in labels.items():
        if name not in drop:
            top.shapes(layer).insert(pya.Text(name, pya.Trans(x, y)))
    ly.write(str(path))
    return Path(path)


def draw_wire(path, length_um):
    """Write the wire layout to path: an nmos (w 1u, l 0.5u) whose drain Metal1 strip runs on as a
    Metal1 wire 1 um wide to the label `a`, length_um from the strip's left edge."""
    pya = _pya()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(WIRE_TOP)
    m1, m1t = ly.layer(8, 0), ly.layer(8, 25)
    nmos = _pcell(ly, "nmos", {"w": "1u", "l": "0.5u", "ng": "1"})
    top.insert(pya.CellInstArray(nmos.cell_index(), pya.Trans(0, 0)))
    x0, width = 950, int(WIRE_W_UM * 1000)  # the PCell's drain strip starts at x = 0.95 um
    length = int(round(length_um * 1000))
    top.shapes(m1).insert(pya.Box(x0, 0, x0 + length, width))
    top.shapes(m1t).insert(pya.Text("a", pya.Trans(x0 + length - 100, width // 2)))
    ly.write(str(path))
    return Path(path)


def draw_pair(path, length_um, space_um):
    """Write two parallel Metal1 wires, 1 um wide, length_um long, space_um apart, labelled `a`
    and `b` (no device): their coupling is Magic's Metal1 sidewall capacitance."""
    pya = _pya()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(PAIR_TOP)
    m1, m1t = ly.layer(8, 0), ly.layer(8, 25)
    length, width, space = int(round(length_um * 1000)), int(WIRE_W_UM * 1000), int(round(space_um * 1000))
    top.shapes(m1).insert(pya.Box(0, 0, length, width))
    top.shapes(m1).insert(pya.Box(0, width + space, length, 2 * width + space))
    top.shapes(m1t).insert(pya.Text("a", pya.Trans(100, width // 2)))
    top.shapes(m1t).insert(pya.Text("b", pya.Trans(100, width + space + width // 2)))
    ly.write(str(path))
    return Path(path)
