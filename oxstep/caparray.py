"""A common-centroid array of identical cap_cmim unit cells with a complete dummy ring.

plan() places the cells (pure Python); draw() draws the placed array in a klayout Layout as one
cell `caparray`, a macro for the layout engine (oxstep.layout). The groups reach this module as
plain data (it names no block):

    groups = [{"name": "CAP", "count": 28, "top": "catp", "bot": "calp"}, ...]
    mirror = [("CAP", "CAN"), ...]     # every group in exactly one pair, both of one count
    dummy_net = "vss"                  # both plates of every dummy cell

Grid: row 0 at the bottom, column 0 at the left; grid[r][c] is a group name, RING (the dummy ring:
row 0, row R-1, column 0, column C-1) or FILL (a spare place inside the ring, also a dummy cell).
"""
from math import ceil, isqrt

RING = "*ring"
FILL = "*fill"


class CapArrayError(ValueError):
    """The table cannot be placed (or drawn) under the array's rules."""


# ---------------------------------------------------------------- placement
def _check_table(groups, mirror, dummy_net):
    if not groups:
        raise CapArrayError("empty group table")
    if not isinstance(dummy_net, str) or not dummy_net:
        raise CapArrayError(f"dummy net must be a name: {dummy_net!r}")
    by_name = {}
    for g in groups:
        for key in ("name", "count", "top", "bot"):
            if key not in g:
                raise CapArrayError(f"group {g!r} has no {key}")
        name = g["name"]
        if not isinstance(name, str) or not name or name.startswith("*"):
            raise CapArrayError(f"group name {name!r} (a non-empty name not starting with '*')")
        if name in by_name:
            raise CapArrayError(f"group {name} twice")
        c = g["count"]
        if not isinstance(c, int) or isinstance(c, bool) or c < 1:
            raise CapArrayError(f"group {name}: count must be a positive integer, is {c!r}")
        for key in ("top", "bot"):
            if not isinstance(g[key], str) or not g[key]:
                raise CapArrayError(f"group {name}: {key} net must be a name: {g[key]!r}")
        if g["top"] == g["bot"]:
            raise CapArrayError(f"group {name}: top and bottom on one net {g['top']}")
        by_name[name] = g
    seen = set()
    pairs = []
    for pr in mirror:
        if len(pr) != 2:
            raise CapArrayError(f"mirror pair {pr!r} is not a pair")
        a, b = pr
        for x in (a, b):
            if x not in by_name:
                raise CapArrayError(f"mirror pair {pr!r}: no group {x}")
            if x in seen:
                raise CapArrayError(f"group {x} in two mirror pairs")
            seen.add(x)
        if a == b:
            raise CapArrayError(f"mirror pair {pr!r} of one group")
        if by_name[a]["count"] != by_name[b]["count"]:
            raise CapArrayError(f"mirror pair {a}/{b}: counts {by_name[a]['count']} and "
                                f"{by_name[b]['count']} differ")
        pairs.append((a, b))
    left = [n for n in by_name if n not in seen]
    if left:
        raise CapArrayError(f"groups without a mirror partner: {left}")
    return by_name, pairs


def _size(quads, n_odd, px, py):
    """(h, k): columns per half inside the ring and quad rows (rows above the middle row)."""
    best = None
    h_min = max(1, n_odd)
    span = 2 * isqrt(quads) + 6
    for h in range(h_min, h_min + span):
        k_min = ceil(quads / h)
        for k in range(k_min, k_min + span):
            cols = 2 * h + 2
            rows = 2 * k + 2 + (1 if n_odd else 0)
            if rows < 3:
                continue
            fill = 4 * (h * k - quads) + (2 * (h - n_odd) if n_odd else 0)
            key = (max(cols * px, rows * py), fill, rows * cols, cols)
            if best is None or key < best[0]:
                best = (key, h, k)
    return best[1], best[2]


def _deal(weights):
    """Indices of `weights` dealt one at a time, each time to the largest deficit (weight * t /
    total - dealt so far), ties to the lower index: an even interleave of len sum(weights)."""
    total = sum(weights)
    got = [0] * len(weights)
    out = []
    for t in range(1, total + 1):
        best = None
        for i, w in enumerate(weights):
            if got[i] >= w:
                continue
            d = w * t / total - got[i]
            if best is None or d > best[0] + 1e-12:
                best = (d, i)
        got[best[1]] += 1
        out.append(best[1])
    return out


def plan(groups, mirror, dummy_net, px_um=1.0, py_um=1.0):
    """Place the groups on a common-centroid grid with a complete dummy ring.

    Returns {"R", "C", "grid", "groups", "odd", "centroid_px", "n_ring", "n_fill", "n_dummy",
    "n_active", "px_um", "py_um", "pairs_per_column", "dummy_net"}; centroid_px[name] = (dx, dy) is
    the group's centroid (mean of its cells' centres) less the grid's centre, in pitches.

    Rules kept (see the array conventions): C even, the vertical axis between columns C/2-1 and
    C/2; a cell of the first group of a mirror pair at (c, r) has the second group's cell at
    (C-1-c, r). Each group's cells but one (odd count) lie in point-symmetric pairs about the
    grid's centre: a "quad" position (c, r) in the upper-left quarter inside the ring holds the
    first group at (c, r) and (C-1-c, R-1-r) and the second at (C-1-c, r) and (c, R-1-r). With any
    odd group the inner row count R-2 is odd and the middle row holds only the odd groups' single
    cells, the j-th odd group (ascending count, ties in table order) at j columns from the axis
    (first group left, second right) so its x offset is (j + 0.5) / count pitches, and fillers.
    Spare quad positions and middle-row places are fillers; the ring is complete.

    Size: over h columns per half and k quad rows that hold the quads (and h >= the number of odd
    pairs), the smallest larger side max(C px, R py) (the least area times aspect ratio), then the
    fewest fillers, then the fewest cells, then the fewest columns.

    Spreading: each pair's quads are cut into max(1, q // k) pieces of near-equal size (q quads,
    so a piece of a large pair is about one column tall); the pieces are ordered so that the
    pieces of one pair lie evenly apart along the sequence (stride keys (i + 0.5) / n, ties to the
    larger piece, then table order), and laid column by column from the axis outwards, top row
    first, spare quads last (outer columns). In each column the quads it holds are then dealt in
    turn among its pairs in proportion (_deal), so a pair's cells are spread over the column's
    height, not stacked. A large pair thus lies in several columns apart from each other and, by
    the quads, in all four quarters. Columns are kept to few pairs each (one vertical channel per
    column carries its top-plate wires): pairs_per_column gives the count of each half column.
    """
    by_name, pairs = _check_table(groups, mirror, dummy_net)
    if not (px_um > 0 and py_um > 0):
        raise CapArrayError(f"pitches must be positive: {px_um}, {py_um}")
    order = {g["name"]: i for i, g in enumerate(groups)}
    quads = {a: by_name[a]["count"] // 2 for a, _ in pairs}
    odd_pairs = [(a, b) for a, b in pairs if by_name[a]["count"] % 2]
    odd_pairs.sort(key=lambda p: (by_name[p[0]]["count"], order[p[0]]))
    q_total = sum(quads.values())
    h, k = _size(q_total, len(odd_pairs), px_um, py_um)
    C = 2 * h + 2
    R = 2 * k + 2 + (1 if odd_pairs else 0)
    grid = [[FILL] * C for _ in range(R)]
    for r in range(R):
        for c in range(C):
            if r in (0, R - 1) or c in (0, C - 1):
                grid[r][c] = RING

    # pieces of each pair, ordered by stride keys
    pieces = []
    for a, b in pairs:
        q = quads[a]
        if q == 0:
            continue
        n = max(1, q // k)
        sizes = [q // n + (1 if i < q % n else 0) for i in range(n)]
        for i, s in enumerate(sizes):
            pieces.append(((i + 0.5) / n, -s, order[a], a, s))
    pieces.sort()
    seq = []
    for *_, a, s in pieces:
        seq.extend([a] * s)
    seq.extend([None] * (h * k - len(seq)))
    # quad columns: the quad column index i = 0 next to the axis (grid column C/2-1-i)
    top_rows = [R - 2 - j for j in range(k)]          # upper inner rows, top first
    pairs_per_column = []
    for i in range(h):
        col = seq[i * k:(i + 1) * k]
        names = [a for a in dict.fromkeys(col) if a is not None]
        counts = [col.count(a) for a in names]
        dealt = [names[j] for j in _deal(counts)] if names else []
        dealt += [None] * (k - len(dealt))
        pairs_per_column.append(len(names))
        c = C // 2 - 1 - i
        for j, a in enumerate(dealt):
            if a is None:
                continue
            r = top_rows[j]
            b = dict(pairs)[a]
            grid[r][c] = a
            grid[R - 1 - r][C - 1 - c] = a
            grid[r][C - 1 - c] = b
            grid[R - 1 - r][c] = b
    odd = []
    if odd_pairs:
        m = (R - 1) // 2
        for j, (a, b) in enumerate(odd_pairs):
            grid[m][C // 2 - 1 - j] = a
            grid[m][C // 2 + j] = b
            odd.append({"group": a, "j": j, "row": m, "col": C // 2 - 1 - j})
            odd.append({"group": b, "j": j, "row": m, "col": C // 2 + j})
    cx, cy = (C - 1) / 2, (R - 1) / 2
    sums = {}
    for r in range(R):
        for c in range(C):
            s = sums.setdefault(grid[r][c], [0, 0.0, 0.0])
            s[0] += 1
            s[1] += c
            s[2] += r
    for g in groups:
        n = sums.get(g["name"], [0])[0]
        if n != g["count"]:
            raise CapArrayError(f"internal: group {g['name']} placed {n} times, not {g['count']}")
    centroid = {g["name"]: (sums[g["name"]][1] / g["count"] - cx, sums[g["name"]][2] / g["count"] - cy)
                for g in groups}
    n_ring = 2 * C + 2 * R - 4
    n_fill = sums.get(FILL, [0])[0]
    n_active = sum(g["count"] for g in groups)
    if n_ring + n_fill + n_active != R * C:
        raise CapArrayError("internal: cell count")
    return {"R": R, "C": C, "grid": grid, "groups": [dict(g) for g in groups],
            "pairs": pairs, "odd": odd, "centroid_px": centroid,
            "n_ring": n_ring, "n_fill": n_fill, "n_dummy": n_ring + n_fill, "n_active": n_active,
            "px_um": px_um, "py_um": py_um, "pairs_per_column": pairs_per_column,
            "dummy_net": dummy_net}


def show(p):
    """The grid as text, top row first (a dummy ring cell '#', a filler '.', a group by its
    index in the table)."""
    idx = {g["name"]: i for i, g in enumerate(p["groups"])}
    sym = "0123456789abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ"
    out = []
    for row in reversed(p["grid"]):
        out.append("".join("#" if x == RING else "." if x == FILL else sym[idx[x] % len(sym)]
                           for x in row))
    return "\n".join(out)
