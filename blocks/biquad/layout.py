"""B3 layout: one cell `biquad` drawn by the layout engine (oxstep.layout) from sizing.devices().

The MOS devices (switches, the clock generator with its delay chains, the select gating) are the
engine's NMOS and PMOS rows with their Metal3 channels. The top row holds three macros, left to
right: OTA1, the capacitor array, OTA2. Each OTA is block ota's own layout cell `ota` (drawn by
the engine from blocks/ota as blocks/ota/layout.py draws it, into this Layout under the cell-name
prefix `ota_`), wrapped by oxstep.layout.block_macro with the pins that B3 connects brought down
to its bottom edge (its `cmfb` pin is left open: its net reaches nothing else in B3). The cmim
devices of the list (the array's unit cells and dummies) form the array macro.

Array: STAND-IN until oxstep.caparray.draw() lands (standin_array below: no common centroid, no
mirrored halves; the cells of each capacitor in bars of ARRAY_BAR cells, every bar's plates taken
to its own Metal4 terms). It holds the list's cmim devices with their sizes and nets, so DRC and
LVS judge it as drawn; it is not the array that oxstep.capgate judges.

Writes build/biquad/biquad.gds (top cell biquad), build/biquad/layout/layout.json and
blocks/biquad/biquad_layout.png. Run by `python3 -m oxstep layout --block biquad`."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent.parent))

from oxstep import layout  # noqa: E402

OTA_PREFIX = "ota_"
ARRAY_BAR = 40          # stand-in: cells per bar
ARRAY_GAP_X = 1000      # stand-in: between two MIMs of a bar
ARRAY_GAP_Y = 1760      # stand-in: between two bars' MIMs (TopMetal1 1.64 um apart)
ARRAY_COL = 800         # stand-in: Metal4 term columns' pitch
ARRAY_CLEAR = 1500      # stand-in: Metal5 of the bars to the first column


def ota_macros(ly, devices, pins):
    """The two OTA macros: block ota drawn into ly (cell `ota`), one wrapper cell for both
    instances with the pins whose nets reach something else in B3 (another device or a pin of
    B3; the same pins for both)."""
    here = layout.kit.blocks_dir() / "ota"
    block, opins, odevs, ring = layout.block_inputs(here)
    _ly, ota, oinfo = layout.build(odevs, opins, block, guard_ring=ring, layout=ly,
                                   prefix=OTA_PREFIX)
    insts = [d for d in devices if d["kind"] == "block"]
    if [d["block"] for d in insts] != ["ota", "ota"]:
        raise layout.LayoutError(f"B3 instances {[d['block'] for d in insts]}, expected two ota")
    used = {p: 1 for p in pins}
    for d in devices:
        if d["kind"] != "block":
            for n in d["nets"].values():
                used[n] = used.get(n, 0) + 1
    for d in insts:
        for n in d["nets"].values():
            used[n] = used.get(n, 0) + 1
    takes = [[p for p in d["pins"] if used[d["nets"][p]] > 1] for d in insts]
    if takes[0] != takes[1]:
        raise layout.LayoutError(f"the two OTAs connect other pins: {takes}")
    w, bbox, pos = layout.block_macro(ly, ota, oinfo, takes[0], "ota_macro")
    macros = [{"name": d["name"], "cell": w, "bbox": bbox,
               "terms": [(d["nets"][p], x, y) for p, (x, y) in pos.items()]} for d in insts]
    left_open = sorted(p for p in insts[0]["pins"] if p not in takes[0])
    return macros, {"ota_bbox_um": oinfo["bbox_um"], "ota_pins_taken": takes[0],
                    "ota_pins_open": left_open}


def standin_array(ly, cmims, name="caparray"):
    """Stand-in array macro: the cmim devices (one size) in bars of at most ARRAY_BAR cells, one
    net pair per bar, in list order. A bar's bottom plates share one Metal5 strip, carried left to
    its own Metal4 column; its top plates one TopMetal1 strip, carried right over a TopVia1 and a
    Metal5 island to its own Metal4 column; bar i uses the i-th column from the bars on each side,
    so no Metal5 carry crosses another bar's column. Returns the macro dict."""
    pya = layout._kit_db()
    sides = {(d["w_um"], d["l_um"]) for d in cmims}
    if len(sides) != 1:
        raise layout.LayoutError(f"stand-in array: cmim sizes {sorted(sides)}, expected one")
    w, l = (layout.nm(v) for v in sides.pop())
    pc = ly.create_cell("cmim", "SG13_dev", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"})
    bars = []
    for d in cmims:
        key = (d["nets"]["top"], d["nets"]["bot"])
        if not bars or bars[-1][0] != key or bars[-1][1] == ARRAY_BAR:
            bars.append([key, 0])
        bars[-1][1] += 1
    cell = ly.create_cell(name)
    dr = layout._Drawer(ly)
    px, py = w + ARRAY_GAP_X, l + ARRAY_GAP_Y
    x_m5_r = (max(n for _, n in bars) - 1) * px + w + 600
    x_l0, x_r0 = -600 - ARRAY_CLEAR, x_m5_r + ARRAY_CLEAR
    y_bot = -600 - ARRAY_CLEAR
    terms = []
    for i, ((top, bot), n) in enumerate(bars):
        y0 = i * py
        for k in range(n):
            cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(k * px, y0)))
        x_end = (n - 1) * px + w
        dr.box(cell, layout.L_M5, -600, y0 - 600, x_end + 600, y0 + l + 600)
        yc = y0 + l // 2
        # bottom plates: Metal5 carried left to column i, Via4, Metal4 down
        xb = x_l0 - i * ARRAY_COL
        dr.box(cell, layout.L_M5, xb - 310, yc - 310, -600, yc + 310)
        dr.via(cell, layout.L_V4, layout.L_M4, layout.L_M5, xb, yc)
        dr.box(cell, layout.L_M4, xb - 100, y_bot, xb + 100, yc)
        terms.append((bot, xb, y_bot))
        # top plates: TopMetal1 over the bar carried right, TopVia1 on a Metal5 island, Via4
        xt = x_r0 + i * ARRAY_COL
        dr.box(cell, layout.L_TM1, 260, y0 + 260, xt + 630, y0 + l - 260)
        dr.box(cell, layout.L_TV1, xt - 210, yc - 210, xt + 210, yc + 210)
        dr.box(cell, layout.L_M5, xt - 310, yc - 1010, xt + 310, yc + 310)
        dr.via(cell, layout.L_V4, layout.L_M4, layout.L_M5, xt, yc - 700)
        dr.box(cell, layout.L_M4, xt - 100, y_bot, xt + 100, yc - 700)
        terms.append((top, xt, y_bot))
    b = cell.bbox()
    return {"name": name, "cell": cell, "bbox": (b.left, b.bottom, b.right, b.top),
            "terms": terms}, {"bars": len(bars), "cells": len(cmims), "stand_in": True}


def build(devices, pins, block="biquad"):
    """(layout, top cell, info) of B3 from its device list and pins."""
    ly = layout.new_layout()
    otas, ota_info = ota_macros(ly, devices, pins)
    cmims = [d for d in devices if d["kind"] == "cmim"]
    array, array_info = standin_array(ly, cmims)
    mos = [d for d in devices if d["kind"] in ("nmos", "pmos")]
    _ly, top, info = layout.build(mos, pins, block, layout=ly, macros=[otas[0], array, otas[1]])
    info["ota"] = ota_info
    info["array"] = array_info
    return ly, top, info


def main():
    block, pins, devices, _ring = layout.block_inputs(HERE)
    ly, top, info = build(devices, pins, block)
    return layout.write_block(ly, top, info, block, HERE, len(devices))


if __name__ == "__main__":
    sys.exit(main())
