"""Standalone DRC and LVS of oxstep.caparray's drawing, for the tests and for one run of the full
table (`python3 tests/cases/caparray/prove.py [table] [unit side um]`, default the conventions'
test table at 3.04 um: writes build/caparray_<table>/, and build/caparray.png for the full table).

The GDS holds a top cell `<name>_lvs` with the array macro and, below it, what the layout engine
would add: one horizontal Metal3 track (290 nm) per net, every term taken straight down in Metal4
to its net's track by a Via3, and the pins as Metal3 labels (30/25) with a pin box (30/2) at the
track's left end (as oxstep.layout draws pins). Without it, a net leaving by several terms would
be several nets in a standalone extraction (the array joins a net's columns only through the
engine's tracks). The reference CDL has one line per unit cell (dummies with both nodes on the
dummy net)."""
import json
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(HERE))

from oxstep import caparray, drc, layout as L, lvs  # noqa: E402
import tables  # noqa: E402

BUS_PITCH = 700
TRACK = 290


def harness(ly, macro, top_name):
    """Top cell with the macro at (0, 0), a Metal3 track per net below it, the terms joined down
    to them, pins at the tracks' left ends. Returns (top cell, pins in track order)."""
    pya = L._kit_db()
    dr = L._Drawer(ly)
    top = ly.create_cell(top_name)
    top.insert(pya.CellInstArray(macro["cell"].cell_index(), pya.Trans()))
    y1 = macro["bbox"][1]
    nets = sorted({n for n, _, _ in macro["terms"]})
    x_left = macro["bbox"][0]
    ys = {}
    for k, net in enumerate(nets):
        y = y1 - 1000 - BUS_PITCH * k
        xs = [x for n, x, _ in macro["terms"] if n == net]
        dr.box(top, L.L_M3, x_left - 1000, y - TRACK // 2, max(xs) + 145, y + TRACK // 2)
        ys[net] = y
        dr.box(top, L.L_M3_PIN, x_left - 1000, y - TRACK // 2, x_left - 400, y + TRACK // 2)
        t = pya.Text(net, pya.Trans(x_left - 700, y))
        t.size = 200
        top.shapes(dr.li(L.L_M3_TEXT)).insert(t)
    for net, x, y in macro["terms"]:
        if y != y1:
            raise AssertionError(f"term {net} at y {y}, not on the bbox bottom {y1}")
        yb = ys[net]
        dr.box(top, L.L_M4, x - 100, yb - 145, x + 100, y1)
        dr.cbox(top, L.L_V3, x, yb, 190)
    return top, nets


def cdl(plan, groups, side_um, dummy_net, subckt, pins):
    by = {g["name"]: g for g in groups}
    lines = [f".subckt {subckt} {' '.join(pins)}"]
    k = 0
    for r, row in enumerate(plan["grid"]):
        for c, g in enumerate(row):
            if g in (caparray.RING, caparray.FILL):
                t = b = dummy_net
                tag = "D"
            else:
                t, b, tag = by[g]["top"], by[g]["bot"], g
            lines.append(f"C{tag}_{r}_{c} {t} {b} cap_cmim w={side_um:g}u l={side_um:g}u m=1")
            k += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(table, side_um, out, name="caparray", dummy_net="vss"):
    """Plan (at the pitch draw will use), draw, add the harness, write GDS and CDL into `out`."""
    groups, mirror = table
    pya = L._kit_db()
    p = caparray.plan(groups, mirror, dummy_net, unit_side_um=side_um)
    ly = pya.Layout()
    ly.dbu = 0.001
    t0 = time.monotonic()
    macro, info = caparray.draw(ly, p, groups, side_um, dummy_net, name)
    t_draw = time.monotonic() - t0
    top, pins = harness(ly, macro, f"{name}_lvs")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{name}_lvs.gds"
    ly.write(str(gds))
    net = out / f"{name}_lvs.cdl"
    net.write_text(cdl(p, groups, side_um, dummy_net, top.name, pins))
    return {"plan": p, "macro": macro, "info": info, "gds": gds, "cdl": net, "top": top.name,
            "pins": pins, "ly": ly, "draw_s": t_draw}


def check(b, out):
    out = Path(out)
    d = drc.run(b["gds"], b["top"], out / "drc")
    v = lvs.run(b["gds"], b["cdl"], b["top"], out / "lvs", b["pins"])
    return d, v


def main(argv):
    key = argv[1] if len(argv) > 1 else "TEST_TABLE"
    side = float(argv[2]) if len(argv) > 2 else 3.04
    out = REPO / "build" / f"caparray_{key.lower()}"
    b = build(getattr(tables, key), side, out)
    d, v = check(b, out)
    info = b["info"]
    x1, y1, x2, y2 = info["bbox"]
    summary = {"table": key, "unit_side_um": side, "R": b["plan"]["R"], "C": b["plan"]["C"],
               "n_fill": b["plan"]["n_fill"], "n_ring": b["plan"]["n_ring"],
               "px_nm": info["px_nm"], "py_nm": info["py_nm"],
               "size_um": [(x2 - x1) / 1000, (y2 - y1) / 1000], "terms": len(b["macro"]["terms"]),
               "terms_min_nm": info["terms_min_nm"], "tracks": info["tracks"],
               "draw_s": round(b["draw_s"], 2),
               "drc": {k: d[k] for k in ("passed", "reason", "errors_total", "by_rule", "runtime_s")},
               "lvs": {"passed": v["passed"], "match": v["match"], "runtime_s": v["runtime_s"],
                       "error": v["details"].get("error")},
               "centroid_offset_nm": info["centroid_offset_nm"], "coupling": info["coupling"]}
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    if key == "TEST_TABLE":
        L.render_png(b["gds"], "caparray", REPO / "build" / "caparray.png", 1200)
    print(json.dumps({k: summary[k] for k in ("R", "C", "px_nm", "py_nm", "size_um", "terms_min_nm",
                                              "drc", "lvs")}, indent=1))
    return 0 if d["passed"] and v["passed"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
