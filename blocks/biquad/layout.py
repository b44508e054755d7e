"""B3 layout: one cell `biquad` drawn by the layout engine (oxstep.layout) from sizing.devices().

The MOS devices (switches, the clock generator with its delay chains, the select gating) are the
engine's NMOS and PMOS rows with their Metal3 channels. The top row holds three macros, left to
right: OTA1, the capacitor array, OTA2. Each OTA is block ota's own layout cell `ota` (drawn by
the engine from blocks/ota as blocks/ota/layout.py draws it, into this Layout under the cell-name
prefix `ota_`), wrapped by oxstep.layout.block_macro with the pins that B3 connects brought down
to its bottom edge (its `cmfb` pin is left open: its net reaches nothing else in B3). The cmim
devices of the list (the array's unit cells and dummies) form the array macro.

The array is oxstep.caparray.draw() of sizing's table (cap_array) and plan (array_plan): one cell
`caparray`, its terms on its bottom edge in Metal4; its cells are checked against the list's cmim
devices (unit size, count per net pair) before it is drawn.

Writes build/biquad/biquad.gds (top cell biquad), build/biquad/layout/layout.json and
blocks/biquad/biquad_layout.png. Run by `python3 -m oxstep layout --block biquad`."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent.parent))

from oxstep import layout  # noqa: E402

OTA_PREFIX = "ota_"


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
                    "ota_pins_open": left_open, "pins_um": oinfo["pins"]}


def array_macro(ly, devices, sizing):
    """The capacitor array macro (oxstep.caparray.draw of sizing's cap_array() table and
    array_plan()), after checking that its cells are the list's cmim devices: one unit size, and
    per (top, bottom) net pair as many cells as the list has (the dummies included)."""
    from collections import Counter
    from oxstep import caparray
    t = sizing.cap_array()
    plan = sizing.array_plan()
    cmims = [d for d in devices if d["kind"] == "cmim"]
    s = t["unit_side_um"]
    sizes = sorted({(d["w_um"], d["l_um"]) for d in cmims})
    if sizes != [(s, s)]:
        raise layout.LayoutError(f"cmim sizes {sizes}, the array's unit is {s} um")
    want = Counter((d["nets"]["top"], d["nets"]["bot"]) for d in cmims)
    got = Counter()
    for g in t["groups"]:
        got[(g["top"], g["bot"])] += g["count"]
    got[(t["dummy_net"], t["dummy_net"])] += plan["n_dummy"]
    if want != got:
        raise layout.LayoutError(f"the array's cells differ from the list's cmim devices: "
                                 f"{sorted((want - got).items())} / {sorted((got - want).items())}")
    macro, info = caparray.draw(ly, plan, t["groups"], s, t["dummy_net"])
    keep = ("px_nm", "py_nm", "bbox", "n_cells", "terms_min_nm")
    return macro, {k: info[k] for k in keep if k in info} | {"R": plan["R"], "C": plan["C"],
                                                          "n_dummy": plan["n_dummy"]}


def build(devices, pins, block="biquad"):
    """(layout, top cell, info) of B3 from its device list and pins."""
    ly = layout.new_layout()
    otas, ota_info = ota_macros(ly, devices, pins)
    sizing = layout.kit.load_block_module(block, "sizing")
    array, array_info = array_macro(ly, devices, sizing)
    mos = [d for d in devices if d["kind"] in ("nmos", "pmos")]
    _ly, top, info = layout.build(mos, pins, block, layout=ly, macros=[otas[0], array, otas[1]])
    info["ota"] = ota_info
    info["array"] = array_info
    info["labels"] = label_nets(ly, top, info, devices, sizing.LABELLED_NETS)
    return ly, top, info


def label_nets(ly, top, info, devices, nets):
    """A Metal3 text (30/25) on each of B3's internal nets that the benches set or probe
    (sizing.LABELLED_NETS), so that the extracted netlist keeps its name: at the middle of its
    first track, or, for an OTA's open cmfb node (net of the OTA instance's cmfb pin), on the OTA
    cell's own cmfb pin track, placed from the top cell (the OTA cell's labels are its own).
    Returns {net: [x_um, y_um]}."""
    pya = layout._kit_db()
    li = ly.layer(*layout.L_M3_TEXT)
    out = {}
    otas = {d["name"]: d for d in devices if d["kind"] == "block"}
    for net in nets:
        tracks = info["net_tracks"].get(net)
        if tracks:
            tr = tracks[0]
            x = layout.snap((tr["x_um"][0] + tr["x_um"][1]) / 2 * 1000)
            y = round(tr["y_um"] * 1000)
        else:
            hit = [(m, p) for m in info["macros"] if m["name"] in otas
                   for p, n in otas[m["name"]]["nets"].items() if n == net]
            if len(hit) != 1 or hit[0][1] not in info["ota"]["pins_um"]:
                raise layout.LayoutError(f"labelled net {net}: no track and no single OTA pin")
            m, p = hit[0]
            px, py = info["ota"]["pins_um"][p]
            x = round((m["origin_um"][0] + px) * 1000)
            y = round((m["origin_um"][1] + py) * 1000)
        t = pya.Text(net, pya.Trans(x, y))
        t.size = 200
        top.shapes(li).insert(t)
        out[net] = [x / 1000, y / 1000]
    return out


def main():
    block, pins, devices, _ring = layout.block_inputs(HERE)
    ly, top, info = build(devices, pins, block)
    return layout.write_block(ly, top, info, block, HERE, len(devices))


if __name__ == "__main__":
    sys.exit(main())
