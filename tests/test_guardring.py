"""The guard-ring rule (oxstep.guardring) on a small list with poly resistors drawn by the layout
engine with guard_ring=True: the clean ring passes every item and the kit's full DRC deck and LVS;
variants edited with klayout.db on the built GDS (a gap cut out of the ring, a device outside it,
a device's Activ touching the ring or one grid step clear of it from outside and from inside, the
ring's Activ reaching just past its own reach, the ring removed, its vss joint cut, contact-free
stretches just past and just inside the limit) each fail the rule on their own item only, or pass
where the shape is inside; a missing or garbled GDS never passes; the step reads block.yaml's
guard_ring; the check refuses a report of another ring net than block.yaml's."""
import json
import sys
from pathlib import Path

import pytest

from oxstep import check, drc, guardring, kit, layout, lvs

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "layout"))
import cdl  # noqa: E402
import res_ring  # noqa: E402

TOP = res_ring.TOP
ITEMS = guardring.ITEMS


@pytest.fixture(scope="module")
def ringed(tmp_path_factory):
    d = tmp_path_factory.mktemp("ringed")
    devs = res_ring.devices()
    ly, top, info = layout.build(devs, res_ring.PINS, TOP, guard_ring=True)
    gds = d / f"{TOP}.gds"
    layout.write(ly, top, gds)
    net = d / f"{TOP}.cdl"
    net.write_text(cdl.cdl(devs, TOP, res_ring.PINS))
    return {"devs": devs, "info": info, "gds": gds, "cdl": net, "dir": d}


def _nm(v):
    return round(v * 1000)


def _edit(src, dst, fn):
    """Read src, let fn(layout, top cell) change it, write dst."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    fn(ly, ly.cell(TOP))
    ly.write(str(dst))
    return dst


def _cut(ly, top, box, layers):
    """Remove box from the top cell's own shapes on the given layers."""
    import klayout.db as kdb
    for ld in layers:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        r = kdb.Region(top.shapes(li)) - kdb.Region(box)
        top.shapes(li).clear()
        top.shapes(li).insert(r)


RING_LAYERS = [layout.L_ACTIV, layout.L_PSD, layout.L_M1, layout.L_CONT]


def _ring_boxes(info):
    """(outer Activ box, top side's y band covering pSD) in nm from info["guard_ring"]."""
    x1, y1, x2, y2 = (_nm(v) for v in info["guard_ring"]["outer_um"])
    return (x1, y1, x2, y2), (y2 - 450, y2 + 150)


def _failing(rep):
    return sorted(k for k in ITEMS if rep["items"][k]["ok"] is not True)


# ---------------------------------------------------------------- the engine's ring

def test_ring_info_and_placement(ringed):
    import klayout.db as kdb
    g = ringed["info"]["guard_ring"]
    assert g["net"] == "vss" and g["width_um"] == pytest.approx(0.3)
    ly = kdb.Layout()
    ly.read(str(ringed["gds"]))
    top = ly.cell(TOP)
    (x1, y1, x2, y2), _ = _ring_boxes(ringed["info"])
    # every device cell lies inside the ring's inner Activ edge with room to spare
    for inst in top.each_inst():
        b = inst.bbox()
        assert x1 + 300 + 500 < b.left and b.right < x2 - 300 - 500, inst.cell.name
        assert y1 + 300 + 500 < b.bottom and b.top < y2 - 300 - 500, inst.cell.name
    assert ringed["info"]["rows"]["rppd"] == ["R1", "R2"]


def test_clean_ring_passes_every_item(ringed):
    rep = guardring.judge(ringed["gds"], TOP, "vss")
    assert rep["pass"] is True, rep["items"]
    assert all(rep["items"][k]["ok"] is True for k in ITEMS)
    assert rep["top"] == TOP and rep["gds"] == str(ringed["gds"])
    assert len(rep["gds_sha256"]) == 64
    assert rep["ring_shape"]["holes"] == 1


def test_full_drc_deck_is_clean_with_rppd_and_ring(ringed):
    res = drc.run(ringed["gds"], TOP, ringed["dir"] / "drc")
    assert res["passed"] is True, (res["reason"], res["by_rule"])
    assert res["errors_total"] == 0


def test_lvs_matches_with_rppd_and_ring(ringed):
    res = lvs.run(ringed["gds"], ringed["cdl"], TOP, ringed["dir"] / "lvs", res_ring.PINS)
    assert res["passed"] is True, res["details"]
    assert res["details"]["devices"] == {"layout": 5, "reference": 5}


@pytest.mark.parametrize("name,edit,param", [
    ("R1", lambda ln: ln.replace("l=10u", "l=10.005u"), "L"),       # one 5 nm step
    ("R2", lambda ln: ln.replace("b=1", "b=0"), "B"),
])
def test_lvs_rppd_size_one_step_off_is_a_property_error(ringed, tmp_path, name, edit, param):
    lines = ringed["cdl"].read_text().splitlines()
    lines = [edit(ln) if ln.startswith(f"R{name} ") else ln for ln in lines]
    net = tmp_path / f"{TOP}.cdl"
    net.write_text("\n".join(lines) + "\n")
    res = lvs.run(ringed["gds"], net, TOP, tmp_path / "lvs", res_ring.PINS)
    assert res["passed"] is False
    devs = res["details"]["property_error_devices"]
    assert len(devs) == 1 and devs[0]["reference"] == name
    assert devs[0]["layout_sizes"][param] != devs[0]["reference_sizes"][param]


# ---------------------------------------------------------------- variants that must fail alone

def test_gap_in_the_ring_fails_closed_only(ringed, tmp_path):
    (x1, _y1, x2, _y2), (ya, yb) = _ring_boxes(ringed["info"])
    xm = layout.snap((x1 + x2) / 2)
    w = layout.RING_CONT_PITCH
    import klayout.db as kdb
    gds = _edit(ringed["gds"], tmp_path / "gap.gds",
                lambda ly, top: _cut(ly, top, kdb.Box(xm - w // 2, ya, xm + w // 2, yb), RING_LAYERS))
    rep = guardring.judge(gds, TOP, "vss")
    assert rep["pass"] is False
    assert _failing(rep) == ["closed"], rep["items"]


@pytest.mark.parametrize("left_share,ring_ok", [(0.51, True), (0.49, False)])
def test_ring_must_run_along_half_of_each_side(ringed, tmp_path, left_share, ring_ok):
    """A cut in the middle of the top side leaving just over / just under RING_SIDE_MIN of it."""
    import klayout.db as kdb
    assert guardring.RING_SIDE_MIN == 0.5
    (x1, _y1, x2, _y2), (ya, yb) = _ring_boxes(ringed["info"])
    cut = round((x2 - x1) * (1 - left_share))
    xa = (x1 + x2 - cut) // 2
    gds = _edit(ringed["gds"], tmp_path / "side.gds",
                lambda ly, top: _cut(ly, top, kdb.Box(xa, ya, xa + cut, yb), RING_LAYERS))
    rep = guardring.judge(gds, TOP, "vss")
    assert rep["pass"] is False
    if ring_ok:
        assert _failing(rep) == ["closed"], rep["items"]
    else:
        assert rep["items"]["ring"]["ok"] is False and "top" in rep["items"]["ring"]["note"]
        assert all(rep["items"][k]["ok"] is None for k in ITEMS[1:])


def test_device_outside_the_ring_fails_devices_inside_only(ringed, tmp_path):
    import klayout.db as kdb
    (_x1, y1, x2, _y2), _ = _ring_boxes(ringed["info"])

    def put_outside(ly, top):
        mos = ly.cell("dev_MN1")
        top.insert(kdb.CellInstArray(mos.cell_index(), kdb.Trans(x2 + 3000, y1 + 3000)))
    gds = _edit(ringed["gds"], tmp_path / "out.gds", put_outside)
    rep = guardring.judge(gds, TOP, "vss")
    assert _failing(rep) == ["devices_inside"], rep["items"]
    assert rep["pass"] is False


def test_device_box_outside_the_ring_fails_devices_inside_only(ringed, tmp_path):
    import klayout.db as kdb
    (x1, y1, _x2, _y2), _ = _ring_boxes(ringed["info"])

    def box_outside(ly, top):
        top.shapes(ly.layer(1, 0)).insert(kdb.Box(x1 - 3000, y1, x1 - 2000, y1 + 1000))
        top.shapes(ly.layer(5, 0)).insert(kdb.Box(x1 - 2600, y1 - 200, x1 - 2400, y1 + 1200))
    gds = _edit(ringed["gds"], tmp_path / "box.gds", box_outside)
    rep = guardring.judge(gds, TOP, "vss")
    assert _failing(rep) == ["devices_inside"], rep["items"]


# a device's Activ (MN1's, copied flat into the top cell alone, so that no GatPoly or other layer
# can fail the item in its place) beside the middle of the ring's right side: touching the ring's
# Activ or one grid step (5 nm) clear of it, from outside or from inside. The rule judges where a
# device shape lies, inside the ring's interior or outside it, never what it connects to: an
# Activ touching the ring joins the substrate tie, which LVS judges (an extra device or a short).
@pytest.mark.parametrize("side,gap_nm", [("outside", 0), ("outside", 5), ("inside", 0),
                                         ("inside", 5)])
def test_device_activ_beside_the_ring(ringed, tmp_path, side, gap_nm):
    import klayout.db as kdb
    (_x1, y1, x2, y2), _ = _ring_boxes(ringed["info"])
    width = round(ringed["info"]["guard_ring"]["width_um"] * 1000)
    ym = layout.snap((y1 + y2) / 2)
    for _jx1, jy1, _jx2, jy2 in ringed["info"]["guard_ring"]["joints_um"]:
        assert not (jy1 * 1000 - 3000 < ym < jy2 * 1000 + 3000)     # clear of the vss joints
    placed = {}

    def put(ly, top):
        mos = ly.cell("dev_MN1")
        act = kdb.Region(mos.begin_shapes_rec(ly.find_layer(*layout.L_ACTIV))).merged()
        b = act.bbox()
        dx = (x2 + gap_nm - b.left if side == "outside" else x2 - width - gap_nm - b.right)
        moved = act.moved(dx, ym - b.center().y)
        placed["box"] = moved.bbox()
        top.shapes(ly.layer(*layout.L_ACTIV)).insert(moved)
    gds = _edit(ringed["gds"], tmp_path / f"{side}{gap_nm}.gds", put)
    box = placed["box"]
    assert (box.left - x2 if side == "outside" else x2 - width - box.right) == gap_nm
    rep = guardring.judge(gds, TOP, "vss")
    if side == "inside":
        assert _failing(rep) == [], rep["items"]
        assert rep["pass"] is True
        return
    assert _failing(rep) == ["devices_inside"], rep["items"]
    assert rep["pass"] is False
    # the shape named is the planted Activ less the ring's own Activ (within RING_ACTIV_REACH_UM
    # of the ring's Metal1, which lies (width - metal1_width) / 2 inside its Activ's edge)
    g = ringed["info"]["guard_ring"]
    m1_edge = x2 - round((g["width_um"] - g["metal1_width_um"]) / 2 * 1000)
    reach = round(guardring.RING_ACTIV_REACH_UM * 1000)
    assert box.left < m1_edge + reach
    want = [(m1_edge + reach) / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]
    note = rep["items"]["devices_inside"]["note"]
    assert note.endswith(f"{[want]} um"), note


@pytest.mark.parametrize("extra_nm,ok", [(0, True), (5, False)])
def test_ring_activ_reaching_just_past_its_own_reach_fails_devices_inside(ringed, tmp_path,
                                                                        extra_nm, ok):
    """The ring's Activ widened outward along its whole right side to RING_ACTIV_REACH_UM past its
    Metal1 (still the ring's own) and one grid step further (that sliver is judged a device shape
    outside the interior)."""
    import klayout.db as kdb
    (_x1, y1, x2, y2), _ = _ring_boxes(ringed["info"])
    g = ringed["info"]["guard_ring"]
    m1_edge = x2 - round((g["width_um"] - g["metal1_width_um"]) / 2 * 1000)
    far = m1_edge + round(guardring.RING_ACTIV_REACH_UM * 1000) + extra_nm
    assert far > x2
    gds = _edit(ringed["gds"], tmp_path / "reach.gds", lambda ly, top: top.shapes(
        ly.layer(*layout.L_ACTIV)).insert(kdb.Box(x2 - 100, y1, far, y2)))
    rep = guardring.judge(gds, TOP, "vss")
    assert _failing(rep) == ([] if ok else ["devices_inside"]), rep["items"]


def test_ring_removed_fails_ring_and_judges_nothing_else(ringed, tmp_path):
    import klayout.db as kdb
    (x1, y1, x2, y2), _ = _ring_boxes(ringed["info"])

    def remove(ly, top):
        outer = kdb.Region(kdb.Box(x1 - 200, y1 - 200, x2 + 200, y2 + 200))
        inner = kdb.Region(kdb.Box(x1 + 300 + 110, y1 + 300 + 110, x2 - 300 - 110, y2 - 300 - 110))
        for ld in RING_LAYERS:
            li = ly.find_layer(*ld)
            r = kdb.Region(top.shapes(li)) - (outer - inner)
            top.shapes(li).clear()
            top.shapes(li).insert(r)
    gds = _edit(ringed["gds"], tmp_path / "noring.gds", remove)
    rep = guardring.judge(gds, TOP, "vss")
    assert rep["pass"] is False
    assert rep["items"]["ring"]["ok"] is False
    for k in ITEMS[1:]:
        assert rep["items"][k] == {"ok": None, "note": "not judged: no ring"}


def test_vss_joint_cut_fails_connected_only(ringed, tmp_path):
    import klayout.db as kdb
    joints = [[_nm(v) for v in j] for j in ringed["info"]["guard_ring"]["joints_um"]]
    assert len(joints) == 2

    def cut(ly, top):
        for jx1, jy1, jx2, jy2 in joints:
            xm = layout.snap((jx1 + jx2) / 2)
            _cut(ly, top, kdb.Box(xm - 150, jy1 - 10, xm + 150, jy2 + 10), [layout.L_M1])
    gds = _edit(ringed["gds"], tmp_path / "nojoint.gds", cut)
    rep = guardring.judge(gds, TOP, "vss")
    assert _failing(rep) == ["connected"], rep["items"]
    # one joint left is enough
    gds1 = _edit(ringed["gds"], tmp_path / "onejoint.gds", lambda ly, top: _cut(
        ly, top, kdb.Box(layout.snap((joints[0][0] + joints[0][2]) / 2) - 150, joints[0][1] - 10,
                         layout.snap((joints[0][0] + joints[0][2]) / 2) + 150, joints[0][3] + 10),
        [layout.L_M1]))
    assert guardring.judge(gds1, TOP, "vss")["pass"] is True


def test_connected_needs_the_named_net(ringed):
    rep = guardring.judge(ringed["gds"], TOP, "vdd")     # the ring is not on vdd
    assert _failing(rep) == ["connected"]
    rep = guardring.judge(ringed["gds"], TOP, "nokit_net")   # no such label at all
    assert _failing(rep) == ["connected"] and "no label" in rep["items"]["connected"]["note"]


@pytest.mark.parametrize("extra_nm,ok", [(10, False), (-10, True)])
def test_contact_free_stretch_just_past_and_just_inside_the_limit(ringed, tmp_path, extra_nm, ok):
    """On the ring's top side, the contacts near its middle replaced by two whose facing edges are
    MAX_CONT_GAP_UM + extra_nm apart."""
    import klayout.db as kdb
    (x1, _y1, x2, _y2), (ya, yb) = _ring_boxes(ringed["info"])
    xm = layout.snap((x1 + x2) / 2)
    gap = round(guardring.MAX_CONT_GAP_UM * 1000) + extra_nm
    half = layout.CONT // 2

    def regap(ly, top):
        li = ly.find_layer(*layout.L_CONT)
        boxes = [s.bbox() for s in top.shapes(li).each()]
        gone = [b for b in boxes if ya <= b.bottom and b.top <= yb and abs(b.center().x - xm) < 1500]
        assert gone
        yc = gone[0].center().y
        top.shapes(li).clear()
        for b in boxes:
            if b not in gone:
                top.shapes(li).insert(b)
        for xc in (xm - gap // 2 - half, xm + (gap - gap // 2) + half):
            top.shapes(li).insert(kdb.Box(xc - half, yc - half, xc + half, yc + half))
    gds = _edit(ringed["gds"], tmp_path / "cont.gds", regap)
    rep = guardring.judge(gds, TOP, "vss")
    assert _failing(rep) == ([] if ok else ["contacts"]), rep["items"]


def test_missing_and_garbled_gds_never_pass(tmp_path, ringed):
    rep = guardring.judge(tmp_path / "none.gds", TOP)
    assert rep["pass"] is False and "error" in rep and rep["gds_sha256"] is None
    assert all(rep["items"][k]["ok"] is None for k in ITEMS)
    bad = tmp_path / "bad.gds"
    bad.write_bytes(ringed["gds"].read_bytes()[:300] + b"\x00garbled" * 20)
    rep = guardring.judge(bad, TOP)
    assert rep["pass"] is False and "error" in rep
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds at all" * 10)
    assert guardring.judge(junk, TOP)["pass"] is False
    rep = guardring.judge(ringed["gds"], "nokit_top")
    assert rep["pass"] is False and "no cell" in rep["error"]


def test_a_layout_without_ring_fails_ring(tmp_path):
    ly, top, _ = layout.build(res_ring.devices(), res_ring.PINS, TOP)
    gds = tmp_path / "plain.gds"
    layout.write(ly, top, gds)
    rep = guardring.judge(gds, TOP)
    assert rep["items"]["ring"]["ok"] is False and rep["pass"] is False


# ---------------------------------------------------------------- the step

def _block(tmp_path, monkeypatch, guard_ring=True, gds_from=None):
    name = "ringblock"
    bdir = tmp_path / "blocks" / name
    bdir.mkdir(parents=True)
    text = f"block: {name}\nsubckt: {name}\npins: [{', '.join(res_ring.PINS)}]\n"
    if guard_ring:
        text += f"guard_ring: {guard_ring if isinstance(guard_ring, str) else 'vss'}\n"
    (bdir / "block.yaml").write_text(text)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path / "blocks"))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    if gds_from:
        ly, top, _ = layout.build(res_ring.devices(), res_ring.PINS, name, guard_ring=gds_from == "ring")
        layout.write(ly, top, tmp_path / "build" / name / f"{name}.gds")
    return name, tmp_path / "build" / name / "guardring" / "guardring.json"


def test_step_passes_and_writes_its_report(tmp_path, monkeypatch):
    name, rep_path = _block(tmp_path, monkeypatch, gds_from="ring")
    assert guardring.step(name) == 0
    rep = json.loads(rep_path.read_text())
    assert rep["block"] == name and rep["top"] == name and rep["pass"] is True
    assert set(rep["items"]) == set(ITEMS) and len(rep["gds_sha256"]) == 64


def test_step_fails_without_a_ring(tmp_path, monkeypatch):
    name, rep_path = _block(tmp_path, monkeypatch, gds_from="plain")
    assert guardring.step(name) == 1
    assert json.loads(rep_path.read_text())["pass"] is False


def test_step_fails_on_a_missing_gds(tmp_path, monkeypatch):
    name, rep_path = _block(tmp_path, monkeypatch)
    assert guardring.step(name) == 1
    rep = json.loads(rep_path.read_text())
    assert rep["pass"] is False and "error" in rep


def test_step_fails_on_a_ring_net_that_is_no_pin(tmp_path, monkeypatch):
    name, _ = _block(tmp_path, monkeypatch, guard_ring="nokit_net", gds_from="ring")
    assert guardring.step(name) == 1


def test_step_without_guard_ring_judges_nothing(tmp_path, monkeypatch):
    name, rep_path = _block(tmp_path, monkeypatch, guard_ring=False, gds_from="plain")
    rep_path.parent.mkdir(parents=True)
    rep_path.write_text("{}")                      # a report left from an earlier run
    assert guardring.step(name) == 0
    assert not rep_path.exists()


def test_step_fails_without_block_yaml(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path / "blocks"))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    assert guardring.step("nokit_block") == 1


# ---------------------------------------------------------------- the check's gate

def _iref_tree(tmp_path, monkeypatch):
    """B1's made-up build (tests/cases/iref/synth.py) read by the check; blocks/iref/block.yaml
    names guard_ring: vss."""
    from cases.iref import synth
    monkeypatch.delenv("OXSTEP_BLOCKS", raising=False)
    assert kit.block_yaml("iref")["guard_ring"] == "vss"
    return synth.Tree(tmp_path, synth.baseline(synth.datasheet(), synth.sizing()))


def _set_ring_net(tree, fn):
    p = tree.bdir / check.GATE_FILES["guardring"]
    d = json.loads(p.read_text())
    fn(d)
    p.write_text(json.dumps(d))


def test_check_passes_a_ring_report_of_block_yamls_net(tmp_path, monkeypatch):
    tree = _iref_tree(tmp_path, monkeypatch)
    _set_ring_net(tree, lambda d: d.__setitem__("vss_net", "vss"))
    rep = tree.run()
    assert rep["gates"]["guardring"]["ok"] is True, rep["gates"]["guardring"]
    assert rep["pass"] is True, rep["problems"]


@pytest.mark.parametrize("net", ["vdd", "VSS", "", None, "drop"])
def test_check_refuses_a_ring_report_of_another_net(tmp_path, monkeypatch, net):
    tree = _iref_tree(tmp_path, monkeypatch)
    _set_ring_net(tree, lambda d: d.pop("vss_net") if net == "drop" else
                  d.__setitem__("vss_net", net))
    rep = tree.run()
    g = rep["gates"]["guardring"]
    assert rep["pass"] is False and g["ok"] is False
    assert "refused" in g["note"] and "guard_ring is 'vss'" in g["note"], g["note"]
    assert tree.step() != 0


def test_check_refuses_a_ring_report_when_block_yaml_names_no_ring_net(tmp_path, monkeypatch):
    tree = _iref_tree(tmp_path, monkeypatch)
    blocks = tmp_path / "blocks"
    (blocks / "iref").mkdir(parents=True)
    text = (kit.REPO / "blocks" / "iref" / "block.yaml").read_text()
    (blocks / "iref" / "block.yaml").write_text(
        "".join(ln for ln in text.splitlines(True) if not ln.startswith("guard_ring:")))
    monkeypatch.setenv("OXSTEP_BLOCKS", str(blocks))
    with pytest.raises(check.CheckError, match="guard_ring is None"):
        check.read_gate("guardring", "iref", tree.build)
