"""A small rppd layout for the LVS and extraction tests, drawn with the kit's SG13_dev PCells
(klayout.db, headless): R1 rppd w 1u l 10u b 0, R2 rppd w 1u l 10u b 1 (ps 0.18u, the PCell's
default), one nmos w 1u l 0.5u with a poly gate strap, and a substrate tie (Activ, pSD, Cont,
Metal1) labelled vss. Pin labels on Metal1's text datatype (8/25) at each resistor terminal and at
the nmos source, drain and gate pad. Matching netlist: tests/cases/lvs/rppd.cdl. draw_bends: rppd
PCells with 1 to 3 bends and other widths and spaces, for the extraction tests.

    python3 tests/cases/pex/rppd_layout.py out.gds
"""
import sys
from pathlib import Path

from layouts import _pcell, _pya  # tests/cases/pex, beside this file

TOP = "rtest"
PINS = ["r1a", "r1b", "r2a", "r2b", "d", "g", "s", "vss"]
# The drawn resistors: name -> PCell parameters (um, bends) and the pins of their two terminals.
RES = {"R1": {"w": 1.0, "l": 10.0, "b": 0, "ps": 0.0, "pins": ("r1a", "r1b"), "x": 0},
       "R2": {"w": 1.0, "l": 10.0, "b": 1, "ps": 0.18, "pins": ("r2a", "r2b"), "x": 5000}}
NMOS = {"w": 1.0, "l": 0.5, "x": 10000}


def _m1_boxes(ly, cell):
    li = ly.find_layer(8, 0)
    return sorted((s.bbox() for s in cell.shapes(li).each()), key=lambda b: (b.left, b.bottom))


def draw(path, res=None, top_name=TOP):
    """Write the layout to path. res: {name: {w, l, b}} overrides of RES's sizes (a planted fault
    such as R1 drawn one grid step wider)."""
    pya = _pya()
    spec = {k: dict(v, **((res or {}).get(k, {}))) for k, v in RES.items()}
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    m1, m1t = ly.layer(8, 0), ly.layer(8, 25)
    activ, poly, cont, psd = ly.layer(1, 0), ly.layer(5, 0), ly.layer(6, 0), ly.layer(14, 0)

    def label(name, box):
        c = box.center()
        top.shapes(m1t).insert(pya.Text(name, pya.Trans(c.x, c.y)))

    for name, r in spec.items():
        pc = _pcell(ly, "rppd", {"w": f"{r['w']:g}u", "l": f"{r['l']:g}u", "b": str(r["b"])})
        top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(r["x"], 0)))
        terms = _m1_boxes(ly, pc)
        if len(terms) != 2:
            raise RuntimeError(f"rppd PCell: {len(terms)} Metal1 terminals, expected 2")
        for pin, b in zip(r["pins"], terms):
            label(pin, b.moved(r["x"], 0))

    # nmos: the PCell, a poly strap above its gate finger with one contact and a Metal1 pad
    x0 = NMOS["x"]
    pc = _pcell(ly, "nmos", {"w": f"{NMOS['w']:g}u", "l": f"{NMOS['l']:g}u", "ng": "1"})
    top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(x0, 0)))
    pb = pc.bbox_per_layer(ly.find_layer(5, 0))
    xg = x0 + (pb.left + pb.right) // 2
    top.shapes(poly).insert(pya.Box(x0 + pb.left, pb.top, x0 + pb.right, pb.top + 400))
    yc = pb.top + 220
    top.shapes(cont).insert(pya.Box(xg - 80, yc - 80, xg + 80, yc + 80))
    gpad = pya.Box(xg - 150, yc - 150, xg + 150, yc + 150)
    top.shapes(m1).insert(gpad)
    s_box, d_box = _m1_boxes(ly, pc)
    label("s", s_box.moved(x0, 0))
    label("d", d_box.moved(x0, 0))
    label("g", gpad)

    # substrate tie left of R1
    x1, x2, y1, y2 = -3000, -2000, 0, 3000
    top.shapes(activ).insert(pya.Box(x1, y1, x2, y2))
    top.shapes(psd).insert(pya.Box(x1 - 100, y1 - 100, x2 + 100, y2 + 100))
    for yc in range(y1 + 200, y2 - 199, 360):
        top.shapes(cont).insert(pya.Box(x1 + 420, yc - 80, x1 + 580, yc + 80))
    tie = pya.Box(x1 + 300, y1 + 50, x2 - 300, y2 - 50)
    top.shapes(m1).insert(tie)
    label("vss", tie)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return Path(path)


def body_areas(gds, top_name=TOP):
    """[(left edge um, area um2)] of every merged PolyRes (128/0) polygon in the written GDS, by x:
    the rppd bodies' areas, for the tests' comparison with the netlists."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(128, 0)
    reg = kdb.Region(ly.cell(top_name).begin_shapes_rec(li)).merged()
    return sorted((p.bbox().left * ly.dbu, p.area() * ly.dbu ** 2) for p in reg.each())


BENDS_TOP = "btest"
# (w um, l um, b, ps um) of the PCells draw_bends places side by side
BENDS = [(1.0, 10.0, 2, 0.18), (1.0, 10.0, 3, 0.18), (1.0, 5.0, 1, 0.5), (2.0, 8.0, 2, 0.18),
         (0.5, 4.0, 1, 0.3)]


def draw_bends(path, cases=BENDS):
    """rppd PCells of the given sizes in a row, 3 um apart, their terminals labelled p<i>0 and
    p<i>1, and a substrate tie labelled vss. Returns (path, pins)."""
    pya = _pya()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(BENDS_TOP)
    m1, m1t = ly.layer(8, 0), ly.layer(8, 25)
    pins, x = [], 0
    for i, (w, l, b, ps) in enumerate(cases):
        pc = _pcell(ly, "rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(b), "ps": f"{ps:g}u"})
        top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(x, 0)))
        for j, box in enumerate(_m1_boxes(ly, pc)):
            c = box.center()
            top.shapes(m1t).insert(pya.Text(f"p{i}{j}", pya.Trans(x + c.x, c.y)))
            pins.append(f"p{i}{j}")
        x += pc.bbox().width() + 3000
    activ, cont, psd = ly.layer(1, 0), ly.layer(6, 0), ly.layer(14, 0)
    top.shapes(activ).insert(pya.Box(-3000, 0, -2000, 3000))
    top.shapes(psd).insert(pya.Box(-3100, -100, -1900, 3100))
    top.shapes(cont).insert(pya.Box(-2580, 1420, -2420, 1580))
    top.shapes(m1).insert(pya.Box(-2700, 50, -2300, 2950))
    top.shapes(m1t).insert(pya.Text("vss", pya.Trans(-2500, 1500)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return Path(path), pins + ["vss"]


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "rtest.gds"))
