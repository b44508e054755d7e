"""Test arrays for tests/test_capgate.py (deliberate test inputs, not the product's drawing): a
common-centroid plan of a group table and a drawer of it with the kit's SG13_dev cmim PCell, the
labels and terminals of the B3 array conventions that the array's drawing, the rule and the
block's assembly share. The drawing is made to be read by the rule; it is not checked against the
kit's DRC deck.

plan(table, C, R, ...) -> {(col, row): group name or "dummy"}: a ring of dummies; inside it the
quads {(c, r), (C-1-c, r), (c, R-1-r), (C-1-c, R-1-r)} (c < C/2, r below the middle row), each
holding one mirror pair's cells (p at (c, r) and (C-1-c, R-1-r), n at the two others) or four
fillers; an odd pair's last p cell in the middle row at column C/2-1-j, its n cell at C/2+j (j-th
odd pair from the axis); every other place a filler dummy.

draw(plan, table, gds, ...) writes a GDS whose top cell `capblk` places the array cell `caparray`
once (and holds one MIM of its own, outside the array). Each cell: the cmim PCell (w = l = the unit
side) with its MIM's lower-left corner at (col * px, row * py); its bottom plate through a Via4 to
a Metal4 pad, its top plate's TopMetal1 widened over a TopVia1 on a Metal5 island with a Via4 to a
Metal4 pad; each pad taken down in Metal4 to its net's Metal3 track in the channel below its row;
each track to its net's Metal2 spine left of the array; each spine down to a Metal4 terminal wire
(200 nm) ending on the array cell's bottom edge with the net's label on Metal4's text datatype.
"""
from pathlib import Path

from oxstep import layout

GROUPS_P = [("CAP", 28, "catp", "calp"), ("CBP", 73, "g2p", "outp"), ("CCP", 31, "cctp", "cclp"),
            ("CDP", 75, "g1p", "v1p"), ("CFP", 6, "cftp", "cflp"), ("CJ1P", 4, "j1tp", "j1lp"),
            ("CJ2P", 8, "j2tp", "j2lp"), ("CJ3P", 10, "j3tp", "j3lp"), ("CJ4P", 11, "j4tp", "j4lp")]
UNIT_SIDE_UM = 3.04
PITCH_EXTRA = 3600      # px = side + this (the layout engine's cap pitch)
TRACK_PITCH = 420
TOP, CELL = "capblk", "caparray"

M2, M3, M4, M5 = (10, 0), (30, 0), (50, 0), (67, 0)
V2, V3, V4, TV1, TM1, MIM = (29, 0), (49, 0), (66, 0), (125, 0), (126, 0), (36, 0)
LABEL = (50, 25)


def _table(p_rows, side_um=UNIT_SIDE_UM, dummy="vss"):
    groups, mirror = [], []
    for name, cnt, top, bot in p_rows:
        n = name[:-1] + "N"
        groups.append({"name": name, "count": cnt, "top": top, "bot": bot})
        groups.append({"name": n, "count": cnt, "top": top[:-1] + "n", "bot": bot[:-1] + "n"})
        mirror.append((name, n))
    return {"unit_side_um": side_um, "groups": groups, "mirror": mirror, "dummy_net": dummy}


def conventions_table():
    """The array conventions' test table (N4 = 11 scale): 246 cells per half."""
    return _table(GROUPS_P)


def small_table():
    """Two pairs: EP/EN of 4 cells (even) and OP/ON of 5 (odd)."""
    return _table([("EP", 4, "etp", "elp"), ("OP", 5, "otp", "olp")])


# the conventions table on 26 x 25 places: 12 x 11 quads, 121 used; the 11 filler quads are an L
# at each corner ((1,1), (2,1), (1,2): every ring place next to them has no active neighbour), two
# quads for the planted moves of CJ1 (its quads fixed at (5,2), (5,3); fillers at (5,6) and (9,2)),
# and the last six quads of the order
CONV_C, CONV_R = 26, 25
CONV_FILLERS = [(1, 1), (2, 1), (1, 2), (5, 6), (9, 2)]
CONV_FIXED = {"CJ1P": [(5, 2), (5, 3)]}
# the small table on 10 x 9 places: 4 x 3 quads, fillers at column 1 and row 1
SMALL_C, SMALL_R = 10, 9
SMALL_FILLERS = [(1, 1), (1, 2), (1, 3), (2, 1), (3, 1), (4, 1)]


def quad_places(C, R, c, r):
    """(p places, n places) of the quad at (c, r)."""
    return [(c, r), (C - 1 - c, R - 1 - r)], [(C - 1 - c, r), (c, R - 1 - r)]


def plan(table, C, R, fillers=(), fixed=None):
    """{(col, row): group or "dummy"} (module doc). fixed: {p group: [quad, ...]} placed first."""
    assert C % 2 == 0 and R % 2 == 1 and C >= 4 and R >= 5
    mid = (R - 1) // 2
    out = {(c, r): "dummy" for c in range(C) for r in range(R)}
    fixed = dict(fixed or {})
    taken = set(fillers) | {q for qs in fixed.values() for q in qs}
    order = [(c, r) for r in range(1, mid) for c in range(1, C // 2) if (c, r) not in taken]
    counts = {g["name"]: g["count"] for g in table["groups"]}
    odd = []
    k = 0
    for p, n in table["mirror"]:
        quads = list(fixed.get(p, []))
        need = counts[p] // 2 - len(quads)
        if need < 0 or k + need > len(order):
            raise ValueError(f"no room for {p}")
        quads += order[k:k + need]
        k += need
        for q in quads:
            ps, ns = quad_places(C, R, *q)
            for x in ps:
                out[x] = p
            for x in ns:
                out[x] = n
        if counts[p] % 2:
            odd.append((counts[p], p, n))
    for j, (_cnt, p, n) in enumerate(sorted(odd)):
        if C // 2 - 1 - j < 1:
            raise ValueError("no room in the middle row")
        out[(C // 2 - 1 - j, mid)] = p
        out[(C // 2 + j, mid)] = n
    return out


def nets_of(table):
    d = {g["name"]: (g["top"], g["bot"]) for g in table["groups"]}
    d["dummy"] = (table["dummy_net"], table["dummy_net"])
    return d


def pitch(table, C, R, the_plan, px=None):
    """(px, py) in nm: px the side + PITCH_EXTRA unless given; py room for the channel below each
    row (one track per net of the row)."""
    side = layout.nm(table["unit_side_um"])
    nets = nets_of(table)
    most = max(len({n for c in range(C) for n in nets[the_plan[(c, r)]]}) for r in range(R))
    return (px or side + PITCH_EXTRA), side + 600 + 500 + most * TRACK_PITCH + 900


def draw(the_plan, table, gds, C, R, px=None, py=None, overrides=None, missing=(),
         cell_name=CELL, placements=1, strip_mim=False, nets=None):
    """Write the array of the_plan to gds (module doc). overrides: {place: {dx, dy, w, l}} (nm)
    shifting a cell or drawing its MIM another size; missing: places left empty; nets: {place:
    (top, bot)} wiring a cell to other nets than its group's. Returns {"gds", "px", "py", "side"}."""
    pya = layout._kit_db()
    side = layout.nm(table["unit_side_um"])
    gpx, gpy = pitch(table, C, R, the_plan, px)
    px, py = gpx, (py or gpy)
    overrides = dict(overrides or {})
    nets_g = nets_of(table)
    ly = pya.Layout()
    ly.dbu = 0.001
    arr = ly.create_cell(cell_name)
    L = {ld: ly.layer(*ld) for ld in (M2, M3, M4, M5, V2, V3, V4, TV1, TM1, MIM, LABEL)}
    pcells = {}

    def box(ld, x1, y1, x2, y2):
        arr.shapes(L[ld]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cbox(ld, x, y, w, h=None):
        h = w if h is None else h
        box(ld, x - w // 2, y - h // 2, x + w // 2, y + h // 2)

    def pcell(w, l):
        if (w, l) not in pcells:
            pcells[(w, l)] = layout._pcell(ly, "cmim", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"})
        return pcells[(w, l)]

    all_nets = sorted({n for v in nets_g.values() for n in v}
                      | {n for v in (nets or {}).values() for n in v})
    spine_x = {n: -1500 - k * TRACK_PITCH for k, n in enumerate(all_nets)}
    drops = {}          # (row, net) -> [x, ...]
    for (c, r), g in sorted(the_plan.items()):
        if (c, r) in missing:
            continue
        o = overrides.get((c, r), {})
        w, l = o.get("w", side), o.get("l", side)
        ox, oy = c * px + o.get("dx", 0), r * py + o.get("dy", 0)
        arr.insert(pya.CellInstArray(pcell(w, l).cell_index(), pya.Trans(ox, oy)))
        top, bot = (nets or {}).get((c, r), nets_g[g])
        # bottom plate: Via4 under the PCell's Metal5 plate
        cbox(V4, ox - 300, oy - 300, 190)
        cbox(M4, ox - 300, oy - 300, 290)
        # top plate: TopMetal1 widened over a TopVia1 on a Metal5 island, Via4 under it
        box(TM1, ox - 20, oy - 20, ox + w + 1750, oy + l + 20)
        box(M5, ox + w + 810, oy - 600, ox + w + 1430, oy + 920)
        box(TV1, ox + w + 910, oy + 400, ox + w + 1330, oy + 820)
        cbox(V4, ox + w + 1120, oy - 300, 190)
        cbox(M4, ox + w + 1120, oy - 300, 290)
        for net, x in ((bot, ox - 300), (top, ox + w + 1120)):
            drops.setdefault((r, net), []).append((x, oy - 300))
    y_low = 0
    for r in range(R):
        row_nets = sorted({n for (rr, n) in drops if rr == r})
        for k, net in enumerate(row_nets):
            ty = r * py - 1100 - k * TRACK_PITCH
            y_low = min(y_low, ty)
            xs = [x for x, _y in drops[(r, net)]]
            for x, y in drops[(r, net)]:
                box(M4, x - 100, ty, x + 100, y)
                cbox(V3, x, ty, 190)
                cbox(M3, x, ty, 290)
                cbox(M4, x, ty, 290)
            sx = spine_x[net]
            box(M3, sx, ty - 100, max(xs) + 100, ty + 100)
            cbox(V2, sx, ty, 190)
            cbox(M2, sx, ty, 290)
            cbox(M3, sx, ty, 290)
    used = sorted({n for (_r, n) in drops})
    y_bot = y_low - 2000
    for net in used:
        sx = spine_x[net]
        tops = [r * py - 1100 - sorted({n for (rr, n) in drops if rr == r}).index(net) * TRACK_PITCH
                for r in range(R) if (r, net) in drops]
        box(M2, sx - 100, y_bot + 600, sx + 100, max(tops))
        for vld, lo, hi in ((V2, M2, M3), (V3, M3, M4)):
            cbox(vld, sx, y_bot + 600, 190)
            cbox(lo, sx, y_bot + 600, 290)
            cbox(hi, sx, y_bot + 600, 290)
        box(M4, sx - 100, y_bot, sx + 100, y_bot + 600)
        arr.shapes(L[LABEL]).insert(pya.Text(net, pya.Trans(sx, y_bot + 300)))
    top = ly.create_cell(TOP)
    for k in range(placements):
        top.insert(pya.CellInstArray(arr.cell_index(), pya.Trans(20000 + k * (C * px + 50000), 40000)))
    # a MIM of the top cell's own, outside the array (the rule reads the array cell only)
    top.shapes(L[MIM]).insert(pya.Box(0, 0, 5000, 5000))
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    # no PCell context in the file: it reads back as the cells drawn here, also in a process
    # where the kit's library is registered (which would draw a PCell variant again on reading)
    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    ly.write(str(gds), opts)
    if strip_mim:
        # the MIM shapes removed from the written file
        back = pya.Layout()
        back.read(str(gds))
        li = back.find_layer(*MIM)
        for ci in back.cell(cell_name).called_cells() + [back.cell(cell_name).cell_index()]:
            back.cell(ci).shapes(li).clear()
        back.write(str(gds))
    return {"gds": gds, "px": px, "py": py, "side": side}


def centres(the_plan, C, R, px, py, side, overrides=None, missing=()):
    """{group: [(x, y), ...]} MIM centres (nm, array cell coordinates) computed from the plan
    alone, for the tests' own centroid figures."""
    overrides = overrides or {}
    out = {}
    for (c, r), g in the_plan.items():
        if (c, r) in missing:
            continue
        o = overrides.get((c, r), {})
        w, l = o.get("w", side), o.get("l", side)
        out.setdefault(g, []).append((c * px + o.get("dx", 0) + w / 2,
                                      r * py + o.get("dy", 0) + l / 2))
    return out
