"""The guard-ring rule (specification, section 3, L3: the reference has a guard ring, checked by a
layout rule), judged on a GDS with klayout.db alone.

judge(gds, top, vss_net="vss") reads the GDS (the top cell flattened) and gives one verdict per item,
each {ok: True | False | None, note}:

    ring            a substrate tie shape, Activ and pSD with Metal1 over it, outside NWell (merged;
                    the one with the largest bounding box), that runs along each of the four sides of
                    its bounding box for at least RING_SIDE_MIN of that side's length and leaves an
                    interior (its bounding box less the shape is not empty)
    closed          that shape is one closed loop: its merged polygon has a hole
    contacts        every point of the shape lies within MAX_CONT_GAP_UM / 2 of a Cont on it, so no
                    contact-free stretch between two contacts is longer than MAX_CONT_GAP_UM (and no
                    end of a cut ring reaches further than half of it past its last contact);
                    judged within the shape only, so a gap cut out of the ring does not fail it
    devices_inside  every device shape (GatPoly, NWell, PolyRes: the rppd body, MIM, and every Activ
                    but the ring's own) lies inside the interior: the largest piece of the shape's
                    bounding box less the shape (so that a ring with a gap still has an interior).
                    The ring's own Activ is the Activ within RING_ACTIV_REACH_UM (0.05 um) of the
                    tie shape (the engine, oxstep.layout, draws it 0.02 um past the ring's Metal1);
                    every other Activ is a device shape, also one that touches the ring and so
                    merges with its Activ: what of it lies outside the interior past that reach
                    fails the item, one touching the ring from inside passes. The item judges where
                    a shape lies, not what it connects to (an Activ touching the ring joins the
                    substrate tie: LVS judges that)
    connected       the ring's Metal1 is on the net that carries the label vss_net (a text on the
                    label datatype 25 of Metal1..TopMetal2, e.g. the Metal3 pin label 30/25), traced
                    through Metal1..TopMetal2 and Via1..TopVia2 only: no path through Cont, Activ or
                    the substrate counts

When `ring` fails, the other items are not judged (ok None, note 'not judged: no ring'). pass is
True only when every item is True. A missing or unreadable GDS or a missing top cell gives a report
with `error`, every item not judged and pass False. The report names the top cell, the GDS path
and its SHA-256.

step(block): reads blocks/<block>/block.yaml. With `guard_ring: <net>` (a pin of the block) it judges
build/<block>/<block>.gds (top cell <block>) and writes build/<block>/guardring/guardring.json
{block, top, gds, gds_sha256, vss_net, pass, items, ring_shape, error?, ...}; returns 0 on pass and
1 on a failed item or any missing or unreadable input. A block.yaml without `guard_ring` is not
judged: step prints that, removes a report left from an earlier run, writes none and returns 0.
oxstep.check refuses a report whose vss_net is not block.yaml's guard_ring net.
"""
import json
import sys
from pathlib import Path

from . import kit

ITEMS = ("ring", "closed", "contacts", "devices_inside", "connected")
MAX_CONT_GAP_UM = 2.0   # longest contact-free stretch of the ring
RING_SIDE_MIN = 0.5     # share of each side of its bounding box the ring runs along
LIST_MAX = 10           # boxes listed in a note
RING_ACTIV_REACH_UM = 0.05  # how far the ring's own Activ may reach past its tie shape

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, MIM, POLYRES = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (36, 0), (128, 0))
# the metal stack from Metal1 up: (layer, via to the next layer up)
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)), ((50, 0), (66, 0)),
         ((67, 0), (125, 0)), ((126, 0), (133, 0)), ((134, 0), None)]
LABEL_DATATYPE = 25


def _empty_report(gds, top, vss_net):
    return {"rule": "guard ring (specification section 3, L3)", "top": top, "gds": str(gds),
            "gds_sha256": kit.sha256_or_none(gds), "vss_net": vss_net,
            "max_cont_gap_um": MAX_CONT_GAP_UM, "ring_side_min": RING_SIDE_MIN,
            "ring_activ_reach_um": RING_ACTIV_REACH_UM, "pass": False,
            "items": {k: {"ok": None, "note": "not judged"} for k in ITEMS}, "ring_shape": None}


def _um(b, dbu):
    return [round(b.left * dbu, 4), round(b.bottom * dbu, 4), round(b.right * dbu, 4),
            round(b.top * dbu, 4)]


def _boxes(region, dbu):
    """Bounding boxes (um) of a region's merged pieces, largest first, at most LIST_MAX."""
    polys = sorted(region.merged().each(), key=lambda p: (-p.bbox().area(), p.bbox().left,
                                                           p.bbox().bottom))
    return [_um(p.bbox(), dbu) for p in polys[:LIST_MAX]]


def judge(gds_path, top, vss_net="vss"):
    """Judge the guard ring of cell `top` in gds_path; returns the report (see the module doc).
    Never raises for a bad input: the failure is in the report."""
    import klayout.db as kdb
    gds = Path(gds_path)
    rep = _empty_report(gds, top, vss_net)

    def fail_all(msg):
        rep["error"] = msg
        for k in ITEMS:
            rep["items"][k] = {"ok": None, "note": f"not judged: {msg}"}
        rep["pass"] = False
        return rep

    if not gds.is_file():
        return fail_all(f"no GDS {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError subclasses on a bad file
        return fail_all(f"{gds.name} does not read: {e}")
    cell = ly.cell(top)
    if cell is None:
        return fail_all(f"{gds.name} has no cell {top}")
    dbu = ly.dbu

    def reg(ld):
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(li)).merged()

    activ, psd, m1, nwell = reg(ACTIV), reg(PSD), reg(METAL1), reg(NWELL)
    tie = ((activ & psd) & m1) - nwell
    items = rep["items"]

    # ---- ring
    polys = list(tie.merged().each())
    if not polys:
        items["ring"] = {"ok": False, "note": "no substrate tie shape (Activ and pSD under Metal1, "
                                              "outside NWell)"}
    else:
        ring = max(polys, key=lambda p: (p.bbox().area(), p.area(), -p.bbox().left,
                                         -p.bbox().bottom))
        rr = kdb.Region(ring)
        bb = ring.bbox()
        cover = {}
        for side, band in (("bottom", kdb.Box(bb.left, bb.bottom, bb.right, bb.bottom + 1)),
                           ("top", kdb.Box(bb.left, bb.top - 1, bb.right, bb.top)),
                           ("left", kdb.Box(bb.left, bb.bottom, bb.left + 1, bb.top)),
                           ("right", kdb.Box(bb.right - 1, bb.bottom, bb.right, bb.top))):
            along = max(band.width(), band.height())
            cover[side] = round((rr & kdb.Region(band)).area() / along, 4)
        outside = kdb.Region(bb) - rr
        rep["ring_shape"] = {"bbox_um": _um(bb, dbu), "area_um2": round(ring.area() * dbu * dbu, 4),
                             "holes": ring.holes(), "side_cover": cover,
                             "tie_shapes": len(polys)}
        short = [s for s, c in cover.items() if c < RING_SIDE_MIN]
        if short or outside.is_empty():
            why = (f"runs along less than {RING_SIDE_MIN:.0%} of its bounding box's "
                   f"{', '.join(short)} side(s) {cover}" if short
                   else "it fills its bounding box (a strip, not a ring)")
            items["ring"] = {"ok": False, "note": f"the largest tie shape {_um(bb, dbu)} um does "
                                                  f"not surround anything: {why}"}
        else:
            items["ring"] = {"ok": True, "note": f"tie shape {_um(bb, dbu)} um runs along each side "
                                                 f"of its bounding box (cover {cover})"}
    if not items["ring"]["ok"]:
        for k in ITEMS[1:]:
            items[k] = {"ok": None, "note": "not judged: no ring"}
        rep["pass"] = False
        return rep

    # ---- closed
    if ring.holes() >= 1:
        items["closed"] = {"ok": True, "note": f"one merged polygon with {ring.holes()} hole(s)"}
    else:
        items["closed"] = {"ok": False, "note": "the ring's merged polygon has no hole: it is not a "
                                                "closed loop (a gap or a missing side)"}

    # ---- contacts
    half = round(MAX_CONT_GAP_UM / 2 / dbu)
    cont_on = reg(CONT) & rr
    if cont_on.is_empty():
        items["contacts"] = {"ok": False, "note": "no Cont on the ring"}
    else:
        bare = rr - cont_on.sized(half)
        if bare.is_empty():
            items["contacts"] = {"ok": True, "note": f"{cont_on.count()} contacts; every point of the "
                                                     f"ring within {MAX_CONT_GAP_UM / 2:g} um of one"}
        else:
            items["contacts"] = {"ok": False, "note": f"{bare.count()} stretch(es) of the ring farther "
                                                      f"than {MAX_CONT_GAP_UM / 2:g} um from any Cont "
                                                      f"(a contact-free stretch longer than "
                                                      f"{MAX_CONT_GAP_UM:g} um): {_boxes(bare, dbu)}"}

    # ---- devices inside
    pieces = sorted(outside.merged().each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    interior = kdb.Region(pieces[0])
    rep["ring_shape"]["interior_bbox_um"] = _um(pieces[0].bbox(), dbu)
    # every Activ but the ring's own (within RING_ACTIV_REACH_UM of the tie shape): a device's
    # Activ that touches the ring merges with it, so it is cut from the ring's Activ, not dropped
    own = round(RING_ACTIV_REACH_UM / dbu)
    devs = reg(GATPOLY) + reg(NWELL) + reg(POLYRES) + reg(MIM) + (activ - rr.sized(own))
    out = devs - interior
    if devs.is_empty():
        items["devices_inside"] = {"ok": False, "note": "no device shape in the cell"}
    elif out.is_empty():
        items["devices_inside"] = {"ok": True, "note": "every device shape (GatPoly, NWell, PolyRes, "
                                                       "MIM, every Activ but the ring's own) inside "
                                                       "the ring's interior"}
    else:
        items["devices_inside"] = {"ok": False, "note": f"device shapes outside the ring's interior: "
                                                        f"{_boxes(out, dbu)} um"}

    # ---- connected
    items["connected"] = _connected(ly, cell, reg, rr & m1, vss_net, kdb)

    rep["pass"] = all(items[k]["ok"] is True for k in ITEMS)
    return rep


def _connected(ly, cell, reg, ring_m1, vss_net, kdb):
    """Trace the net of the ring's Metal1 through the metal stack; the verdict item."""
    metals = [reg(m) for m, _v in STACK]
    vias = [reg(v) if v else kdb.Region() for _m, v in STACK]
    reached = [kdb.Region() for _ in STACK]
    reached[0] = metals[0].interacting(ring_m1)
    for _ in range(10000):
        before = sum(r.area() for r in reached)
        for i in range(len(STACK) - 1):
            v = vias[i].interacting(reached[i]) + vias[i].interacting(reached[i + 1])
            reached[i + 1] = metals[i + 1].interacting(v) + reached[i + 1]
            reached[i] = metals[i].interacting(v) + reached[i]
            reached[i], reached[i + 1] = reached[i].merged(), reached[i + 1].merged()
        if sum(r.area() for r in reached) == before:
            break
    else:
        return {"ok": None, "note": "the net trace did not settle"}
    labels, hit = [], []
    for i, (m, _v) in enumerate(STACK):
        li = ly.find_layer(m[0], LABEL_DATATYPE)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string.strip().lower() == vss_net.lower():
                p = it.trans() * kdb.Point(sh.text.x, sh.text.y)
                labels.append((m, p))
                spot = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                if not reached[i].interacting(spot).is_empty():
                    hit.append((m, p))
            it.next()
    if not labels:
        return {"ok": False, "note": f"no label {vss_net} on a metal's text datatype "
                                     f"{LABEL_DATATYPE}"}
    dbu = ly.dbu
    where = [f"{m[0]}/{LABEL_DATATYPE} at ({p.x * dbu:g}, {p.y * dbu:g})" for m, p in hit or labels]
    if hit:
        return {"ok": True, "note": f"the ring's Metal1 reaches the label {vss_net} "
                                    f"({', '.join(where)}) through metal and vias"}
    return {"ok": False, "note": f"the ring's Metal1 does not reach the label {vss_net} "
                                 f"({', '.join(where)}) through metal and vias"}


def report_path(block):
    return kit.block_build(block) / "guardring" / "guardring.json"


def step(block, **opts):
    """Judge build/<block>/<block>.gds when block.yaml names a guard_ring net (module doc)."""
    try:
        data = kit.block_yaml(block)
    except kit.KitError as e:
        print(f"guardring {block}: FAIL: {e}", file=sys.stderr)
        return 1
    out = report_path(block)
    net = data.get("guard_ring")
    if net is None:
        if out.exists():
            out.unlink()
        print(f"guardring {block}: block.yaml names no guard_ring net: not judged, no report")
        return 0
    if not isinstance(net, str) or net not in data["pins"]:
        print(f"guardring {block}: FAIL: guard_ring {net!r} is not a pin of the block",
              file=sys.stderr)
        return 1
    gds = kit.block_build(block) / f"{block}.gds"
    rep = {"block": block}
    rep.update(judge(gds, block, vss_net=net))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1) + "\n")
    if rep["pass"]:
        print(f"guardring {block}: pass ({', '.join(ITEMS)})")
        return 0
    print(f"guardring {block}: FAIL", file=sys.stderr)
    for k in ITEMS:
        it = rep["items"][k]
        if it["ok"] is not True:
            print(f"  {k}: {it['note']}", file=sys.stderr)
    return 1
