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


def _columns(items, h, k, odd_first):
    """Quads of each pair into h columns of k: a list (column 0 next to the axis) of
    [(pair, n)] with None for spare quads (fillers).

    Items (pairs with quads, plus the spare quads as one item) are made h in number: while fewer,
    the largest is cut in two halves; while more, the two smallest are joined (their column then
    holds both). Columns are then filled as in the alias method: the smallest item under k takes
    a column and the largest item tops it up, so a column holds at most two items (pairs) and a
    large pair is spread over several columns. Column order: the j-th odd pair's column (one that
    holds it) at j from the axis, so that its single middle-row cell needs no wire of its own;
    then each next place takes the column whose pairs were placed least recently (farthest),
    ties to the column built first."""
    spare = h * k - sum(n for _, n in items)
    its = [[n, [(a, n)]] for a, n in items if n > 0]
    if spare:
        its.append([spare, [(None, spare)]])
    if not its:
        return [[(None, k)] for _ in range(h)]
    while len(its) < h:
        its.sort(key=lambda t: -t[0])
        n, parts = its[0]
        if n < 2:
            break
        lo = n // 2
        its[0:1] = [[n - lo, _take(parts, n - lo)], [lo, _take(parts, lo, from_end=True)]]
    while len(its) > h:
        its.sort(key=lambda t: t[0])
        (n1, p1), (n2, p2) = its[0], its[1]
        its[0:2] = [[n1 + n2, p1 + p2]]
    bins = []
    small = sorted([t for t in its if t[0] < k], key=lambda t: t[0])
    large = sorted([t for t in its if t[0] >= k], key=lambda t: -t[0])
    while small and large:
        s = small.pop(0)
        lg = large[0]
        need = k - s[0]
        bins.append(_merge(s[1] + _take(lg[1], need)))
        lg[1] = _take(lg[1], lg[0] - need, from_end=True)
        lg[0] -= need
        if lg[0] < k:
            large.pop(0)
            if lg[0] > 0:
                small.append(lg)
                small.sort(key=lambda t: t[0])
        large.sort(key=lambda t: -t[0])
    while large:
        lg = large.pop(0)
        while lg[0] >= k:
            bins.append(_merge(_take(lg[1], k)))
            lg[1] = _take(lg[1], lg[0] - k, from_end=True)
            lg[0] -= k
        if lg[0]:
            small.append(lg)
    if small:   # left over only when an item was under k with no large item to top it up
        rest = [x for t in small for x in t[1]]
        bins.append(_merge(rest))
    if len(bins) != h or any(sum(n for _, n in b) != k for b in bins):
        raise CapArrayError("internal: column packing")
    order = [None] * h
    used = set()
    for j, a in enumerate(odd_first):
        if j >= h:
            break
        for bi, b in enumerate(bins):
            if bi not in used and any(x == a for x, _ in b):
                order[j] = bi
                used.add(bi)
                break
    last = {}
    for pos in range(h):
        if order[pos] is not None:
            for x, _ in bins[order[pos]]:
                last[x] = pos
    for pos in range(h):
        if order[pos] is not None:
            continue
        best = None
        for bi, b in enumerate(bins):
            if bi in used:
                continue
            gap = min((pos - last[x] if x in last else 10 ** 6) for x, _ in b if x is not None) \
                if any(x is not None for x, _ in b) else 10 ** 6 + 1
            if best is None or gap > best[0]:
                best = (gap, bi)
        order[pos] = best[1]
        used.add(best[1])
        for x, _ in bins[best[1]]:
            last[x] = pos
    return [bins[i] for i in order]


def _take(parts, n, from_end=False):
    """n quads from a list of (pair, count), from its start (or end), keeping the order."""
    seq = list(reversed(parts)) if from_end else list(parts)
    out = []
    for a, m in seq:
        if n <= 0:
            break
        t = min(m, n)
        out.append((a, t))
        n -= t
    return list(reversed(out)) if from_end else out


def _merge(parts):
    out = {}
    for a, n in parts:
        out[a] = out.get(a, 0) + n
    return [(a, n) for a, n in out.items() if n]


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

    Spreading (the wiring sets its limits: each column's top-plate wires run in one channel beside
    it, two per pair, so a column should hold few pairs): the quads of the pairs are packed into
    the h columns of the upper-left quarter by _columns (at most two pairs per column whenever
    the pairs with quads, with the spare quads as one more item, number h or fewer; a pair larger
    than a column is cut and spread over several columns), the columns ordered so that columns
    holding one pair lie apart, and the j-th odd pair's single cell lies in a column holding that
    pair. In each column the quads are dealt in turn among its pairs and its spare quads in
    proportion (_deal), so a pair's cells alternate down the column's height instead of being
    stacked. By the quads every group then lies in all four quarters (first group of a pair
    upper-left and lower-right, second upper-right and lower-left). pairs_per_column gives the
    number of pairs of each quad column (column 0 next to the axis).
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

    cols = _columns([(a, quads[a]) for a, _ in pairs], h, k, [a for a, _ in odd_pairs])
    top_rows = [R - 2 - j for j in range(k)]          # upper inner rows, top first
    pairs_per_column = []
    partner = dict(pairs)
    for i, col in enumerate(cols):                     # i = 0 next to the axis
        names = [a for a, _ in col]
        counts = [n for _, n in col]
        dealt = [names[j] for j in _deal(counts)]
        pairs_per_column.append(len([a for a in names if a is not None]))
        c = C // 2 - 1 - i
        for j, a in enumerate(dealt):
            if a is None:
                continue
            r = top_rows[j]
            b = partner[a]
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
