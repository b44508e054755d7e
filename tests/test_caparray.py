"""oxstep.caparray: the placement (plan) checked rule by rule on the array conventions' test table
and on small tables, by a checker written here apart from plan(); the refusals."""
import sys
import time
from pathlib import Path

import pytest

from oxstep import caparray as ca

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "caparray"))
import tables  # noqa: E402

TABLES = {"test_table": tables.TEST_TABLE, "one_odd": tables.ONE_ODD,
          "all_even": tables.ALL_EVEN, "count_one": tables.COUNT_ONE, "small": tables.SMALL}


def _cells(grid):
    out = {}
    for r, row in enumerate(grid):
        for c, x in enumerate(row):
            out.setdefault(x, []).append((c, r))
    return out


def _rule_faults(p, groups, mirror):
    """Every placement rule of the conventions, judged on the grid alone: a list of faults."""
    R, C, grid = p["R"], p["C"], p["grid"]
    faults = []
    if len(grid) != R or any(len(row) != C for row in grid):
        faults.append("grid shape")
        return faults
    if C % 2:
        faults.append("C odd")
    for r in range(R):
        for c in range(C):
            edge = r in (0, R - 1) or c in (0, C - 1)
            if edge != (grid[r][c] == ca.RING):
                faults.append(f"ring at ({c},{r}): {grid[r][c]}")
    cells = _cells(grid)
    count = {g["name"]: g["count"] for g in groups}
    for name, n in count.items():
        if len(cells.get(name, [])) != n:
            faults.append(f"{name}: {len(cells.get(name, []))} cells, not {n}")
    known = set(count) | {ca.RING, ca.FILL}
    if set(cells) - known:
        faults.append(f"unknown labels {set(cells) - known}")
    for a, b in mirror:
        for x, y in ((a, b), (b, a)):
            for c, r in cells.get(x, []):
                if grid[r][C - 1 - c] != y:
                    faults.append(f"{x} at ({c},{r}) without {y} at ({C - 1 - c},{r})")
    any_odd = any(n % 2 for n in count.values())
    mid = (R - 1) // 2 if (R - 2) % 2 else None
    if any_odd and mid is None:
        faults.append("odd group but R-2 even")
    for name, n in count.items():
        pts = set(cells.get(name, []))
        in_mid = {(c, r) for c, r in pts if r == mid}
        if len(in_mid) != n % 2:
            faults.append(f"{name}: {len(in_mid)} cells in the middle row")
        rest = pts - in_mid
        if any((C - 1 - c, R - 1 - r) not in rest for c, r in rest):
            faults.append(f"{name}: not in point-symmetric pairs")
    if mid is not None:
        odd_names = [g["name"] for g in groups if g["count"] % 2]
        actives = [(c, grid[mid][c]) for c in range(1, C - 1) if grid[mid][c] != ca.FILL]
        if sorted(x for _, x in actives) != sorted(odd_names):
            faults.append("middle row holds other than the odd singles")
        cols = sorted(c for c, _ in actives)
        n_odd = len(odd_names)
        if cols != list(range(C // 2 - n_odd // 2, C // 2 + n_odd // 2)):
            faults.append(f"odd singles not next to the axis: {cols}")
    # fillers where spare only: ring + fill + active = all
    n_active = sum(count.values())
    if len(cells.get(ca.FILL, [])) != R * C - (2 * R + 2 * C - 4) - n_active:
        faults.append("filler count")
    return faults


def _centroids(p):
    cx, cy = (p["C"] - 1) / 2, (p["R"] - 1) / 2
    out = {}
    for name, pts in _cells(p["grid"]).items():
        out[name] = (sum(c for c, _ in pts) / len(pts) - cx, sum(r for _, r in pts) / len(pts) - cy)
    return out


@pytest.mark.parametrize("key", sorted(TABLES))
def test_plan_rules(key):
    groups, mirror = TABLES[key]
    p = ca.plan(groups, mirror, "vss")
    assert _rule_faults(p, groups, mirror) == []
    assert p["n_ring"] == 2 * p["R"] + 2 * p["C"] - 4
    assert p["n_fill"] == len(_cells(p["grid"]).get(ca.FILL, []))
    assert p["n_dummy"] == p["n_ring"] + p["n_fill"]
    assert p["n_active"] == sum(g["count"] for g in groups)
    # centroids: even groups at the centre; the j-th odd group (ascending count) off by (j+0.5)/n
    cen = _centroids(p)
    odd = sorted((g["count"], i, g["name"]) for i, g in enumerate(groups) if g["count"] % 2)
    firsts = {a for a, _ in mirror}
    want = {g["name"]: (0.0, 0.0) for g in groups}
    for j, pr in enumerate([x for x in odd if x[2] in firsts]):
        n, _, a = pr
        b = dict(mirror)[a]
        want[a] = (-(j + 0.5) / n, 0.0)
        want[b] = ((j + 0.5) / n, 0.0)
    for g in groups:
        name = g["name"]
        assert cen[name] == pytest.approx(want[name], abs=1e-12), name
        assert p["centroid_px"][name] == pytest.approx(cen[name], abs=1e-12), name
    singles = {(o["group"], o["col"], o["row"]) for o in p["odd"]}
    assert singles == {(name, c, r) for name, (dx, _) in want.items() if dx
                       for c, r in _cells(p["grid"])[name] if r == (p["R"] - 1) // 2}


def test_plan_test_table_size_and_spread():
    groups, mirror = tables.TEST_TABLE
    t0 = time.perf_counter()
    p = ca.plan(groups, mirror, "vss")
    assert time.perf_counter() - t0 < 1.0
    # 121 quads fill 11 x 11 exactly; the middle row's 11 places per half hold 4 singles
    assert (p["R"], p["C"], p["n_fill"], p["n_ring"]) == (25, 24, 14, 94)
    assert p == ca.plan(groups, mirror, "vss")          # deterministic
    # spread: every group of more than one column's worth of quads has its upper-half cells in
    # more than one column
    cells = _cells(p["grid"])
    k = (p["R"] - 3) // 2
    for g in groups:
        if g["count"] // 2 > k:
            cols = {c for c, r in cells[g["name"]] if r > p["R"] // 2}
            assert len(cols) >= 2, g["name"]
    # at most two pairs in a column (its channel carries four top-plate wires), counted here
    mid = (p["R"] - 1) // 2
    for c in range(1, p["C"] - 1):
        names = {p["grid"][r][c] for r in range(1, p["R"] - 1) if r != mid} - {ca.FILL}
        stems = {n[:-1] for n in names}
        assert len(stems) <= 2, (c, names)
        # an odd group's single cell lies in a column that holds its group already
        single = p["grid"][mid][c]
        if single != ca.FILL:
            assert single in names, (c, single)
    assert max(p["pairs_per_column"]) == 2


def _best_grid(quads, n_odd, px, py):
    """The size rule written here apart: all (h, k) holding the quads; near square (longer side
    at most 1.25 x the shorter) by least area, else by least longer side."""
    cands = []
    for h in range(max(1, n_odd), 120):
        for k in range(1, 120):
            if h * k < quads:
                continue
            w, hh = (2 * h + 2) * px, (2 * k + 2 + (1 if n_odd else 0)) * py
            fill = 4 * (h * k - quads) + (2 * (h - n_odd) if n_odd else 0)
            cands.append((w, hh, fill))
    near = [c for c in cands if max(c[0], c[1]) <= 1.25 * min(c[0], c[1])]
    if near:
        return min(c[0] * c[1] for c in near), near
    return min(max(c[0], c[1]) for c in cands), None


def test_plan_size_rule():
    """Against every (h, k) tried here apart: the least area among near-square grids, for a
    square pitch and a 2:1 pitch either way (which must turn the grid)."""
    groups, mirror = tables.TEST_TABLE
    for px, py in ((1.0, 1.0), (2.0, 1.0), (1.0, 2.0), (6.575, 4.48)):
        p = ca.plan(groups, mirror, "vss", px_um=px, py_um=py)
        w, h = p["C"] * px, p["R"] * py
        best, near = _best_grid(121, 4, px, py)
        assert near and max(w, h) <= 1.25 * min(w, h)
        assert w * h == pytest.approx(best)
        if px == 2.0:
            assert p["R"] > p["C"]
        if py == 2.0:
            assert p["C"] > p["R"]


def test_plan_size_falls_back_to_least_longer_side():
    """One group pair of count 2 at a 10:1 pitch: no near-square grid within plan's search range
    (h and k each up to 2 isqrt(q) + 5 past their least); the smallest longer side is taken."""
    groups, mirror = tables.table([("CX", 2, "xt", "xb")])
    p = ca.plan(groups, mirror, "vss", px_um=10.0, py_um=1.0)
    sides = [max((2 * h + 2) * 10.0, (2 * k + 2) * 1.0) for h in range(1, 9) for k in range(1, 9)]
    assert max(p["C"] * 10.0, p["R"]) == min(sides) == 40.0
    assert (p["C"], p["R"]) == (4, 4)


def test_plan_square_in_um():
    groups, mirror = tables.TEST_TABLE
    p = ca.plan(groups, mirror, "vss", unit_side_um=3.04)
    w, h = p["C"] * p["px_um"], p["R"] * p["py_um"]
    assert max(w, h) / min(w, h) <= 1.25
    # the pitch plan() used is the one pitch_nm gives for the widest column's tracks
    m = max(p["pairs_per_column"])      # pairs; with shields m - 1 dummy tracks between them
    assert (round(p["px_um"] * 1000), round(p["py_um"] * 1000)) == \
        ca.pitch_nm(3040, 2 * m + m - 1, 2 * m + 1)


def test_plan_refusals():
    groups, mirror = tables.SMALL
    with pytest.raises(ca.CapArrayError, match="empty"):
        ca.plan([], [], "vss")
    bad = [dict(g) for g in groups]
    bad[0]["count"] += 1
    with pytest.raises(ca.CapArrayError, match="differ"):
        ca.plan(bad, mirror, "vss")
    with pytest.raises(ca.CapArrayError, match="without a mirror partner"):
        ca.plan(groups, mirror[1:], "vss")
    with pytest.raises(ca.CapArrayError, match="twice"):
        ca.plan(groups + [dict(groups[0])], mirror, "vss")
    bad = [dict(g) for g in groups]
    bad[0]["count"] = 0
    with pytest.raises(ca.CapArrayError, match="positive"):
        ca.plan(bad, mirror, "vss")


def test_rule_checker_catches_planted_faults():
    """The checker above must see one broken rule at a time (a swapped mirror cell, a hole in the
    ring, an even group's cell moved into the middle row)."""
    groups, mirror = tables.SMALL
    p = ca.plan(groups, mirror, "vss")
    assert _rule_faults(p, groups, mirror) == []
    R, C = p["R"], p["C"]
    cells = _cells(p["grid"])

    def broken(edit):
        q = dict(p, grid=[list(row) for row in p["grid"]])
        edit(q["grid"])
        return _rule_faults(q, groups, mirror)

    c, r = sorted(cells["CYP"])[0]
    def swap(g):
        g[r][C - 1 - c], g[r][c] = g[r][c], g[r][C - 1 - c]
    assert broken(swap)
    def hole(g):
        g[0][1] = ca.FILL
    assert broken(hole)
    fills = [(c, r) for c, r in cells.get(ca.FILL, []) if r == (R - 1) // 2]
    if fills:
        fc, fr = fills[0]
        def move(g):
            g[fr][fc], g[r][c] = g[r][c], ca.FILL
        assert broken(move)


# ---------------------------------------------------------------- the drawing
import prove  # noqa: E402

SIDE = 3.04


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return prove.build(tables.SMALL, SIDE, tmp_path_factory.mktemp("caparray_small"))


def _boxes(ly, cell, ld, rec=True):
    import klayout.db as kdb
    li = ly.find_layer(*ld)
    if li is None:
        return []
    it = cell.begin_shapes_rec(li) if rec else None
    out = []
    if rec:
        while not it.at_end():
            out.append(it.shape().bbox().transformed(it.trans()))
            it.next()
    else:
        out = [s.bbox() for s in cell.shapes(li).each() if not s.is_text()]
    return [kdb.Box(b) for b in out]


def test_min_gap_is_the_least_in_either_order():
    assert ca.min_gap([0, 610, 1020]) == 410
    assert ca.min_gap([1020, 610, 0]) == 410
    assert ca.min_gap([0, 410, 1020]) == 410
    assert ca.min_gap([5]) is None


def test_macro_follows_the_conventions(small):
    """Cell name, bbox, terms: vertical Metal4 200 nm wires ending on the bbox bottom, a 50/25
    label naming the net on each inside the cell, at least 410 nm apart; every net of the table
    and the dummy net leaves."""
    import klayout.db as kdb
    ly, macro, info = small["ly"], small["macro"], small["info"]
    cell = macro["cell"]
    assert macro["name"] == cell.name == "caparray"
    b = cell.bbox()
    assert macro["bbox"] == (b.left, b.bottom, b.right, b.top) == info["bbox"]
    m4 = [x for x in _boxes(ly, cell, (50, 0), rec=False) if x.bottom == b.bottom]
    texts = {}
    for s in cell.shapes(ly.find_layer(50, 25)).each():
        if s.is_text():
            texts.setdefault(s.text.string, []).append(kdb.Point(s.text.x, s.text.y))
    xs = []
    for net, x, y in macro["terms"]:
        assert y == b.bottom
        w = [m for m in m4 if m.left == x - 100 and m.right == x + 100]
        assert len(w) == 1 and w[0].height() > w[0].width(), (net, x)
        assert sum(1 for p in texts.get(net, []) if w[0].contains(p) and b.contains(p)) == 1, net
        xs.append(x)
    assert len(m4) == len(macro["terms"])
    assert sum(len(v) for v in texts.values()) == len(macro["terms"])
    assert ca.min_gap(xs) >= 410 and info["terms_min_nm"] == ca.min_gap(xs) == 610
    groups, _ = tables.SMALL
    want = {g["top"] for g in groups} | {g["bot"] for g in groups} | {"vss"}
    assert {n for n, _, _ in macro["terms"]} == want


def test_one_unit_cell_on_a_regular_grid(small):
    """Every cell, dummies too, is one instance of one cell holding one MIM S x S; the MIM
    centres lie on the pitch grid of R x C."""
    ly, cell, info, p = small["ly"], small["macro"]["cell"], small["info"], small["plan"]
    insts = list(cell.each_inst())
    assert len({i.cell_index for i in insts}) == 1 and len(insts) == p["R"] * p["C"]
    mims = _boxes(ly, cell, (36, 0))
    S = round(SIDE * 1000)
    assert len(mims) == p["R"] * p["C"]
    assert all(m.width() == S and m.height() == S for m in mims)
    xs = sorted({m.center().x for m in mims})
    ys = sorted({m.center().y for m in mims})
    assert len(xs) == p["C"] and len(ys) == p["R"]
    assert {b - a for a, b in zip(xs, xs[1:])} == {info["px_nm"]}
    assert {b - a for a, b in zip(ys, ys[1:])} == {info["py_nm"]}


def test_drawn_centroids(small):
    """Centroids from the GDS's MIM shapes and the plan's labels, against info, the plan's
    offsets and the conventions' tolerances for even groups (1 grid unit in x and y) and in y."""
    _centroid_check(small, tables.SMALL[0])


def _centroid_check(small, groups):
    ly, cell, info, p = small["ly"], small["macro"]["cell"], small["info"], small["plan"]
    mims = _boxes(ly, cell, (36, 0))
    xs = sorted({m.center().x for m in mims})
    ys = sorted({m.center().y for m in mims})
    pts = {}
    for m in mims:
        c, r = xs.index(m.center().x), ys.index(m.center().y)
        pts.setdefault(p["grid"][r][c], []).append((m.center().x, m.center().y))
    allp = [q for v in pts.values() for q in v]
    gx = sum(q[0] for q in allp) / len(allp)
    gy = sum(q[1] for q in allp) / len(allp)
    px = info["px_nm"]
    tol_odd = (px // 10) // 5 * 5
    for g in groups:
        v = pts[g["name"]]
        cx = sum(q[0] for q in v) / len(v)
        cy = sum(q[1] for q in v) / len(v)
        assert info["centroid_nm"][g["name"]] == pytest.approx((cx, cy), abs=1e-6)
        assert abs(cy - gy) <= 5
        if g["count"] % 2 == 0:
            assert abs(cx - gx) <= 5, g["name"]
        assert cx - gx == pytest.approx(p["centroid_px"][g["name"]][0] * px, abs=1e-6)
    return tol_odd


def test_drawn_centroids_of_the_test_table(tmp_path):
    """The conventions' test table drawn (no kit run): every odd group within 0.1 px (rounded
    down to the grid) in x, every group within 1 grid unit in y, even groups in x too. (On the
    small table the odd groups of 3 and 5 cells are off by 0.17 and 0.3 px: their single cell.)"""
    b = prove.build(tables.TEST_TABLE, SIDE, tmp_path)
    tol = _centroid_check(b, tables.TEST_TABLE[0])
    for g in tables.TEST_TABLE[0]:
        dx, dy = b["info"]["centroid_offset_nm"][g["name"]]
        assert abs(dy) <= 5
        assert abs(dx) <= (tol if g["count"] % 2 else 5), g["name"]


def _nets_from_gds(ly, top):
    """Flat extraction of the harness GDS (Metal3..TopMetal1 with their vias, Metal3 labels):
    {net: {layer: Region}} from the GDS alone, apart from draw()'s own record."""
    import klayout.db as kdb
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for name, ld in (("m3", (30, 0)), ("v3", (49, 0)), ("m4", (50, 0)), ("v4", (66, 0)),
                     ("m5", (67, 0)), ("tv1", (125, 0)), ("tm1", (126, 0)), ("mim", (36, 0))):
        lay[name] = l2n.make_layer(ly.layer(*ld), name)
    txt = l2n.make_text_layer(ly.layer(30, 25), "m3t")
    for a in ("m3", "m4", "m5", "tm1"):
        l2n.connect(lay[a])
    for a, v, b in (("m3", "v3", "m4"), ("m4", "v4", "m5"), ("m5", "tv1", "tm1")):
        l2n.connect(lay[a], lay[v])
        l2n.connect(lay[v], lay[b])
    l2n.connect(lay["m3"], txt)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    out = {}
    for net in circ.each_net():
        if not net.name:
            continue
        out[net.name] = {k: l2n.shapes_of_net(net, lay[k], True).merged()
                         for k in ("m3", "m4", "m5", "tm1")}
    return out, l2n.layer_by_name("mim")


def test_coupling_statement_against_the_gds(small):
    """The coupling figures of info, recomputed from the GDS (nets by extraction, the harness's
    tracks cut off at the macro's bottom): Metal5 overlap, TopMetal1 over Metal5, parallel runs.
    TopMetal1 over Metal5 also against its formula (each cell's tab over its plate's rim:
    0.6 um x 1.64 um), and the Metal3 runs in the array's rows by a second method (intervals of
    facing vertical Metal3 boxes)."""
    import klayout.db as kdb
    ly = small["ly"]
    top = ly.cell(small["top"])
    nets, _ = _nets_from_gds(ly, top)
    b = small["macro"]["bbox"]
    clip = kdb.Region(kdb.Box(*b))
    mims = kdb.Region([x for x in _boxes(ly, small["macro"]["cell"], (36, 0))])
    coup = small["info"]["coupling"]
    groups = tables.SMALL[0]
    partner = {}
    for a, c in tables.SMALL[1]:
        ta = next(g["top"] for g in groups if g["name"] == a)
        tc = next(g["top"] for g in groups if g["name"] == c)
        partner[ta], partner[tc] = tc, ta
    near = {}
    assert set(coup) == {g["top"] for g in groups}
    for n, v in coup.items():
        other5 = kdb.Region()
        for o, d in nets.items():
            if o != n:
                other5 += d["m5"]
        low = (nets[n]["m3"] + nets[n]["m4"]) & clip
        assert v["m5_overlap_um2"] == pytest.approx((low & other5).area() / 1e6, abs=1e-4)
        assert v["m5_overlap_um2"] == 0.0
        tm1 = (nets[n]["tm1"] - mims) & other5
        assert v["tm1_over_m5_um2"] == pytest.approx(tm1.area() / 1e6, abs=1e-4)
        count = sum(g["count"] for g in groups if g["top"] == n)
        assert v["tm1_over_m5_um2"] == pytest.approx(count * 0.6 * 1.64, abs=1e-4)
        for lname, key in (("Metal3", "m3"), ("Metal4", "m4")):
            mine = (nets[n][key] & clip).merged()
            for o, d in nets.items():
                if o == n:
                    continue
                ep = mine.separation_check((d[key] & clip).merged(), 1000, False,
                                           kdb.Metrics.Projection)
                got = sum(e.first.length() for e in ep.each()) / 1000
                assert v["run_um"][lname].get(o, 0.0) == pytest.approx(got, abs=1e-3), (n, o)
                if o not in ("vss", partner[n]):
                    ep = mine.separation_check((d[key] & clip).merged(), 410, False,
                                               kdb.Metrics.Projection)
                    near[n] = near.get(n, 0.0) + sum(e.first.length() for e in ep.each()) / 1000
        assert v["run_other_near_um"] == pytest.approx(near.get(n, 0.0), abs=1e-3), n
    # second method, Metal3 in the rows (above the fan-out): facing vertical boxes < 1 um apart
    y_cut = min(m.bottom for m in _boxes(ly, small["macro"]["cell"], (67, 0)))
    rows = kdb.Region(kdb.Box(b[0], y_cut, b[2], b[3]))
    for n in coup:
        mine = [x for x in (nets[n]["m3"] & rows).merged().each()]
        total = 0.0
        sep = 0.0
        for o, d in nets.items():
            if o == n:
                continue
            for a in mine:
                for q in (d["m3"] & rows).merged().each():
                    ab, qb = a.bbox(), q.bbox()
                    gap = max(qb.left - ab.right, ab.left - qb.right)
                    over = min(ab.top, qb.top) - max(ab.bottom, qb.bottom)
                    if 0 < gap < 1000 and over > 0:
                        total += over
        ref = (nets[n]["m3"] & rows).merged()
        for o, d in nets.items():
            if o != n:
                ep = ref.separation_check((d["m3"] & rows).merged(), 1000, False,
                                          kdb.Metrics.Projection)
                sep += sum(e.first.length() for e in ep.each())
        assert total > 0 and total == pytest.approx(sep, rel=1e-6), n


@pytest.fixture(scope="module")
def small_checked(small, tmp_path_factory):
    d, v = prove.check(small, tmp_path_factory.mktemp("caparray_small_runs"))
    return d, v


def test_small_array_full_drc_deck_clean_and_lvs_match(small_checked):
    d, v = small_checked
    assert d["passed"] is True and d["errors_total"] == 0, (d["reason"], d["by_rule"])
    assert v["passed"] is True and v["match"] is True, v["details"]


def test_lvs_sees_a_wrong_reference(small, tmp_path):
    """The reference netlist garbled two ways (one active cell's top net changed; one dummy
    line removed): the LVS must fail each."""
    from oxstep import lvs
    src = small["cdl"].read_text().splitlines()
    i = next(k for k, ln in enumerate(src) if ln.startswith("CCXP_"))
    wrong_net = list(src)
    wrong_net[i] = wrong_net[i].replace(" xtp ", " ytp ")
    j = next(k for k, ln in enumerate(src) if ln.startswith("CD_"))
    one_less = src[:j] + src[j + 1:]
    for tag, lines in (("net", wrong_net), ("dummy", one_less)):
        assert lines != src
        f = tmp_path / f"{tag}.cdl"
        f.write_text("\n".join(lines) + "\n")
        res = lvs.run(small["gds"], f, small["top"], tmp_path / tag, small["pins"])
        assert res["passed"] is False and res["match"] is False, tag


def test_drc_and_lvs_see_a_broken_drawing(small, tmp_path):
    """The drawn GDS broken in a copy: one bottom plate's Via4 removed (LVS must fail), one
    Metal3 channel track widened into its neighbour's space (DRC must fail)."""
    import klayout.db as kdb
    from oxstep import drc, lvs
    ly = kdb.Layout()
    ly.read(str(small["gds"]))
    cell = ly.cell("caparray")
    v4 = ly.find_layer(66, 0)
    via = next(s for s in cell.shapes(v4).each())
    cell.shapes(v4).erase(via)
    g1 = tmp_path / "no_via.gds"
    ly.write(str(g1))
    res = lvs.run(g1, small["cdl"], small["top"], tmp_path / "lvs", small["pins"])
    assert res["passed"] is False
    ly = kdb.Layout()
    ly.read(str(small["gds"]))
    cell = ly.cell("caparray")
    m3 = ly.find_layer(30, 0)
    tr = max((s for s in cell.shapes(m3).each()), key=lambda s: s.bbox().height())
    b = tr.bbox()
    cell.shapes(m3).insert(kdb.Box(b.right, b.bottom, b.right + 150, b.top))
    g2 = tmp_path / "wide.gds"
    ly.write(str(g2))
    res = drc.run(g2, small["top"], tmp_path / "drc")
    assert res["passed"] is False and res["errors_total"] > 0
