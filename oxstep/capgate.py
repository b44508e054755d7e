"""The capacitor-array rule (specification, section 3, L2: the capacitor array is placed
common-centroid with dummies), judged on a GDS with klayout.db alone.

judge(gds, top, expected, cell="caparray") reads the GDS, finds the array cell `cell` placed in the
hierarchy of `top`, flattens a copy of it and gives one verdict per item, each
{ok: True | False | None, note}. `expected` is plain data naming no block:
    {"unit_side_um": S, "groups": [{"name", "count", "top", "bot"}, ...],
     "mirror": [(p group, n group), ...], "dummy_net": "vss"}

A unit cell is one merged MIM (36/0) shape. Its plates' nets are traced in the flattened array
(klayout.db LayoutToNetlist): the top plate is the MIM itself, joined through Vmim to TopMetal1
and from there through the metal stack (Metal1..TopMetal2, Via1..TopVia2); the bottom plate is
the Metal5 under the MIM's centre. A net's name is the text of the Metal4 labels (50/25) on it; a
net with no label or with labels of two names names no net. A cell's group is the table's group of
its (top net, bottom net); a dummy has both plates on dummy_net. Places: the MIM centres are
clustered into columns and rows (a gap over half a unit side starts a new one); the grid runs from
the median centre of the first column (row) to that of the last at one pitch, and a cell lies at
a place when its centre is within PLACE_TOL_NM of it. The array's centre is the centre of that
grid (the mean of all its places).

    inventory      every MIM a rectangle with w and l within SIZE_TOL_NM of the unit side; every
                   cell on the nets of a group of the table or a dummy; each group's count the
                   table's; every label on Metal4; the array cell placed once in `top`
    centroid       each group's centroid (mean MIM centre) against the array's centre: within
                   1 grid unit (GRID_NM) in x and y for an even count; for an odd count 1 grid unit
                   in y and floor(0.1 px / GRID_NM) grid units in x (px the column pitch). The note
                   is a table of each group's offset in grid units; `largest_offset` names the
                   group of the largest |offset| in x and in y
    dummy_ring     the cells form a full rectangular grid at one pitch (every place holds exactly
                   one cell, every cell at a place) and every place of its outermost ring holds a
                   dummy: missing places, cells off the grid and cells on the ring that are not
                   dummies are listed
    neighbourhood  every active cell (of a group) has its 8 neighbouring places each holding a unit
                   cell (w and l within SIZE_TOL_NM of the unit side)
    mirror         for each (p, n) pair of the table, the p group's cells are the mirror images of
                   the n group's about the array's vertical axis: one n cell within PLACE_TOL_NM of
                   each p cell's image, one to one, equal counts

PLACE_TOL_NM (2 grid units) only decides which place a cell is at; where cells lie to the grid
unit is the centroid item's judgement. pass is True only when every item is True. A missing or
unreadable GDS, a missing top cell, no array cell under it, an array without MIM or a garbled
table gives a report with `error`, every item not judged and pass False. The report names the top
cell, the array cell, the GDS path and its SHA-256, and the expected table with its source;
`library_cells` lists cells that klayout drew again on reading from a PCell library registered in
the judging process (then judged on the library's shapes, not the file's; none in the flow's step).

step(block): with block.yaml `cap_array: {cell: <name>, dummy_net: <net>}` it judges
build/<block>/<block>.gds (top cell <block>) against blocks/<block>/sizing.py cap_array() and
writes build/<block>/capgate/capgate.json; returns 0 on pass and 1 on any failed or not-judged
item or missing input. A block.yaml without `cap_array` is not judged (no report, returns 0).
"""
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

from . import kit

ITEMS = ("inventory", "centroid", "dummy_ring", "neighbourhood", "mirror")
GRID_NM = 5             # the grid unit of the tolerances
SIZE_TOL_NM = 5         # a unit cell's w and l within 1 grid unit of the unit side
PLACE_TOL_NM = 10       # a MIM centre at its grid place within 2 grid units
CENTROID_TOL_UNITS = 1  # even count: x and y; odd count: y
ODD_X_SHARE = Fraction(1, 10)  # odd count: x within floor(0.1 px / GRID_NM) grid units
LIST_MAX = 12

MIM, VMIM, TM1, M4, M5 = (36, 0), (129, 0), (126, 0), (50, 0), (67, 0)
LABEL = (50, 25)        # Metal4 text
# the metal stack from Metal1 up: (layer, via to the next layer up)
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)), ((50, 0), (66, 0)),
         ((67, 0), (125, 0)), ((126, 0), (133, 0)), ((134, 0), None)]


class TableError(ValueError):
    """The expected table is garbled."""


def read_table(expected):
    """The expected table checked and normalised: {unit_side_um, groups, mirror, dummy_net};
    TableError when garbled."""
    if not isinstance(expected, dict):
        raise TableError("the expected table is not a mapping")
    side = expected.get("unit_side_um")
    if not isinstance(side, (int, float)) or isinstance(side, bool) or not math.isfinite(side) \
            or side <= 0:
        raise TableError(f"unit_side_um is not a positive number: {side!r}")
    dummy = expected.get("dummy_net")
    if not isinstance(dummy, str) or not dummy.strip():
        raise TableError(f"dummy_net is not a net name: {dummy!r}")
    groups = expected.get("groups")
    if not isinstance(groups, list) or not groups:
        raise TableError("groups is not a non-empty list")
    out, names, pairs = [], set(), set()
    for g in groups:
        if not isinstance(g, dict):
            raise TableError(f"group {g!r} is not a mapping")
        name, cnt, top, bot = g.get("name"), g.get("count"), g.get("top"), g.get("bot")
        if not isinstance(name, str) or not name or name in names:
            raise TableError(f"group name {name!r} missing or twice")
        if not isinstance(cnt, int) or isinstance(cnt, bool) or cnt < 1:
            raise TableError(f"group {name}: count {cnt!r} is not a positive integer")
        if not all(isinstance(n, str) and n for n in (top, bot)):
            raise TableError(f"group {name}: top/bot nets {top!r}/{bot!r}")
        if (top, bot) in pairs or (top, bot) == (dummy, dummy):
            raise TableError(f"group {name}: nets ({top}, {bot}) of another group or the dummies")
        names.add(name)
        pairs.add((top, bot))
        out.append({"name": name, "count": cnt, "top": top, "bot": bot})
    mirror = expected.get("mirror")
    if not isinstance(mirror, (list, tuple)):
        raise TableError("mirror is not a list of pairs")
    mout, seen = [], set()
    counts = {g["name"]: g["count"] for g in out}
    for m in mirror:
        if not isinstance(m, (list, tuple)) or len(m) != 2:
            raise TableError(f"mirror pair {m!r} is not a pair")
        p, n = m
        if p not in counts or n not in counts or p == n or p in seen or n in seen:
            raise TableError(f"mirror pair {m!r}: not two groups of the table, each in one pair")
        if counts[p] != counts[n]:
            raise TableError(f"mirror pair {m!r}: counts {counts[p]} and {counts[n]} differ")
        seen.update((p, n))
        mout.append([p, n])
    return {"unit_side_um": side, "groups": out, "mirror": mout, "dummy_net": dummy}


def _empty_report(gds, top, cell, expected, source):
    return {"rule": "capacitor array (specification section 3, L2: common-centroid with dummies)",
            "top": top, "cell": cell, "gds": str(gds), "gds_sha256": kit.sha256_or_none(gds),
            "expected": expected, "expected_source": source,
            "grid_nm": GRID_NM, "size_tol_nm": SIZE_TOL_NM, "place_tol_nm": PLACE_TOL_NM,
            "centroid_tol": {"even": {"x_units": CENTROID_TOL_UNITS, "y_units": CENTROID_TOL_UNITS},
                             "odd": {"x_units": f"floor({float(ODD_X_SHARE):g} px / {GRID_NM} nm)",
                                     "y_units": CENTROID_TOL_UNITS}},
            "pass": False, "items": {k: {"ok": None, "note": "not judged"} for k in ITEMS}}


def _median(vals):
    v = sorted(vals)
    k = len(v)
    return v[k // 2] if k % 2 else (v[k // 2 - 1] + v[k // 2]) / 2


def _clusters(vals, gap):
    """Sorted values split where two neighbours are more than gap apart."""
    out = []
    for v in sorted(vals):
        if out and v - out[-1][-1] <= gap:
            out[-1].append(v)
        else:
            out.append([v])
    return out


def fit_axis(vals, gap):
    """(origin, pitch, count) of the places along one axis from the cells' centre coordinates
    (Fractions, nm): origin the median of the first cluster, the last cluster's median at
    origin + (count - 1) pitch, count from the median gap between clusters. pitch None for one
    cluster."""
    cl = _clusters(vals, gap)
    meds = [_median(c) for c in cl]
    if len(meds) == 1:
        return meds[0], None, 1
    gaps = [b - a for a, b in zip(meds, meds[1:])]
    est = _median(gaps)
    count = int(round((meds[-1] - meds[0]) / est)) + 1
    return meds[0], (meds[-1] - meds[0]) / (count - 1), count


def _units(v):
    """nm (Fraction) -> grid units, a float for the report."""
    return round(float(v / GRID_NM), 3)


def largest_offsets(centroids):
    """{"x": {"group", "units"}, "y": ...}: the group of the largest |offset| (grid units) on each
    axis among centroids {group: {"dx_units", "dy_units", ...}} (None values skipped); ties go to
    the first group in name order."""
    out = {}
    for ax in ("x", "y"):
        best = None
        for g in sorted(centroids):
            v = centroids[g].get(f"d{ax}_units")
            if v is None:
                continue
            if best is None or abs(v) > abs(best[1]):
                best = (g, v)
        out[ax] = None if best is None else {"group": best[0], "units": best[1]}
    return out


def _where(c):
    return (f"place {tuple(c['place'])}" if c.get("place") is not None
            else f"centre ({float(c['cx']):.1f}, {float(c['cy']):.1f}) nm")


def _count_placements(ly, top_ci, target_ci):
    """How many times cell target_ci is placed in the hierarchy under top_ci (itself: 1)."""
    memo = {}

    def count(ci):
        if ci == target_ci:
            return 1
        if ci in memo:
            return memo[ci]
        n = 0
        for inst in ly.cell(ci).each_inst():
            n += inst.cell_inst.size() * count(inst.cell_index)
        memo[ci] = n
        return n
    return count(top_ci)


def judge(gds_path, top, expected, cell="caparray", source=None):
    """Judge the array cell `cell` under `top` in gds_path against the expected table; returns
    the report (module doc). Never raises for a bad input: the failure is in the report."""
    import klayout.db as kdb
    gds = Path(gds_path)
    rep = _empty_report(gds, top, cell, expected, source)

    def fail_all(msg):
        rep["error"] = msg
        for k in ITEMS:
            rep["items"][k] = {"ok": None, "note": f"not judged: {msg}"}
        rep["pass"] = False
        return rep

    try:
        table = read_table(expected)
    except TableError as e:
        return fail_all(f"expected table: {e}")
    rep["expected"] = table
    if not gds.is_file():
        return fail_all(f"no GDS {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError subclasses on a bad file
        return fail_all(f"{gds.name} does not read: {e}")
    # cells klayout drew again on reading from a PCell library registered in this process (their
    # shapes are the library's, not the file's); none in the flow's step, which registers none
    rep["library_cells"] = sorted(c.name for c in ly.each_cell() if c.is_library_cell())
    tcell = ly.cell(top)
    if tcell is None:
        return fail_all(f"{gds.name} has no cell {top}")
    acell = ly.cell(cell)
    if acell is None:
        return fail_all(f"{gds.name} has no array cell {cell}")
    placed = _count_placements(ly, tcell.cell_index(), acell.cell_index())
    rep["placements"] = placed
    if placed == 0:
        return fail_all(f"the array cell {cell} is not placed under {top}")

    # a flat copy of the array cell
    nm_per_dbu = Fraction(str(ly.dbu)) * 1000
    flat = kdb.Layout()
    flat.dbu = ly.dbu
    fc = flat.create_cell(cell)
    fc.copy_tree(acell)
    fc.flatten(-1, True)

    def li(ld):
        return flat.find_layer(ld[0], ld[1])

    mim_li = li(MIM)
    mims = list(kdb.Region(fc.shapes(mim_li)).merged().each()) if mim_li is not None else []
    if not mims:
        return fail_all(f"the array cell {cell} holds no MIM ({MIM[0]}/{MIM[1]})")

    # ---- nets (LayoutToNetlist on the flat copy)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, fc, []))
    lay = {}

    def mk(ld):
        i = li(ld)
        if i is None:
            i = flat.layer(ld[0], ld[1])
        if ld not in lay:
            lay[ld] = l2n.make_layer(i, f"l{ld[0]}_{ld[1]}")
            l2n.connect(lay[ld])
        return lay[ld]
    for m, v in STACK:
        mk(m)
        if v:
            mk(v)
    for (m, v), (m_up, _v2) in zip(STACK, STACK[1:]):
        l2n.connect(lay[m], lay[v])
        l2n.connect(lay[v], lay[m_up])
    mk(MIM)
    mk(VMIM)
    l2n.connect(lay[MIM], lay[VMIM])
    l2n.connect(lay[VMIM], lay[TM1])
    l2n.extract_netlist()

    labels, stray_labels = {}, []
    lab_li = li(LABEL)
    if lab_li is not None:
        for sh in fc.shapes(lab_li).each():
            if not sh.is_text():
                continue
            name = sh.text_string.strip()
            p = kdb.Point(sh.text.x, sh.text.y)
            net = l2n.probe_net(lay[M4], p)
            if net is None:
                stray_labels.append(f"{name} at ({float(p.x * nm_per_dbu):g}, "
                                    f"{float(p.y * nm_per_dbu):g}) nm")
                continue
            labels.setdefault(net.cluster_id, set()).add(name)

    def net_name(net):
        if net is None:
            return None, "no plate"
        names = labels.get(net.cluster_id, set())
        if len(names) == 1:
            return next(iter(names)), None
        if not names:
            return None, "no label"
        return None, "labels " + "+".join(sorted(names))

    groups = {g["name"]: g for g in table["groups"]}
    by_nets = {(g["top"], g["bot"]): g["name"] for g in table["groups"]}
    dummy = table["dummy_net"]
    side = Fraction(str(table["unit_side_um"])) * 1000
    cells = []
    for poly in mims:
        bb = poly.bbox()
        if poly.is_box():
            probe = bb.center()
        else:
            inner = list(kdb.Region(poly).sized(-1).each())
            probe = next(inner[0].each_point_hull()) if inner else bb.center()
        t_name, t_why = net_name(l2n.probe_net(lay[MIM], probe))
        b_name, b_why = net_name(l2n.probe_net(lay[M5], probe))
        w, h = bb.width() * nm_per_dbu, bb.height() * nm_per_dbu
        c = {"cx": Fraction(bb.left + bb.right, 2) * nm_per_dbu,
             "cy": Fraction(bb.bottom + bb.top, 2) * nm_per_dbu,
             "w": w, "l": h, "rect": poly.is_box(),
             "unit": poly.is_box() and abs(w - side) <= SIZE_TOL_NM and abs(h - side) <= SIZE_TOL_NM,
             "top": t_name, "bot": b_name, "why": t_why or b_why, "place": None}
        if t_name is not None and b_name is not None:
            c["group"] = ("dummy" if (t_name, b_name) == (dummy, dummy)
                          else by_nets.get((t_name, b_name)))
        else:
            c["group"] = None
        cells.append(c)
    rep["cells"] = len(cells)

    # ---- grid
    gap = side / 2
    x0, px, ncol = fit_axis([c["cx"] for c in cells], gap)
    y0, py, nrow = fit_axis([c["cy"] for c in cells], gap)
    xc = x0 + (ncol - 1) * px / 2 if px is not None else x0
    yc = y0 + (nrow - 1) * py / 2 if py is not None else y0
    rep["grid"] = {"columns": ncol, "rows": nrow,
                   "pitch_x_nm": None if px is None else round(float(px), 3),
                   "pitch_y_nm": None if py is None else round(float(py), 3),
                   "centre_nm": [round(float(xc), 3), round(float(yc), 3)]}
    places, off_grid, twice = {}, [], []
    for c in cells:
        i = 0 if px is None else int(round((c["cx"] - x0) / px))
        j = 0 if py is None else int(round((c["cy"] - y0) / py))
        ex = c["cx"] - (x0 + (i * px if px is not None else 0))
        ey = c["cy"] - (y0 + (j * py if py is not None else 0))
        if abs(ex) > PLACE_TOL_NM or abs(ey) > PLACE_TOL_NM or not (0 <= i < ncol and 0 <= j < nrow):
            off_grid.append(c)
            continue
        if (i, j) in places:
            twice.append(c)
            continue
        c["place"] = [i, j]
        places[(i, j)] = c
    items = rep["items"]

    # ---- inventory
    bad = []
    odd_size = [c for c in cells if not c["unit"]]
    if odd_size:
        bad.append(f"{len(odd_size)} MIM(s) not a {float(side):g} x {float(side):g} nm unit "
                   f"(within {SIZE_TOL_NM} nm): " + "; ".join(
                       f"{_where(c)} {float(c['w']):g} x {float(c['l']):g} nm"
                       + ("" if c["rect"] else " (not a rectangle)") for c in odd_size[:LIST_MAX]))
    unnamed = [c for c in cells if c["group"] is None]
    if unnamed:
        bad.append(f"{len(unnamed)} cell(s) of no group and no dummy: " + "; ".join(
            f"{_where(c)} top {c['top'] or '?'} bot {c['bot'] or '?'}"
            + (f" ({c['why']})" if c["why"] else "") for c in unnamed[:LIST_MAX]))
    found = {g: [c for c in cells if c["group"] == g] for g in groups}
    counts = {g: len(v) for g, v in found.items()}
    wrong = [f"{g} {counts[g]} (table {groups[g]['count']})" for g in groups
             if counts[g] != groups[g]["count"]]
    if wrong:
        bad.append("count per group off the table: " + ", ".join(wrong))
    if stray_labels:
        bad.append(f"label(s) on no Metal4: {', '.join(stray_labels[:LIST_MAX])}")
    if placed != 1:
        bad.append(f"the array cell is placed {placed} times under {top} (once expected)")
    n_dummy = sum(1 for c in cells if c["group"] == "dummy")
    rep["counts"] = {**counts, "dummy": n_dummy}
    if bad:
        items["inventory"] = {"ok": False, "note": "; ".join(bad)}
    else:
        items["inventory"] = {"ok": True, "note": (
            f"{len(cells)} unit cells {float(side):g} x {float(side):g} nm (within {SIZE_TOL_NM} nm): "
            + ", ".join(f"{g} {counts[g]}" for g in groups) + f" as the table; {n_dummy} dummies "
            f"on {dummy}; array cell placed once")}

    # ---- centroid
    cents, lines, verdicts = {}, [], []
    for g in groups:
        cl = found[g]
        n = len(cl)
        if not n:
            cents[g] = {"n": 0, "dx_units": None, "dy_units": None, "ok": False}
            lines.append(f"{g} n=0: no cell found")
            verdicts.append(False)
            continue
        dx = sum(c["cx"] for c in cl) / n - xc
        dy = sum(c["cy"] for c in cl) / n - yc
        tol_y = CENTROID_TOL_UNITS
        if n % 2 == 0:
            tol_x = CENTROID_TOL_UNITS
        elif px is None:
            tol_x = None
        else:
            tol_x = math.floor(ODD_X_SHARE * px / GRID_NM)
        ok = None if tol_x is None else (abs(dx) <= tol_x * GRID_NM and abs(dy) <= tol_y * GRID_NM)
        cents[g] = {"n": n, "dx_units": _units(dx), "dy_units": _units(dy), "tol_x_units": tol_x,
                    "tol_y_units": tol_y, "ok": ok}
        verdicts.append(ok)
        lines.append(f"{g} n={n} dx={_units(dx):+.3f} dy={_units(dy):+.3f} "
                     f"(tol x {tol_x if tol_x is not None else 'none: one column'}, y {tol_y})"
                     + ("" if ok else " FAIL"))
    rep["centroids"] = cents
    rep["largest_offset"] = largest_offsets(cents)
    table_note = (f"offsets from the array's centre {rep['grid']['centre_nm']} nm in grid units "
                  f"({GRID_NM} nm): " + "; ".join(lines))
    if all(v is True for v in verdicts):
        items["centroid"] = {"ok": True, "note": table_note}
    else:
        items["centroid"] = {"ok": False if False in verdicts else None, "note": table_note}

    # ---- dummy ring
    if px is None or py is None or ncol < 3 or nrow < 3:
        items["dummy_ring"] = {"ok": False, "note": f"the cells form {ncol} column(s) by {nrow} "
                                                    f"row(s): no grid with a ring and an inside"}
    else:
        ring = {(i, j) for i in range(ncol) for j in range(nrow)
                if i in (0, ncol - 1) or j in (0, nrow - 1)}
        missing = [(i, j) for j in range(nrow) for i in range(ncol) if (i, j) not in places]
        miss_ring = [p for p in missing if p in ring]
        miss_in = [p for p in missing if p not in ring]
        not_dummy = [places[p] for p in sorted(ring) if p in places and places[p]["group"] != "dummy"]
        bad = []
        if miss_ring:
            bad.append(f"{len(miss_ring)} ring place(s) without a cell: {miss_ring[:LIST_MAX]}")
        if miss_in:
            bad.append(f"{len(miss_in)} inner place(s) without a cell: {miss_in[:LIST_MAX]}")
        if not_dummy:
            bad.append(f"{len(not_dummy)} ring cell(s) not dummies: " + "; ".join(
                f"{_where(c)} {c['group'] or 'no group'}" for c in not_dummy[:LIST_MAX]))
        if off_grid:
            bad.append(f"{len(off_grid)} cell(s) off the grid (farther than {PLACE_TOL_NM} nm "
                       f"from a place): " + "; ".join(_where(c) for c in off_grid[:LIST_MAX]))
        if twice:
            bad.append(f"{len(twice)} cell(s) on a place already held: "
                       + "; ".join(_where(c) for c in twice[:LIST_MAX]))
        head = (f"{ncol} columns x {nrow} rows at pitch {float(px):g} x {float(py):g} nm")
        items["dummy_ring"] = ({"ok": False, "note": f"{head}: " + "; ".join(bad)} if bad else
                               {"ok": True, "note": f"{head}: every place holds one cell; the ring's "
                                                    f"{len(ring)} places all dummies"})

    # ---- neighbourhood
    active = [c for c in cells if c["group"] in groups]
    if px is None or py is None:
        items["neighbourhood"] = {"ok": None, "note": "not judged: the cells form no two-way grid"}
    elif not active:
        items["neighbourhood"] = {"ok": False, "note": "no active cell"}
    else:
        short = []
        for c in active:
            if c["place"] is None:
                short.append(f"{_where(c)} ({c['group']}) off the grid")
                continue
            i, j = c["place"]
            lack = [(i + a, j + b) for b in (-1, 0, 1) for a in (-1, 0, 1) if (a, b) != (0, 0)
                    and not ((i + a, j + b) in places and places[(i + a, j + b)]["unit"])]
            if lack:
                short.append(f"{_where(c)} ({c['group']}) lacks a unit cell at {lack}")
        items["neighbourhood"] = (
            {"ok": False, "note": f"{len(short)} active cell(s) without 8 unit neighbours at the "
                                  f"pitch: " + "; ".join(short[:LIST_MAX])} if short else
            {"ok": True, "note": f"each of the {len(active)} active cells has 8 unit cells at the "
                                 f"pitch around it"})

    # ---- mirror
    paired = {g for pr in table["mirror"] for g in pr}
    lone = [g for g in groups if g not in paired]
    if not table["mirror"]:
        items["mirror"] = {"ok": False, "note": "the table names no mirror pair"}
    else:
        bad = []
        if lone:
            bad.append(f"group(s) in no mirror pair of the table: {', '.join(lone)}")
        for p, n in table["mirror"]:
            pc, nc = found[p], list(found[n])
            if len(pc) != len(nc):
                bad.append(f"{p} has {len(pc)} cells, {n} {len(nc)}")
            unmatched = []
            for c in sorted(pc, key=lambda c: (c["cy"], c["cx"])):
                mx = 2 * xc - c["cx"]
                hit = None
                for k, d in enumerate(nc):
                    if abs(d["cx"] - mx) <= PLACE_TOL_NM and abs(d["cy"] - c["cy"]) <= PLACE_TOL_NM:
                        hit = k
                        break
                if hit is None:
                    unmatched.append(_where(c))
                else:
                    nc.pop(hit)
            if unmatched:
                bad.append(f"{p}: {len(unmatched)} cell(s) without a {n} cell at the mirror image: "
                           + "; ".join(unmatched[:LIST_MAX]))
            if nc and len(pc) == len(found[n]):
                bad.append(f"{n}: {len(nc)} cell(s) not the image of a {p} cell")
        items["mirror"] = ({"ok": False, "note": "; ".join(bad)} if bad else
                           {"ok": True, "note": f"{len(table['mirror'])} pairs: each p cell's mirror "
                                                f"image about x = {float(xc):g} nm holds its n "
                                                f"partner's cell (within {PLACE_TOL_NM} nm)"})

    rep["pass"] = all(items[k]["ok"] is True for k in ITEMS)
    return rep


# ---------------------------------------------------------------- the flow step

def report_path(block):
    return kit.block_build(block) / "capgate" / "capgate.json"


def step(block, **opts):
    """Judge build/<block>/<block>.gds when block.yaml has cap_array (module doc)."""
    out = report_path(block)
    if out.exists():
        out.unlink()                      # never leave an earlier run's report behind
    try:
        data = kit.block_yaml(block)
    except kit.KitError as e:
        print(f"capgate {block}: FAIL: {e}", file=sys.stderr)
        return 1
    conf = data.get("cap_array")
    if conf is None:
        print(f"capgate {block}: block.yaml has no cap_array: not judged, no report")
        return 0
    if not isinstance(conf, dict) or not isinstance(conf.get("cell"), str) \
            or not isinstance(conf.get("dummy_net"), str):
        print(f"capgate {block}: FAIL: block.yaml cap_array is not {{cell, dummy_net}}: {conf!r}",
              file=sys.stderr)
        return 1
    source = f"blocks/{block}/sizing.py cap_array()"
    try:
        expected = kit.load_block_module(block, "sizing").cap_array()
    except Exception as e:  # a missing module or function, or its own error: the step fails
        print(f"capgate {block}: FAIL: no table from {source}: {type(e).__name__}: {e}",
              file=sys.stderr)
        return 1
    gds = kit.block_build(block) / f"{block}.gds"
    rep = {"block": block}
    rep.update(judge(gds, block, expected, cell=conf["cell"], source=source))
    if isinstance(expected, dict) and expected.get("dummy_net") != conf["dummy_net"]:
        rep["pass"] = False
        rep["error"] = (f"block.yaml cap_array dummy_net {conf['dummy_net']!r} is not the table's "
                        f"{expected.get('dummy_net')!r}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1, default=str) + "\n")
    if rep["pass"]:
        print(f"capgate {block}: pass ({', '.join(ITEMS)})")
        return 0
    print(f"capgate {block}: FAIL" + (f": {rep['error']}" if rep.get("error") else ""),
          file=sys.stderr)
    for k in ITEMS:
        it = rep["items"][k]
        if it["ok"] is not True:
            print(f"  {k}: {it['note']}", file=sys.stderr)
    return 1
