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
    n = 2 * max(p["pairs_per_column"])
    assert (round(p["px_um"] * 1000), round(p["py_um"] * 1000)) == ca.pitch_nm(3040, n, n + 1)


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
