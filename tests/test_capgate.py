"""The capacitor-array rule (oxstep.capgate, specification L2) on arrays drawn by the tests' own
drawer (tests/cases/capgate/arrays.py, the kit's cmim PCell, the array conventions' labels and
terminals): the conventions' test table (246 cells per half) on 26 x 25 places and a small table
(4 and 5 cells per half) on 10 x 9 places pass every item; planted cases each fail the item they
plant (and only it where the plan lets the others pass), with the centroid limits just past and
just inside on each side; arrays placed and drawn by oxstep.caparray (the conventions' test table
and B3's own table pass; planted plans and GDS edits); the step and the check's gate. Generated
GDS files go to tmp folders. The centroid offsets the rule reports are compared with the tests'
own computation from the plan (arrays.centres) and with caparray.draw's own record."""
import copy
import hashlib
import json
import sys
from pathlib import Path

import pytest

from oxstep import capgate, check, kit

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
from cases.capgate import arrays  # noqa: E402

ITEMS = capgate.ITEMS
C, R = arrays.CONV_C, arrays.CONV_R
SC, SR = arrays.SMALL_C, arrays.SMALL_R
MID, SMID = (R - 1) // 2, (SR - 1) // 2


def _failing(rep):
    return [k for k in ITEMS if rep["items"][k]["ok"] is not True]


def _bad_groups(rep):
    return sorted(g for g, v in rep["centroids"].items() if v["ok"] is not True)


@pytest.fixture(scope="module")
def conv():
    table = arrays.conventions_table()
    plan = arrays.plan(table, C, R, arrays.CONV_FILLERS, arrays.CONV_FIXED)
    return {"table": table, "plan": plan}


@pytest.fixture(scope="module")
def small():
    table = arrays.small_table()
    return {"table": table, "plan": arrays.plan(table, SC, SR, arrays.SMALL_FILLERS)}


def _run(tmp_path, case, name="a.gds", plan=None, table=None, small_grid=False, **kw):
    """Draw (case's plan unless plan is given) and judge it against table (case's unless given);
    returns (report, drawing info)."""
    c, r = (SC, SR) if small_grid else (C, R)
    plan = case["plan"] if plan is None else plan
    info = arrays.draw(plan, case["table"], tmp_path / name, c, r, **kw)
    rep = capgate.judge(info["gds"], arrays.TOP, table if table is not None else case["table"])
    return rep, info


def _own_offsets(plan, info, c, r, overrides=None, missing=()):
    """{group: (dx, dy)} in grid units from the plan alone: the mean MIM centre of each group less
    the mean of all places' centres."""
    px, py, side = info["px"], info["py"], info["side"]
    cen = arrays.centres(plan, c, r, px, py, side, overrides, missing)
    xc = (c - 1) * px / 2 + side / 2
    yc = (r - 1) * py / 2 + side / 2
    out = {}
    for g, pts in cen.items():
        if g == "dummy":
            continue
        out[g] = ((sum(x for x, _ in pts) / len(pts) - xc) / capgate.GRID_NM,
                  (sum(y for _, y in pts) / len(pts) - yc) / capgate.GRID_NM)
    return out


def _agree(rep, own):
    for g, (dx, dy) in own.items():
        got = rep["centroids"][g]
        assert got["dx_units"] == pytest.approx(dx, abs=1e-3), (g, got, dx)
        assert got["dy_units"] == pytest.approx(dy, abs=1e-3), (g, got, dy)


def _quads_of(plan, p_group, c_max, r_max, cols=C, rows=R):
    """The quads (c, r) whose p place (c, r) holds p_group."""
    return [(c, r) for r in range(1, r_max) for c in range(1, c_max)
            if plan[(c, r)] == p_group and plan[(cols - 1 - c, rows - 1 - r)] == p_group]


# ---------------------------------------------------------------- good arrays

def test_conventions_array_passes_every_item(tmp_path, conv):
    rep, info = _run(tmp_path, conv)
    assert _failing(rep) == [], rep["items"]
    assert rep["pass"] is True and "error" not in rep
    assert rep["top"] == arrays.TOP and rep["cell"] == "caparray" and rep["placements"] == 1
    assert rep["library_cells"] == []       # read from the file's shapes (no PCell context)
    assert rep["gds_sha256"] == hashlib.sha256(info["gds"].read_bytes()).hexdigest()
    assert rep["expected"] == capgate.read_table(conv["table"])
    # counts: the table's, and the dummies of the plan (ring 98 + fillers)
    for g in conv["table"]["groups"]:
        assert rep["counts"][g["name"]] == g["count"]
    assert sum(g["count"] for g in conv["table"]["groups"]) == 492
    assert rep["counts"]["dummy"] == C * R - 492 == rep["cells"] - 492
    assert rep["grid"]["columns"] == C and rep["grid"]["rows"] == R
    assert rep["grid"]["pitch_x_nm"] == info["px"] == 3040 + 3600
    assert rep["grid"]["pitch_y_nm"] == info["py"]
    own = _own_offsets(conv["plan"], info, C, R)
    _agree(rep, own)
    # the odd groups' x offsets are (j + 0.5) px / n (j-th from the axis: CJ4 11, CC 31, CB 73,
    # CD 75), their tolerance floor(0.1 * 6640 / 5) = 132 grid units
    for j, (g, n) in enumerate([("CJ4P", 11), ("CCP", 31), ("CBP", 73), ("CDP", 75)]):
        want = (j + 0.5) * info["px"] / n / 5
        assert rep["centroids"][g]["dx_units"] == pytest.approx(-want, abs=1e-3)
        assert rep["centroids"][g[:-1] + "N"]["dx_units"] == pytest.approx(want, abs=1e-3)
        assert rep["centroids"][g]["tol_x_units"] == 132
    assert rep["centroids"]["CAP"]["tol_x_units"] == 1
    assert rep["largest_offset"]["x"] == {"group": "CCN", "units": round(1.5 * 6640 / 31 / 5, 3)}


def test_small_array_with_odd_groups_at_the_limit_passes(tmp_path, small):
    """px = 6650: the odd pair's single cells next to the axis put OP and ON 0.5 px / 5 = 665 nm
    off, the tolerance floor(665 / 5) = 133 grid units: exactly at the limit, inside it."""
    rep, info = _run(tmp_path, small, small_grid=True, px=6650)
    assert _failing(rep) == [], rep["items"]
    for g, sign in (("OP", -1), ("ON", 1)):
        assert rep["centroids"][g]["dx_units"] == sign * 133.0
        assert rep["centroids"][g]["tol_x_units"] == 133
    _agree(rep, _own_offsets(small["plan"], info, SC, SR))


def test_odd_tolerance_rounds_down(tmp_path, small):
    """px = 6640: 0.1 px = 664 nm, tolerance floor(132.8) = 132 grid units; the single cells put
    OP and ON 664 nm = 132.8 grid units off: both fail, x- and x+."""
    rep, _ = _run(tmp_path, small, small_grid=True, px=6640)
    assert _failing(rep) == ["centroid"], rep["items"]
    assert _bad_groups(rep) == ["ON", "OP"]
    assert rep["centroids"]["OP"]["dx_units"] == -132.8 and rep["centroids"]["ON"]["dx_units"] == 132.8
    assert rep["centroids"]["OP"]["tol_x_units"] == 132


# ---------------------------------------------------------------- centroid

@pytest.mark.parametrize("axis", ["y", "x"])
def test_one_group_pair_one_pitch_off_fails_centroid_only(tmp_path, conv, axis):
    """CJ1's quad at (5, 2): its p cell at (5, 2) and n cell at (20, 2) trade places with the
    fillers 4 rows up (y) or 4 columns toward the axis (x): CJ1P and CJ1N (4 cells) move their
    centroids by one pitch (y: both up; x: p right, n left, still mirror images)."""
    plan = dict(conv["plan"])
    assert plan[(5, 2)] == "CJ1P" and plan[(20, 2)] == "CJ1N"
    to_p, to_n = ((5, 6), (20, 6)) if axis == "y" else ((9, 2), (16, 2))
    assert plan[to_p] == plan[to_n] == "dummy"
    plan[(5, 2)], plan[to_p] = "dummy", "CJ1P"
    plan[(20, 2)], plan[to_n] = "dummy", "CJ1N"
    rep, info = _run(tmp_path, conv, plan=plan)
    assert _failing(rep) == ["centroid"], rep["items"]
    assert _bad_groups(rep) == ["CJ1N", "CJ1P"]
    pitch = (info["py"] if axis == "y" else info["px"]) / capgate.GRID_NM
    got = {g: rep["centroids"][g] for g in ("CJ1P", "CJ1N")}
    if axis == "y":
        assert got["CJ1P"]["dy_units"] == got["CJ1N"]["dy_units"] == pitch
        assert got["CJ1P"]["dx_units"] == got["CJ1N"]["dx_units"] == 0
    else:
        assert got["CJ1P"]["dx_units"] == pitch and got["CJ1N"]["dx_units"] == -pitch
        assert got["CJ1P"]["dy_units"] == got["CJ1N"]["dy_units"] == 0
    _agree(rep, _own_offsets(plan, info, C, R))


def _shift_group(plan, group, dx=0, dy=0):
    return {p: {"dx": dx, "dy": dy} for p, g in plan.items() if g == group}


# every cell of one group moved by 6 nm (1.2 grid units: just past 1) or 5 nm (1: at the limit)
# in x or y, each sign; CAP's 28 cells (even) and CJ4P's 11 (odd: y only, its x tolerance is 132)
@pytest.mark.parametrize("group,axis", [("CAP", "x"), ("CAP", "y"), ("CJ4P", "y")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("nm,ok", [(6, False), (5, True)])
def test_centroid_just_past_and_just_inside(tmp_path, conv, group, axis, sign, nm, ok):
    ov = _shift_group(conv["plan"], group, **{f"d{axis}": sign * nm})
    rep, info = _run(tmp_path, conv, overrides=ov)
    assert _failing(rep) == ([] if ok else ["centroid"]), rep["items"]
    assert _bad_groups(rep) == ([] if ok else [group])
    own = _own_offsets(conv["plan"], info, C, R, ov)
    _agree(rep, own)
    assert rep["centroids"][group][f"d{axis}_units"] == pytest.approx(sign * nm / 5)


@pytest.mark.parametrize("group,dx,ok", [
    ("OP", -6, False),   # x-: OP's single cell 6 nm away from the axis: 133.24 > 133
    ("ON", 6, False),    # x+: ON's single cell 6 nm away from the axis
    ("OP", 6, True),     # toward the axis: 132.76, inside
    ("ON", -6, True),
])
def test_odd_group_x_just_past_and_just_inside(tmp_path, small, group, dx, ok):
    col = SC // 2 - 1 if group == "OP" else SC // 2
    assert small["plan"][(col, SMID)] == group
    ov = {(col, SMID): {"dx": dx}}
    rep, info = _run(tmp_path, small, small_grid=True, px=6650, overrides=ov)
    assert _failing(rep) == ([] if ok else ["centroid"]), rep["items"]
    assert _bad_groups(rep) == ([] if ok else [group])
    sign = -1 if group == "OP" else 1
    assert rep["centroids"][group]["dx_units"] == pytest.approx(sign * 133 + dx / 5 / 5)
    _agree(rep, _own_offsets(small["plan"], info, SC, SR, ov))


@pytest.mark.parametrize("first,second", [("CAP", "CFP"), ("CFP", "CAP")])
def test_largest_offset_is_the_true_largest_in_both_orders(tmp_path, conv, first, second):
    """first's cells 9 nm up (1.8 grid units), second's 6 nm (1.2): the largest y offset is
    first's."""
    ov = {**_shift_group(conv["plan"], first, dy=9), **_shift_group(conv["plan"], second, dy=6)}
    rep, _ = _run(tmp_path, conv, overrides=ov)
    assert rep["largest_offset"]["y"] == {"group": first, "units": 1.8}
    assert rep["centroids"][second]["dy_units"] == 1.2
    assert _bad_groups(rep) == sorted([first, second])


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_largest_offsets_on_plain_data_in_both_orders(order):
    data = {"A": {"dx_units": 1.0, "dy_units": -3.0}, "B": {"dx_units": -2.0, "dy_units": 2.5},
            "C": {"dx_units": None, "dy_units": None}}
    got = capgate.largest_offsets({k: data[k] for k in order + ("C",)})
    assert got == {"x": {"group": "B", "units": -2.0}, "y": {"group": "A", "units": -3.0}}
    swapped = {"A": {"dx_units": -2.0, "dy_units": 2.5}, "B": {"dx_units": 1.0, "dy_units": -3.0}}
    got = capgate.largest_offsets({k: swapped[k] for k in order})
    assert got == {"x": {"group": "A", "units": -2.0}, "y": {"group": "B", "units": -3.0}}
    assert capgate.largest_offsets({}) == {"x": None, "y": None}


# ---------------------------------------------------------------- dummy ring

# a ring place on each side whose inner neighbours are fillers (the corner L of filler quads)
@pytest.mark.parametrize("place", [(1, 0), (0, 1), (1, R - 1), (C - 1, 1)],
                         ids=["bottom", "left", "top", "right"])
def test_one_dummy_missing_fails_dummy_ring_only(tmp_path, conv, place):
    assert conv["plan"][place] == "dummy"
    rep, _ = _run(tmp_path, conv, missing=[place])
    assert _failing(rep) == ["dummy_ring"], rep["items"]
    assert f"1 ring place(s) without a cell: [{place}]" in rep["items"]["dummy_ring"]["note"]


def test_a_missing_dummy_next_to_active_cells_fails_their_neighbourhood_too(tmp_path, conv):
    """(12, 0): the cells above it at (11..13, 1) are active; they lack a neighbour."""
    assert {conv["plan"][(c, 1)] for c in (11, 12, 13)} - {"dummy"} == {
        conv["plan"][(c, 1)] for c in (11, 12, 13)}
    rep, _ = _run(tmp_path, conv, missing=[(12, 0)])
    assert _failing(rep) == ["dummy_ring", "neighbourhood"], rep["items"]
    assert "3 active cell(s)" in rep["items"]["neighbourhood"]["note"]


def test_a_missing_inner_filler_fails_the_full_grid(tmp_path, conv):
    """(1, 1), a filler of the corner L: the grid is not full, and the active cell at (2, 2)
    lacks that neighbour."""
    assert conv["plan"][(1, 1)] == "dummy" and conv["plan"][(2, 2)] != "dummy"
    rep, _ = _run(tmp_path, conv, missing=[(1, 1)])
    assert _failing(rep) == ["dummy_ring", "neighbourhood"], rep["items"]
    assert "1 inner place(s) without a cell: [(1, 1)]" in rep["items"]["dummy_ring"]["note"]
    note = rep["items"]["neighbourhood"]["note"]
    assert note.startswith("1 active cell(s)") and "place (2, 2)" in note and "[(1, 1)]" in note


def test_active_cells_on_the_ring_fail_dummy_ring(tmp_path, conv):
    """The content of CAP's first quad moved to the ring places (0, 1), (25, 1), (0, 23),
    (25, 23) (centroids and mirror images kept): the ring holds active cells, which have no 8
    neighbours."""
    plan = dict(conv["plan"])
    q = _quads_of(plan, "CAP", C // 2, MID)[0]
    ps, ns = arrays.quad_places(C, R, *q)
    rps, rns = arrays.quad_places(C, R, 0, 1)
    for a, b in zip(ps + ns, rps + rns):
        plan[b], plan[a] = plan[a], "dummy"
    rep, _ = _run(tmp_path, conv, plan=plan)
    assert _failing(rep) == ["dummy_ring", "neighbourhood"], rep["items"]
    assert "4 ring cell(s) not dummies" in rep["items"]["dummy_ring"]["note"]


@pytest.mark.parametrize("axis", ["dx", "dy"])
@pytest.mark.parametrize("nm,ok", [(11, False), (-11, False), (10, True), (-10, True)])
def test_a_cell_off_its_place_just_past_and_just_inside(tmp_path, conv, axis, nm, ok):
    """The corner dummy (0, 0) moved by PLACE_TOL_NM (10 nm) and one nm more, each way."""
    assert capgate.PLACE_TOL_NM == 10
    rep, _ = _run(tmp_path, conv, overrides={(0, 0): {axis: nm}})
    assert _failing(rep) == ([] if ok else ["dummy_ring"]), rep["items"]
    if not ok:
        assert "1 cell(s) off the grid" in rep["items"]["dummy_ring"]["note"]


# ---------------------------------------------------------------- inventory

@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("delta,ok", [(10, False), (-10, False), (5, True), (-5, True)])
def test_a_cell_of_another_size_fails_inventory_only(tmp_path, conv, key, delta, ok):
    """The corner dummy (0, 0) (no active neighbour) drawn 10 nm (fails) or 5 nm (inside the
    1-grid-unit tolerance) wider/narrower or longer/shorter."""
    rep, _ = _run(tmp_path, conv, overrides={(0, 0): {key: 3040 + delta}})
    assert _failing(rep) == ([] if ok else ["inventory"]), rep["items"]
    if not ok:
        w, l = (3040 + delta, 3040) if key == "w" else (3040, 3040 + delta)
        assert f"place (0, 0) {w} x {l} nm" in rep["items"]["inventory"]["note"]


def test_an_active_cell_of_another_size_fails_its_neighbours_too(tmp_path, conv):
    place = next(p for p, g in sorted(conv["plan"].items()) if g == "CAP")
    rep, _ = _run(tmp_path, conv, overrides={place: {"w": 3050, "l": 3050}})
    assert _failing(rep) == ["inventory", "neighbourhood"], rep["items"]


@pytest.mark.parametrize("delta", [1, -1])
def test_count_one_off_the_table_fails_inventory_only(tmp_path, conv, delta):
    table = copy.deepcopy(conv["table"])
    for g in table["groups"]:
        if g["name"] in ("CAP", "CAN"):
            g["count"] += delta
    rep, _ = _run(tmp_path, conv, table=table)
    assert _failing(rep) == ["inventory"], rep["items"]
    assert f"CAP 28 (table {28 + delta})" in rep["items"]["inventory"]["note"]


def test_a_cell_on_nets_of_no_group_fails_inventory_only(tmp_path, conv):
    """The filler (1, 1) wired top catp, bottom vss (found by tracing its plates)."""
    rep, _ = _run(tmp_path, conv, nets={(1, 1): ("catp", "vss")})
    assert _failing(rep) == ["inventory"], rep["items"]
    assert "place (1, 1) top catp bot vss" in rep["items"]["inventory"]["note"]


def test_the_array_placed_twice_fails_inventory(tmp_path, conv):
    rep, _ = _run(tmp_path, conv, placements=2)
    assert rep["placements"] == 2
    assert _failing(rep) == ["inventory"], rep["items"]


# ---------------------------------------------------------------- mirror

def test_n_cells_of_two_pairs_traded_fails_mirror_only(tmp_path, conv):
    """The n cells of CAP's first quad and CFP's first quad trade places: every group stays
    point-symmetric (centroids exact), but CAN and CFN are no longer CAP's and CFP's images."""
    plan = dict(conv["plan"])
    qa = _quads_of(plan, "CAP", C // 2, MID)[0]
    qf = _quads_of(plan, "CFP", C // 2, MID)[0]
    na, nf = arrays.quad_places(C, R, *qa)[1], arrays.quad_places(C, R, *qf)[1]
    for a, f in zip(na, nf):
        assert plan[a] == "CAN" and plan[f] == "CFN"
        plan[a], plan[f] = "CFN", "CAN"
    rep, info = _run(tmp_path, conv, plan=plan)
    assert _failing(rep) == ["mirror"], rep["items"]
    note = rep["items"]["mirror"]["note"]
    assert "CAP: 2 cell(s) without a CAN cell" in note and "CFP: 2 cell(s) without a CFN" in note
    _agree(rep, _own_offsets(plan, info, C, R))


# ---------------------------------------------------------------- no array, bad inputs

def test_no_array_cell_never_passes(tmp_path, conv):
    rep, _ = _run(tmp_path, conv, cell_name="caps")
    assert rep["pass"] is False and "no array cell caparray" in rep["error"]
    assert all(rep["items"][k]["ok"] is None for k in ITEMS)


def test_an_array_without_mim_never_passes(tmp_path, conv):
    rep, _ = _run(tmp_path, conv, strip_mim=True)
    assert rep["pass"] is False and "holds no MIM" in rep["error"]
    assert all(rep["items"][k]["ok"] is None for k in ITEMS)


def test_an_array_not_placed_under_the_top_never_passes(tmp_path, conv):
    rep, _ = _run(tmp_path, conv, placements=0)
    assert rep["pass"] is False and "not placed under" in rep["error"]


def test_missing_and_garbled_gds_never_pass(tmp_path, conv):
    table = conv["table"]
    rep = capgate.judge(tmp_path / "none.gds", arrays.TOP, table)
    assert rep["pass"] is False and "error" in rep and rep["gds_sha256"] is None
    assert all(rep["items"][k]["ok"] is None for k in ITEMS)
    _, info = _run(tmp_path, conv)
    bad = tmp_path / "bad.gds"
    bad.write_bytes(info["gds"].read_bytes()[:400] + b"\x00garbled" * 20)
    rep = capgate.judge(bad, arrays.TOP, table)
    assert rep["pass"] is False and "error" in rep
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds at all" * 10)
    assert capgate.judge(junk, arrays.TOP, table)["pass"] is False
    rep = capgate.judge(info["gds"], "nokit_top", table)
    assert rep["pass"] is False and "no cell nokit_top" in rep["error"]


@pytest.mark.parametrize("garble", [
    lambda t: t.pop("groups"),
    lambda t: t.__setitem__("unit_side_um", -1),
    lambda t: t.__setitem__("dummy_net", ""),
    lambda t: t["groups"][0].__setitem__("count", 0),
    lambda t: t["groups"][1].__setitem__("name", "CAP"),
    lambda t: t["groups"][1].update(top="catp", bot="calp"),
    lambda t: t["mirror"].append(("CAP", "CBN")),
    lambda t: t.__setitem__("mirror", [("CAP", "CBN")]),
    lambda t: t["groups"][0].__setitem__("count", 29),
    "not a table",
])
def test_a_garbled_table_never_passes(tmp_path, conv, garble):
    table = copy.deepcopy(conv["table"])
    if callable(garble):
        garble(table)
    else:
        table = garble
    _, info = _run(tmp_path, conv)
    rep = capgate.judge(info["gds"], arrays.TOP, table)
    assert rep["pass"] is False and rep["error"].startswith("expected table")
    assert all(rep["items"][k]["ok"] is None for k in ITEMS)


def test_a_table_without_mirror_pairs_fails_mirror(tmp_path, conv):
    table = copy.deepcopy(conv["table"])
    table["mirror"] = []
    rep, _ = _run(tmp_path, conv, table=table)
    assert _failing(rep) == ["mirror"]


# ---------------------------------------------------------------- the step

def _block(tmp_path, monkeypatch, conv, cap_array="{cell: caparray, dummy_net: vss}",
           sizing=True, gds=True, plan=None, table=None):
    name = arrays.TOP           # the drawer's top cell is the block's top cell
    bdir = tmp_path / "blocks" / name
    bdir.mkdir(parents=True)
    text = f"block: {name}\nsubckt: {name}\npins: [vss]\n"
    if cap_array:
        text += f"cap_array: {cap_array}\n"
    (bdir / "block.yaml").write_text(text)
    if sizing:
        t = table if table is not None else conv["table"]
        (bdir / "sizing.py").write_text(
            "# test input: the array table of a made-up block\nimport json\n\n\n"
            f"def cap_array():\n    return json.loads({json.dumps(json.dumps(t))})\n")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path / "blocks"))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    out = tmp_path / "build" / name / f"{name}.gds"
    if gds:
        arrays.draw(plan or conv["plan"], conv["table"], out, C, R)
    return name, tmp_path / "build" / name / "capgate" / "capgate.json", out


def test_step_passes_and_writes_its_report(tmp_path, monkeypatch, conv):
    name, rep_path, gds = _block(tmp_path, monkeypatch, conv)
    assert capgate.step(name) == 0
    rep = json.loads(rep_path.read_text())
    assert rep["block"] == name and rep["top"] == name and rep["pass"] is True
    assert rep["gds_sha256"] == kit.sha256(gds) and rep["cell"] == "caparray"
    assert rep["expected_source"] == f"blocks/{name}/sizing.py cap_array()"
    assert set(rep["items"]) == set(ITEMS)
    assert check.judge_capgate(rep) == (True, "capacitor array: unit cells as the table, common "
                                              "centroid, dummy ring, mirrored")


def test_step_fails_on_a_failed_item(tmp_path, monkeypatch, conv):
    name, rep_path, gds = _block(tmp_path, monkeypatch, conv)
    arrays.draw(conv["plan"], conv["table"], gds, C, R, missing=[(1, 0)])
    assert capgate.step(name) == 1
    rep = json.loads(rep_path.read_text())
    assert rep["pass"] is False and _failing(rep) == ["dummy_ring"]


def test_step_fails_on_a_missing_gds(tmp_path, monkeypatch, conv):
    name, rep_path, _ = _block(tmp_path, monkeypatch, conv, gds=False)
    assert capgate.step(name) == 1
    rep = json.loads(rep_path.read_text())
    assert rep["pass"] is False and "error" in rep


def test_step_fails_without_the_sizing_table(tmp_path, monkeypatch, conv):
    name, rep_path, _ = _block(tmp_path, monkeypatch, conv, sizing=False)
    rep_path.parent.mkdir(parents=True)
    rep_path.write_text(json.dumps({"pass": True}))      # a report left from an earlier run
    assert capgate.step(name) == 1
    assert not rep_path.exists()


@pytest.mark.parametrize("conf", ["{cell: caparray, dummy_net: vdd}", "{cell: caparray}", "yes"])
def test_step_fails_on_a_cap_array_entry_that_does_not_fit(tmp_path, monkeypatch, conv, conf):
    name, rep_path, _ = _block(tmp_path, monkeypatch, conv, cap_array=conf)
    assert capgate.step(name) == 1
    assert not rep_path.exists() or json.loads(rep_path.read_text())["pass"] is False


def test_step_without_cap_array_judges_nothing(tmp_path, monkeypatch, conv):
    name, rep_path, _ = _block(tmp_path, monkeypatch, conv, cap_array=None)
    rep_path.parent.mkdir(parents=True)
    rep_path.write_text("{}")
    assert capgate.step(name) == 0
    assert not rep_path.exists()


def test_step_is_registered_after_guardring():
    from oxstep import __main__ as cli
    assert cli.STEPS["capgate"] == ("oxstep.capgate", {})
    s = kit.ANALOG_STEPS
    assert s.index("capgate") == s.index("guardring") + 1


# ---------------------------------------------------------------- the check's gate

GOOD = {"pass": True, "items": {k: {"ok": True, "note": "made-up"} for k in ITEMS}}


def test_check_items_are_the_rules():
    assert check.CAPGATE_ITEMS == capgate.ITEMS


@pytest.mark.parametrize("edit", [
    lambda d: d.__setitem__("pass", False),
    lambda d: d.pop("pass"),
    lambda d: d["items"]["centroid"].__setitem__("ok", False),
    lambda d: d["items"]["mirror"].__setitem__("ok", None),
    lambda d: d["items"].pop("dummy_ring"),
    lambda d: d.pop("items"),
    lambda d: d["items"].__setitem__("inventory", "ok"),
])
def test_judge_capgate_fails_any_item_or_verdict_not_true(edit):
    d = copy.deepcopy(GOOD)
    assert check.judge_capgate(d)[0] is True
    edit(d)
    assert check.judge_capgate(d)[0] is False
    assert check.judge_capgate([])[0] is False


def _gate_tree(tmp_path, monkeypatch, conv, cap_array=True):
    name, rep_path, gds = _block(tmp_path, monkeypatch, conv,
                                 cap_array="{cell: caparray, dummy_net: vss}" if cap_array else None)
    assert capgate.step(name) == 0      # passes, or judges nothing without cap_array
    return name, rep_path, gds


def test_check_reads_the_gate_only_for_a_block_with_cap_array(tmp_path, monkeypatch, conv):
    name, rep_path, _ = _gate_tree(tmp_path, monkeypatch, conv)
    assert "capgate" in check.block_gates(name)[0]
    d = check.read_gate("capgate", name, tmp_path / "build")
    assert check.judge_capgate(d)[0] is True
    other = tmp_path / "other"
    name2, _, _ = _gate_tree(other, monkeypatch, conv, cap_array=False)
    assert "capgate" not in check.block_gates(name2)[0]


@pytest.mark.parametrize("how", ["block", "gds", "top", "override", "missing", "garbled"])
def test_check_refuses_a_report_of_another_block_or_gds(tmp_path, monkeypatch, conv, how):
    name, rep_path, gds = _gate_tree(tmp_path, monkeypatch, conv)
    d = json.loads(rep_path.read_text())
    if how == "block":
        d["block"] = "nokit_block"
    elif how == "top":
        d["top"] = "caparray"
    elif how == "override":
        d["override"] = True
    if how == "gds":
        arrays.draw(conv["plan"], conv["table"], gds, C, R, px=6650)   # the GDS drawn again
    if how == "missing":
        rep_path.unlink()
    elif how == "garbled":
        rep_path.write_text(json.dumps(d)[:-20])
    else:
        rep_path.write_text(json.dumps(d))
    with pytest.raises(check.CheckError):
        check.read_gate("capgate", name, tmp_path / "build")


def _iref_tree(tmp_path, monkeypatch, cap_array):
    """B1's made-up build (tests/cases/iref/synth.py) with blocks/iref copied and, for the test,
    a cap_array entry in its block.yaml: the check then judges a capgate gate."""
    import shutil
    from cases.iref import synth
    blocks = tmp_path / "blocks"
    shutil.copytree(kit.REPO / "blocks" / "iref", blocks / "iref")
    if cap_array:
        with open(blocks / "iref" / "block.yaml", "a") as f:
            f.write("cap_array: {cell: caparray, dummy_net: vss}\n")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(blocks))
    tree = synth.Tree(tmp_path, synth.baseline(synth.datasheet(), synth.sizing()))
    return tree, blocks


def _run_check(tree, blocks):
    return check.run("iref", "short", blocks_dir=blocks, build_dir=tree.build)


def test_check_fails_without_the_report_and_passes_with_a_good_one(tmp_path, monkeypatch):
    tree, blocks = _iref_tree(tmp_path, monkeypatch, cap_array=True)
    rep = _run_check(tree, blocks)
    assert rep["gates"]["capgate"]["ok"] is False and rep["pass"] is False
    p = tree.bdir / check.GATE_FILES["capgate"]
    p.parent.mkdir(parents=True, exist_ok=True)
    good = {"block": "iref", "top": "iref", "override": False,
            "gds_sha256": kit.sha256(tree.bdir / "iref.gds"), **GOOD}
    p.write_text(json.dumps(good))
    rep = _run_check(tree, blocks)
    assert rep["gates"]["capgate"]["ok"] is True, rep["gates"]["capgate"]
    assert rep["pass"] is True, rep["problems"]
    bad = copy.deepcopy(good)
    bad["items"]["centroid"] = {"ok": False, "note": "CAP n=28 dx=+1.200"}
    bad["pass"] = False
    p.write_text(json.dumps(bad))
    rep = _run_check(tree, blocks)
    assert rep["gates"]["capgate"]["ok"] is False and rep["pass"] is False
    assert "centroid: CAP n=28 dx=+1.200" in rep["gates"]["capgate"]["note"]


def test_check_judges_no_capgate_for_a_block_without_cap_array(tmp_path, monkeypatch):
    tree, blocks = _iref_tree(tmp_path, monkeypatch, cap_array=False)
    rep = _run_check(tree, blocks)
    assert "capgate" not in rep["gates"] and rep["pass"] is True, rep["problems"]


# ---------------------------------------------------------------- arrays of oxstep.caparray
# The product's placement and drawing (caparray.plan, caparray.draw) of the conventions' test
# table (tests/cases/caparray/tables.py TEST_TABLE) and of B3's own table (blocks/biquad/sizing.py
# cap_array()), placed once in a top cell `capblk`; planted cases change the plan's grid (a test
# input handed to draw) or edit the written GDS (unit instances moved, removed or swapped for a
# unit of another MIM size). Where a planted dummy has active neighbours, those fail the
# neighbourhood item too: the expected items are computed from the plan.

CA_SIDE = 3.04


def _ca_table():
    from cases.caparray import tables
    groups, mirror = tables.TEST_TABLE
    return {"unit_side_um": CA_SIDE, "groups": groups, "mirror": [list(m) for m in mirror],
            "dummy_net": "vss"}


def _ca_draw(gds, table, edit_plan=None):
    """caparray.plan + draw of table (edit_plan(plan) changes the plan first), the array placed
    once in `capblk`, written without PCell context; returns (plan, info)."""
    from oxstep import caparray, layout
    pya = layout._kit_db()
    p = caparray.plan(table["groups"], table["mirror"], table["dummy_net"],
                      unit_side_um=table["unit_side_um"])
    if edit_plan:
        edit_plan(p)
    ly = pya.Layout()
    ly.dbu = 0.001
    macro, info = caparray.draw(ly, p, table["groups"], table["unit_side_um"], table["dummy_net"])
    top = ly.create_cell(arrays.TOP)
    top.insert(pya.CellInstArray(macro["cell"].cell_index(), pya.Trans(7000, 9000)))
    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds), opts)
    return p, info


@pytest.fixture(scope="module")
def ca(tmp_path_factory):
    table = _ca_table()
    gds = tmp_path_factory.mktemp("caparray") / "good.gds"
    p, info = _ca_draw(gds, table)
    return {"table": table, "plan": p, "info": info, "gds": gds}


def _ca_kind(p, c, r):
    g = p["grid"][r][c]
    return "dummy" if g.startswith("*") else g


def _ca_active_neighbours(p, c, r):
    return [(c + a, r + b) for a in (-1, 0, 1) for b in (-1, 0, 1) if (a, b) != (0, 0)
            and 0 <= c + a < p["C"] and 0 <= r + b < p["R"] and _ca_kind(p, c + a, r + b) != "dummy"]


def _ca_edit(ca, out, fn):
    """A copy of the good GDS with fn(layout, array cell, {place: unit instance}) applied."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(ca["gds"]))
    arr = ly.cell("caparray")
    unit = ly.cell(ca["info"]["unit_cell"])
    insts = [i for i in arr.each_inst() if i.cell_index == unit.cell_index()]
    xs = [i.trans.disp.x for i in insts]
    ys = [i.trans.disp.y for i in insts]
    px, py = ca["info"]["px_nm"], ca["info"]["py_nm"]
    places = {(round((i.trans.disp.x - min(xs)) / px), round((i.trans.disp.y - min(ys)) / py)): i
              for i in insts}
    assert len(places) == ca["plan"]["R"] * ca["plan"]["C"]
    fn(ly, arr, places)
    ly.write(str(out))
    return out


def _ca_judge(gds, table):
    return capgate.judge(gds, arrays.TOP, table)


def test_caparray_drawing_of_the_test_table_passes(ca):
    rep = _ca_judge(ca["gds"], ca["table"])
    assert _failing(rep) == [], rep["items"]
    p, info = ca["plan"], ca["info"]
    assert rep["grid"]["columns"] == p["C"] and rep["grid"]["rows"] == p["R"]
    assert rep["grid"]["pitch_x_nm"] == info["px_nm"] and rep["grid"]["pitch_y_nm"] == info["py_nm"]
    assert rep["counts"]["dummy"] == p["n_dummy"]
    # the drawing's own centroid offsets (from its placement, not read back) agree
    for g, (dx, dy) in info["centroid_offset_nm"].items():
        assert rep["centroids"][g]["dx_units"] == pytest.approx(dx / 5, abs=1e-3), g
        assert rep["centroids"][g]["dy_units"] == pytest.approx(dy / 5, abs=1e-3), g
        px_dx, px_dy = p["centroid_px"][g]
        assert dx == pytest.approx(px_dx * info["px_nm"]) and dy == pytest.approx(px_dy * info["py_nm"])


def test_caparray_drawing_of_b3s_own_table_passes(tmp_path):
    """B3's table as blocks/biquad/sizing.py cap_array() gives it now, placed and drawn by
    oxstep.caparray (the array alone: the block's assembly is not judged here)."""
    table = kit.load_block_module("biquad", "sizing").cap_array()
    _ca_draw(tmp_path / "b3.gds", table)
    rep = _ca_judge(tmp_path / "b3.gds", table)
    assert _failing(rep) == [], rep["items"]


def _ca_one_pitch_move(p, table):
    """(G, partner, ((c, r), (c2, r2)), axis): an even p group's cell (c, r) in the left half and
    a filler place (c2, r2) there, count(G) pitches away along one axis, whose mirror places hold
    G's partner and a filler."""
    C, R, grid = p["C"], p["R"], p["grid"]
    counts = {g["name"]: g["count"] for g in table["groups"]}
    for a, b in table["mirror"]:
        n = counts[a]
        if n % 2:
            continue
        for r in range(R):
            for c in range(C // 2):
                if grid[r][c] != a or grid[r][C - 1 - c] != b:
                    continue
                for (dc, dr), axis in (((0, n), "y"), ((0, -n), "y"), ((n, 0), "x"), ((-n, 0), "x")):
                    c2, r2 = c + dc, r + dr
                    if 0 < c2 < C // 2 and 0 < r2 < R - 1 and grid[r2][c2] == "*fill" \
                            and grid[r2][C - 1 - c2] == "*fill":
                        return a, b, ((c, r), (c2, r2)), axis
    return None


def test_caparray_plan_with_one_group_pair_one_pitch_off_fails_centroid_only(tmp_path, ca):
    move = _ca_one_pitch_move(ca["plan"], ca["table"])
    assert move is not None, "no such move in the plan"
    g, partner, ((c, r), (c2, r2)), axis = move
    C = ca["plan"]["C"]

    def edit(p):
        grid = p["grid"]
        grid[r][c], grid[r2][c2] = "*fill", g
        grid[r][C - 1 - c], grid[r2][C - 1 - c2] = "*fill", partner
    _p, info = _ca_draw(tmp_path / "pitch.gds", ca["table"], edit)
    rep = _ca_judge(tmp_path / "pitch.gds", ca["table"])
    assert _failing(rep) == ["centroid"], rep["items"]
    assert _bad_groups(rep) == sorted([g, partner])
    n = next(x["count"] for x in ca["table"]["groups"] if x["name"] == g)
    if axis == "y":
        step = (r2 - r) / n * info["py_nm"] / 5
        assert abs(r2 - r) == n
        assert rep["centroids"][g]["dy_units"] == rep["centroids"][partner]["dy_units"] == step
    else:
        step = (c2 - c) / n * info["px_nm"] / 5
        assert abs(c2 - c) == n
        assert rep["centroids"][g]["dx_units"] == step
        assert rep["centroids"][partner]["dx_units"] == -step
    for k, (dx, dy) in info["centroid_offset_nm"].items():
        assert rep["centroids"][k]["dx_units"] == pytest.approx(dx / 5, abs=1e-3), k
        assert rep["centroids"][k]["dy_units"] == pytest.approx(dy / 5, abs=1e-3), k


def test_caparray_plan_with_n_cells_of_two_pairs_traded_fails_mirror_only(tmp_path, ca):
    """The n cells of a CAP quad and a CFP quad trade places: each group stays point-symmetric,
    CAN and CFN are no longer CAP's and CFP's mirror images."""
    p0 = ca["plan"]
    C, R = p0["C"], p0["R"]

    def quad(a):
        return next((c, r) for r in range(1, R - 1) for c in range(1, C // 2)
                    if r != R // 2 and p0["grid"][r][c] == a
                    and p0["grid"][R - 1 - r][C - 1 - c] == a)
    qa, qf = quad("CAP"), quad("CFP")

    def edit(p):
        grid = p["grid"]
        for (c, r), (d, s) in (((C - 1 - qa[0], qa[1]), (C - 1 - qf[0], qf[1])),
                               ((qa[0], R - 1 - qa[1]), (qf[0], R - 1 - qf[1]))):
            assert grid[r][c] == "CAN" and grid[s][d] == "CFN"
            grid[r][c], grid[s][d] = "CFN", "CAN"
    _ca_draw(tmp_path / "mirror.gds", ca["table"], edit)
    rep = _ca_judge(tmp_path / "mirror.gds", ca["table"])
    assert _failing(rep) == ["mirror"], rep["items"]


def _ca_ring_places(p):
    C, R = p["C"], p["R"]
    return {"bottom": (C // 2, 0), "top": (C // 2, R - 1), "left": (0, R // 2 - 3),
            "right": (C - 1, R // 2 + 3)}


@pytest.mark.parametrize("side", ["bottom", "left", "top", "right"])
def test_caparray_drawing_with_one_dummy_missing_fails_dummy_ring(tmp_path, ca, side):
    c, r = _ca_ring_places(ca["plan"])[side]
    assert _ca_kind(ca["plan"], c, r) == "dummy"
    gds = _ca_edit(ca, tmp_path / "miss.gds", lambda ly, arr, pl: pl[(c, r)].delete())
    rep = _ca_judge(gds, ca["table"])
    want = ["dummy_ring"] + (["neighbourhood"] if _ca_active_neighbours(ca["plan"], c, r) else [])
    assert _failing(rep) == want, rep["items"]
    assert f"1 ring place(s) without a cell: [{(c, r)}]" in rep["items"]["dummy_ring"]["note"]


@pytest.mark.parametrize("delta,ok", [(10, False), (5, True), (-10, False), (-5, True)])
def test_caparray_drawing_with_a_dummy_of_another_size(tmp_path, ca, delta, ok):
    """The ring's middle-bottom dummy's MIM drawn delta nm wider (a copy of the unit cell with its
    own copy of the cmim cell, the MIM box edited)."""
    c, r = _ca_ring_places(ca["plan"])["bottom"]

    def resize(ly, arr, pl):
        import klayout.db as kdb
        inst = pl[(c, r)]
        unit = ly.cell(inst.cell_index)
        unit2 = ly.cell(ly.add_cell(unit.name + "_other"))
        unit2.copy_tree(unit)
        mim = ly.find_layer(*capgate.MIM)
        for ci in list(unit2.called_cells()):
            cell = ly.cell(ci)
            if cell.shapes(mim).size():
                boxes = [s.bbox() for s in cell.shapes(mim).each()]
                cell.shapes(mim).clear()
                for b in boxes:
                    cell.shapes(mim).insert(kdb.Box(b.left, b.bottom, b.right + delta, b.top))
        inst.cell_index = unit2.cell_index()
    gds = _ca_edit(ca, tmp_path / "size.gds", resize)
    rep = _ca_judge(gds, ca["table"])
    if ok:
        assert _failing(rep) == [], rep["items"]
        return
    want = ["inventory"] + (["neighbourhood"] if _ca_active_neighbours(ca["plan"], c, r) else [])
    assert _failing(rep) == want, rep["items"]
    assert f"place {(c, r)} {3040 + delta} x 3040 nm" in rep["items"]["inventory"]["note"]


@pytest.mark.parametrize("axis", ["dx", "dy"])
@pytest.mark.parametrize("nm,ok", [(6, False), (-6, False), (5, True), (-5, True)])
def test_caparray_drawing_with_a_group_moved_just_past_and_just_inside(tmp_path, ca, axis, nm, ok):
    """Every unit instance of CAP (28 cells) moved by nm in x or y (their pads stay on the wires
    they land on)."""
    import klayout.db as kdb
    places = [(c, r) for r in range(ca["plan"]["R"]) for c in range(ca["plan"]["C"])
              if ca["plan"]["grid"][r][c] == "CAP"]
    assert len(places) == 28

    def move(ly, arr, pl):
        for pl_ in places:
            t = pl[pl_].trans
            pl[pl_].trans = kdb.Trans(t.disp.x + (nm if axis == "dx" else 0),
                                      t.disp.y + (nm if axis == "dy" else 0))
    gds = _ca_edit(ca, tmp_path / "move.gds", move)
    rep = _ca_judge(gds, ca["table"])
    assert _failing(rep) == ([] if ok else ["centroid"]), rep["items"]
    assert _bad_groups(rep) == ([] if ok else ["CAP"])
    assert rep["centroids"]["CAP"][f"{axis}_units"] == nm / 5
    assert rep["counts"]["CAP"] == 28      # the moved cells still on their nets
