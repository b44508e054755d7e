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


# ---------------------------------------------------------------- geometry
# Kit DRC deck values (libs.tech/klayout/tech/drc/rule_decks: sg13g2_tech_default.json, beol/*.drc,
# sg13g2_maximal.drc), nm:
#   MIM.b 600 MIM space; MIM.c 600 Metal5 enclosure of MIM (the PCell's plate); MIM.e 600
#   TopMetal1 space to MIM; TM1.a 1640 TopMetal1 width; TM1.b 1640 TopMetal1 space;
#   TV1.a 420 TopVia1 size; TV1.c 100 Metal5 enclosure of TopVia1; TV1.d 420 TopMetal1
#   enclosure of TopVia1; Vn.a 190 Via3/Via4 size; Mn.c 5 / Mn.c1 50 (endcap) metal enclosure
#   of a via; Mn.a 200 width; Mn.b 210 space; Mn.e 240 space next to a line wider than 0.39 um
#   over a parallel run above 1 um (Metal5 plates and islands); Mn.d 0.144 um2 area.
TM1_W = 1640          # TM1.a, TM1.b
TV1 = 420             # TV1.a
TV1_M5 = 100          # TV1.c
TV1_TM1 = 420         # TV1.d
M5_WIDE_SPACE = 240   # Mn.e
MN_SPACE = 210        # Mn.b
MN_W = 200            # Mn.a
VIA = 190             # Vn.a
ENDCAP = 50           # Mn.c1
M4_AREA = 144000      # Mn.d, nm2 (0.144 um2)
TRACK_PITCH = MN_W + MN_SPACE   # 410: channel tracks (Metal3)
TERM_PITCH = 610      # the array conventions' safer term spacing (at least 410)
JOG_MIN = 150         # a fan-out jog shorter than this is not drawn (the term moves < 150 nm)

# unit cell, relative to the MIM's lower-left corner (MIM S x S), x beyond the MIM's right edge:
ISL_X1 = 600 + M5_WIDE_SPACE          # Metal5 island 240 clear of the plate (MIM.c 600 + Mn.e)
ISL_X2 = ISL_X1 + TV1 + 2 * TV1_M5    # 1460
TV1_X1 = ISL_X1 + TV1_M5              # 940
TAB_X2 = TV1_X1 + TV1 + TV1_TM1       # 1780: TopMetal1 tab end
TOPV4_DX = (ISL_X1 + ISL_X2) // 2     # 1150: top plate's Via4 (under the island)
TOPV4_DY = -500                       # from the cell's middle
CHAN_X1 = ISL_X2                      # channel tracks clear of every Metal5 (the island's edge)
PLATE_ENC = 600                       # the PCell's Metal5 past the MIM (MIM.c)
PCELL_TM1_INSET = 260                 # the PCell's TopMetal1 inside the MIM (checked by draw)
GRID = 5


def _up(v):
    return -(-v // GRID) * GRID


def unit_geometry(S):
    """Unit-cell shapes relative to the MIM's lower-left corner (S nm): dict of boxes."""
    yc = (S // 2) // GRID * GRID
    tm1 = (PCELL_TM1_INSET, PCELL_TM1_INSET, S - PCELL_TM1_INSET, S - PCELL_TM1_INSET)
    tv4 = (S + TOPV4_DX, yc + TOPV4_DY)
    return {
        "yc": yc, "tm1": tm1, "tv4": tv4,
        "tab": (tm1[2] - 200, yc - TM1_W // 2, S + TAB_X2, yc + TM1_W // 2),
        "isl": (S + ISL_X1, tv4[1] - VIA // 2 - 155, S + ISL_X2, yc + TV1 // 2 + TV1_M5),
        "tv1": (S + TV1_X1, yc - TV1 // 2, S + TV1_X1 + TV1, yc + TV1 // 2),
        "pad": (S + TOPV4_DX - VIA // 2 - ENDCAP, tv4[1] - MN_W // 2,
                S + TOPV4_DX + VIA // 2 + ENDCAP, tv4[1] + MN_W // 2),
    }


def pitch_nm(S, n_top, n_bot):
    """(px, py) in nm of a grid of unit cells of side S nm whose widest column carries n_top
    channel tracks (top nets) and n_bot bottom tracks (the dummy net's included)."""
    g = unit_geometry(S)
    tm1, tab = g["tm1"], g["tab"]
    t_x1, t_y1 = min(tm1[0], tab[0]), min(tm1[1], tab[1])
    t_x2, t_y2 = max(tm1[2], tab[2]), max(tm1[3], tab[3])
    px = max(t_x2 + TM1_W - t_x1,                          # TM1.b, tab to the next TopMetal1
             S + TAB_X2 + 600,                             # MIM.e, tab to the next MIM
             S + 2 * PLATE_ENC + M5_WIDE_SPACE,            # Mn.e, plate to plate
             S + ISL_X2 + M5_WIDE_SPACE + PLATE_ENC,       # Mn.e, island to the next plate
             # channel: n_top tracks from the island's edge, a stub's Via3 endcap (45 nm past
             # its track) clear of the next plate
             S + CHAN_X1 + n_top * TRACK_PITCH - MN_SPACE + (ENDCAP - 5) + PLATE_ENC,
             (n_top + n_bot) * TERM_PITCH)                  # terms at TERM_PITCH
    py = max(t_y2 + TM1_W - t_y1, S + 2 * PLATE_ENC + M5_WIDE_SPACE)
    return _up(px), _up(py)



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


ASPECT_MAX = 1.25     # "near square": the longer side at most this times the shorter


def _size(quads, n_odd, pitch):
    """(h, k): columns per half inside the ring and quad rows (rows above the middle row);
    pitch(h, k) -> (px, py)."""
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
            px, py = pitch(h, k)
            fill = 4 * (h * k - quads) + (2 * (h - n_odd) if n_odd else 0)
            w, hh = cols * px, rows * py
            if max(w, hh) <= ASPECT_MAX * min(w, hh):
                key = (0, w * hh, fill, cols)
            else:
                key = (1, max(w, hh), fill, cols)
            if best is None or key < best[0]:
                best = (key, h, k)
    return best[1], best[2]


def _column_tracks(cols, odd_first):
    """(top, bottom) track counts of the widest column: two top and two bottom nets per pair in
    it, one more of each for an odd single whose pair it does not hold; bottom + the dummy net."""
    n = 0
    for i, col in enumerate(cols):
        names = {a for a, _ in col if a is not None}
        m = 2 * len(names)
        if i < len(odd_first) and odd_first[i] not in names:
            m += 1
        n = max(n, m)
    return n, n + 1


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


def plan(groups, mirror, dummy_net, px_um=1.0, py_um=1.0, unit_side_um=None):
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

    Size: over h columns per half and k quad rows that hold the quads (h >= the number of odd
    pairs; h and k each from their least up to 2 isqrt(q) + 5 more, q quads): among the grids whose longer side (um) is at most ASPECT_MAX (1.25) times the shorter,
    the least area, then the fewest fillers, then the fewest columns; if there is none, the
    smallest longer side (the least area times aspect ratio), then the fewest fillers, then the
    fewest columns. The pitch is px_um, py_um, or
    with unit_side_um the pitch draw() will use (pitch_nm) for each candidate's widest column
    (its track counts from the packing, _column_tracks: an upper bound, as two groups may share a
    net); px_um/py_um in the result are the pitch used.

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
    items = [(a, quads[a]) for a, _ in pairs]
    odd_first = [a for a, _ in odd_pairs]
    if unit_side_um is None:
        def pitch(h, k):
            return px_um, py_um
    else:
        S = round(unit_side_um * 1000)
        if abs(S - unit_side_um * 1000) > 1e-6 or S % GRID:
            raise CapArrayError(f"unit side {unit_side_um} um is not on the {GRID} nm grid")

        def pitch(h, k):
            n_t, n_b = _column_tracks(_columns(items, h, k, odd_first), odd_first)
            px, py = pitch_nm(S, n_t, n_b)
            return px / 1000, py / 1000
    h, k = _size(q_total, len(odd_pairs), pitch)
    px_um, py_um = pitch(h, k)
    C = 2 * h + 2
    R = 2 * k + 2 + (1 if odd_pairs else 0)
    grid = [[FILL] * C for _ in range(R)]
    for r in range(R):
        for c in range(C):
            if r in (0, R - 1) or c in (0, C - 1):
                grid[r][c] = RING

    cols = _columns(items, h, k, odd_first)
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


# ---------------------------------------------------------------- drawing
def draw(layout, plan, groups, unit_side_um, dummy_net, name="caparray"):
    """Draw the planned array in `layout` (a klayout.db Layout with dbu 1 nm) as one cell `name`.

    Returns (macro, info): macro = {"name", "cell", "bbox", "terms": [(net, x_nm, y_nm)]} with
    every term a vertical Metal4 wire (200 nm) ending on the bbox bottom, labelled on 50/25;
    info = {"px_nm", "py_nm", "bbox", "grid", "centroid_nm", "coupling", "tracks", "terms_min_nm",
    "unit_cell", "n_cells"}.

    Unit cell (one definition, every cell, dummies too, all in one orientation): the kit's cmim
    PCell (w = l = S), a TopMetal1 tab to the right of the MIM over a TopVia1 on a Metal5 island
    (outside the plate) with a Via4 and a Metal4 pad under it. Wiring, per grid column: the
    bottom plates go down by a Via4 onto vertical Metal4 tracks under the column's plates (one per
    bottom net of the column, and one of the dummy net last); the top plates' Metal4 pads go right
    by a Metal4 stub to vertical Metal3 tracks in the channel between the island and the next
    column's plate (one per top net of the column; no Metal5 above), a dummy's pad left to the
    dummy track. Below the array the channel tracks fan out in Metal3 and turn into Metal4 terms
    at TERM_PITCH; every track ends as a term on the bbox bottom (a net leaves by one wire per
    column it has cells in).
    """
    from . import layout as L
    pya = L._kit_db()
    if layout.dbu != 0.001:
        raise CapArrayError(f"layout dbu {layout.dbu} um, not 0.001")
    if layout.has_cell(name) or layout.has_cell(f"{name}_unit"):
        raise CapArrayError(f"a cell {name} is in the layout already")
    by_name, _ = _check_table(groups, [(a, b) for a, b in plan["pairs"]], dummy_net)
    if [dict(g) for g in groups] != plan["groups"] or dummy_net != plan["dummy_net"]:
        raise CapArrayError("the plan was made from another table")
    S = L.nm(unit_side_um)
    if S < TM1_W + 2 * 260:
        raise CapArrayError(f"unit side {unit_side_um} um is below this cell's minimum "
                            f"{(TM1_W + 520) / 1000} um")
    R, C, grid = plan["R"], plan["C"], plan["grid"]
    dr = L._Drawer(layout)

    # ------------------------------------------------ unit cell
    pc = L._pcell(layout, "cmim", {"w": f"{S / 1000:g}u", "l": f"{S / 1000:g}u"})
    mim = L._shapes(layout, pc, (36, 0))
    plate = L._shapes(layout, pc, L.L_M5)
    tm1 = L._shapes(layout, pc, L.L_TM1)
    if mim != [(0, 0, S, S)] or plate != [(-600, -600, S + 600, S + 600)] or len(tm1) != 1:
        raise CapArrayError(f"unexpected cmim PCell shapes: MIM {mim}, Metal5 {plate}, TM1 {tm1}")
    geo = unit_geometry(S)
    if tm1 != [geo["tm1"]]:
        raise CapArrayError(f"unexpected cmim PCell TopMetal1 {tm1}, not {geo['tm1']}")
    yc, tm1, tab, isl, tv1, tv4, pad = (geo[k] for k in ("yc", "tm1", "tab", "isl", "tv1",
                                                         "tv4", "pad"))
    unit = layout.create_cell(f"{name}_unit")
    unit.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    dr.box(unit, L.L_TM1, *tab)
    dr.box(unit, L.L_M5, *isl)
    dr.box(unit, L.L_TV1, *tv1)
    dr.cbox(unit, L.L_V4, *tv4, VIA)
    dr.box(unit, L.L_M4, *pad)

    # ------------------------------------------------ nets per column
    cols_top, cols_bot = [], []
    for c in range(C):
        tops, bots = {}, []
        for r in range(R):
            g = grid[r][c]
            if g in (RING, FILL):
                continue
            t, b = by_name[g]["top"], by_name[g]["bot"]
            if t != dummy_net:
                tops[t] = max(tops.get(t, -1), r)
            if b != dummy_net and b not in bots:
                bots.append(b)
        # channel tracks: the one reaching least high next to the island (fewest stubs crossing)
        cols_top.append(sorted(tops, key=lambda n: (tops[n], n)))
        cols_bot.append(sorted(bots))
    n_t = max(len(x) for x in cols_top)
    n_b = max(len(x) for x in cols_bot) + 1          # + the dummy net's track
    px, py = pitch_nm(S, n_t, n_b)
    tp = TERM_PITCH
    # bottom tracks under the plates: first one clear of the left column's stub ends
    # (channel track right edge at px - 600 at most, its Via3's endcap 45 nm past it)
    bx0 = -600 + 45 + MN_SPACE + MN_W // 2               # -245
    bx = [bx0 + tp * i for i in range(n_b)]
    if bx[-1] + VIA // 2 + ENDCAP > S + 600:             # Via4 inside the plate with its endcap
        raise CapArrayError(f"{n_b} bottom tracks do not fit under a {S / 1000} um cell")
    chan = [S + CHAN_X1 + MN_W // 2 + TRACK_PITCH * j for j in range(n_t)]
    term_x_top = [bx0 + tp * (n_b + j) for j in range(n_t)]

    # ------------------------------------------------ frame
    first_level = -600 - 300                      # below row 0's plates
    n_lv = max(1, n_t)
    bottom = first_level - TRACK_PITCH * (n_lv - 1) - MN_W // 2 - 500
    x0 = 600                                       # plate of column 0 starts at x = 0
    y0 = -bottom
    X = [x0 + c * px for c in range(C)]
    Y = [y0 + r * py for r in range(R)]
    top = layout.create_cell(name)
    wires = {}        # net -> layer -> boxes (array coordinates), the wiring's record

    def rec(net, ld, b):
        wires.setdefault(net, {}).setdefault(ld, []).append(b)

    def box(net, ld, x1, y1, x2, y2):
        dr.box(top, ld, x1, y1, x2, y2)
        rec(net, ld, (x1, y1, x2, y2))

    def via(net, ld, x, y):
        box(net, ld, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    for r in range(R):
        for c in range(C):
            g = grid[r][c]
            ox, oy = X[c], Y[r]
            top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(ox, oy)))
            tnet = dummy_net if g in (RING, FILL) else by_name[g]["top"]
            bnet = dummy_net if g in (RING, FILL) else by_name[g]["bot"]
            rec(bnet, L.L_M5, (ox - 600, oy - 600, ox + S + 600, oy + S + 600))
            rec(tnet, L.L_M5, tuple(v + o for v, o in zip(isl, (ox, oy, ox, oy))))
            rec(tnet, L.L_TM1, tuple(v + o for v, o in zip(tab, (ox, oy, ox, oy))))
            rec(tnet, L.L_TM1, tuple(v + o for v, o in zip(tm1, (ox, oy, ox, oy))))
            rec(tnet, L.L_M4, tuple(v + o for v, o in zip(pad, (ox, oy, ox, oy))))
            rec(tnet, "MIM", (ox, oy, ox + S, oy + S))
            # bottom plate: Via4 onto its net's track (the dummy net's is the last)
            slot = n_b - 1 if bnet == dummy_net else cols_bot[c].index(bnet)
            via(bnet, L.L_V4, ox + bx[slot], oy + yc)
            sy1, sy2 = oy + tv4[1] - MN_W // 2, oy + tv4[1] + MN_W // 2
            if tnet == dummy_net:
                # pad left to the dummy track (only unused track places lie between)
                box(tnet, L.L_M4, ox + bx[n_b - 1] - MN_W // 2, sy1, ox + pad[2], sy2)
            else:
                j = cols_top[c].index(tnet)
                x2 = max(ox + chan[j] + VIA // 2 + ENDCAP,
                         ox + pad[0] + -(-M4_AREA // MN_W) + 20)
                box(tnet, L.L_M4, ox + pad[0], sy1, x2, sy2)
                via(tnet, L.L_V3, ox + chan[j], oy + tv4[1])

    terms = []
    for c in range(C):
        ox = X[c]
        # bottom tracks (Metal4) from the highest via down to the bbox bottom
        for i, net in list(enumerate(cols_bot[c])) + [(n_b - 1, dummy_net)]:
            rows = [r for r in range(R) if (dummy_net if grid[r][c] in (RING, FILL)
                                            else by_name[grid[r][c]]["bot"]) == net]
            if net == dummy_net:
                rows += [r for r in range(R) if grid[r][c] in (RING, FILL)
                         or by_name[grid[r][c]]["top"] == dummy_net]
            if not rows:
                continue
            ytop = max(Y[r] + yc + VIA // 2 + ENDCAP for r in rows)
            if net == dummy_net:
                ytop = max(ytop, max(Y[r] + tv4[1] + MN_W // 2 for r in rows))
            x = ox + bx[i]
            box(net, L.L_M4, x - MN_W // 2, 0, x + MN_W // 2, ytop)
            terms.append((net, x, 0))
        # channel tracks (Metal3), fan-out, Metal4 terms
        for j, net in enumerate(cols_top[c]):
            rtop = max(r for r in range(R) if grid[r][c] not in (RING, FILL)
                       and by_name[grid[r][c]]["top"] == net)
            ytop = Y[rtop] + tv4[1] + VIA // 2 + ENDCAP
            xt, xT = ox + chan[j], ox + term_x_top[j]
            if abs(xT - xt) < JOG_MIN:
                xT = xt       # no jog: a short one would leave its Via3 without an endcap (V3.c1)
            left = xT <= xt
            lv = j if left else len(cols_top[c]) - 1 - j
            yl = y0 + first_level - TRACK_PITCH * lv
            if xT == xt:
                box(net, L.L_M3, xt - MN_W // 2, yl - VIA // 2 - ENDCAP, xt + MN_W // 2, ytop)
            else:
                box(net, L.L_M3, xt - MN_W // 2, yl - MN_W // 2, xt + MN_W // 2, ytop)
                a, b = sorted((xt, xT))
                box(net, L.L_M3, a - MN_W // 2 - (ENDCAP - 5 if xT == a else 0), yl - MN_W // 2,
                    b + MN_W // 2 + (ENDCAP - 5 if xT == b else 0), yl + MN_W // 2)
            via(net, L.L_V3, xT, yl)
            box(net, L.L_M4, xT - MN_W // 2, 0, xT + MN_W // 2, yl + VIA // 2 + ENDCAP)
            terms.append((net, xT, 0))
    text_li = layout.layer(50, 25)
    for net, x, y in terms:
        top.shapes(text_li).insert(pya.Text(net, pya.Trans(x, y + 200)))

    bb = top.bbox()
    bbox = (bb.left, bb.bottom, bb.right, bb.top)
    if bbox[1] != 0:
        raise CapArrayError(f"internal: the terms do not end on the bbox bottom ({bbox})")
    xs = sorted(x for _, x, _ in terms)
    term_min = min((b - a for a, b in zip(xs, xs[1:])), default=None)
    if term_min is not None and term_min < MN_W + MN_SPACE:
        raise CapArrayError(f"internal: terms {term_min} nm apart")
    # centroids from the drawn MIM centres
    cen = {}
    for r in range(R):
        for c in range(C):
            cen.setdefault(grid[r][c], []).append((X[c] + S / 2, Y[r] + S / 2))
    allc = [p for v in cen.values() for p in v]
    gx = sum(p[0] for p in allc) / len(allc)
    gy = sum(p[1] for p in allc) / len(allc)
    centroid = {g["name"]: (sum(p[0] for p in cen[g["name"]]) / len(cen[g["name"]]),
                            sum(p[1] for p in cen[g["name"]]) / len(cen[g["name"]]))
                for g in groups}
    macro = {"name": name, "cell": top, "bbox": bbox, "terms": terms}
    info = {"px_nm": px, "py_nm": py, "bbox": bbox, "grid": [list(row) for row in grid],
            "centre_nm": (gx, gy), "centroid_nm": centroid,
            "centroid_offset_nm": {k: (v[0] - gx, v[1] - gy) for k, v in centroid.items()},
            "tracks": {"bottom_per_column": [len(b) + 1 for b in cols_bot],
                       "top_per_column": [len(t) for t in cols_top]},
            "terms_min_nm": term_min, "unit_cell": unit.name, "unit_side_nm": S,
            "n_cells": R * C,
            "coupling": coupling(wires, sorted({g["top"] for g in groups} - {dummy_net}))}
    return macro, info


def coupling(wires, top_nets, run_window_nm=1000):
    """The wiring's coupling to the top plates, from the drawing's own record `wires`
    (net -> layer -> boxes). Per top net:
      m5_overlap_um2: its Metal3/Metal4 wires under Metal5 of any other net (other groups' and its
        own group's bottom plates, other top nets' islands);
      tm1_over_m5_um2: its TopMetal1 outside its MIMs over Metal5 of any other net (the tab over
        its own plate's 0.6 um rim: the same in every cell, so in proportion to the count);
      run_um: {layer: {other net: um}}: parallel run of its wires with another net's wires on the
        same layer (Metal3, Metal4) less than run_window_nm apart (edge pairs, projected);
      cross_um2: its Metal3/Metal4 wires over/under another net's wire on the other layer.
    """
    import klayout.db as kdb

    def reg(net, ld):
        rg = kdb.Region()
        for b in wires.get(net, {}).get(ld, []):
            rg.insert(kdb.Box(*b))
        rg.merge()
        return rg

    from . import layout as L
    nets = sorted(wires)
    m5 = {n: reg(n, L.L_M5) for n in nets}
    m4 = {n: reg(n, L.L_M4) for n in nets}
    m3 = {n: reg(n, L.L_M3) for n in nets}
    out = {}
    for n in top_nets:
        other5 = kdb.Region()
        for o in nets:
            if o != n:
                other5 += m5[o]
        other5.merge()
        low = (m3[n] + m4[n]).merged()
        tm1_out = reg(n, L.L_TM1) - reg(n, "MIM")
        runs = {}
        for name, lay in (("Metal3", m3), ("Metal4", m4)):
            per = {}
            for o in nets:
                if o == n or lay[o].is_empty() or lay[n].is_empty():
                    continue
                ep = lay[n].separation_check(lay[o], run_window_nm, False, kdb.Metrics.Projection)
                length = sum(e.first.length() for e in ep.each())
                if length:
                    per[o] = round(length / 1000, 3)
            runs[name] = per
        cross = 0
        for o in nets:
            if o != n:
                cross += (m3[n] & m4[o]).area() + (m4[n] & m3[o]).area()
        out[n] = {"m5_overlap_um2": round((low & other5).area() / 1e6, 4),
                  "tm1_over_m5_um2": round((tm1_out & other5).area() / 1e6, 4),
                  "run_um": runs,
                  "run_total_um": round(sum(v for d in runs.values() for v in d.values()), 3),
                  "cross_um2": round(cross / 1e6, 4)}
    return out
