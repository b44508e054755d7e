"""Layout engine macros (oxstep.layout build(macros=...), block_macro, drawing into a given Layout
under a cell-name prefix), the Ant.b bridge of a pin's track, and LVS of a layout that places
another laid-out block (oxstep.lvs: the used block's subcircuit in the reference, a used block's
pin left open). The small list of tests/cases/layout/macros.py is drawn and judged by the kit's
full DRC deck and its LVS deck; every macro term is followed down to its net's track on the
drawn database."""
import json
import shutil
import sys
from pathlib import Path

import pytest

from oxstep import drc, kit, layout, lvs

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "layout"))
import macros  # noqa: E402
import tiny  # noqa: E402


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    d = tmp_path_factory.mktemp("macros")
    ly, top, info = macros.draw()
    gds = d / "mtop.gds"
    layout.write(ly, top, gds)
    net = d / "mtop.cdl"
    net.write_text(macros.cdl())
    return {"ly": ly, "top": top, "info": info, "gds": gds, "cdl": net, "dir": d}


def test_macro_list_full_drc_deck_is_clean(drawn):
    res = drc.run(drawn["gds"], macros.TOP, drawn["dir"] / "drc")
    assert res["passed"] is True, (res["reason"], res["by_rule"])
    assert res["errors_total"] == 0


def test_macro_list_lvs_matches_with_the_inverter_cell_as_its_subcircuit(drawn):
    res = lvs.run(drawn["gds"], drawn["cdl"], macros.TOP, drawn["dir"] / "lvs", macros.PINS)
    assert res["passed"] is True, res["details"]
    det = res["details"]
    assert det["devices"] == {"layout": 5, "reference": 5}
    assert det["open_subcircuit_pins"] == [] and "black_box" not in det


def test_inverter_cell_black_boxed_fails(drawn, tmp_path):
    """The layout's inv cell emptied (a black box): the deck cannot match it."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(drawn["gds"]))
    inv = ly.cell(tiny.INV_TOP)
    inv.clear_insts()
    inv.clear_shapes()
    gds = tmp_path / "mtop.gds"
    ly.write(str(gds))
    res = lvs.run(gds, drawn["cdl"], macros.TOP, tmp_path / "lvs", macros.PINS)
    assert res["passed"] is False and res["match"] is False


def _region(ly, top, ld):
    import pya
    li = ly.find_layer(*ld)
    return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()


def _track_y(info, net):
    """y (nm) of the net's track that the engine took the macro terms to (upper if it has one)."""
    segs = {t["channel"]: t for t in info["net_tracks"][net]}
    return round((segs.get("upper") or segs["lower"])["y_um"] * 1000)


def test_every_macro_term_reaches_its_nets_track(drawn):
    """Each term: Metal4 unbroken from the macro's bottom edge down to its net's track, a Via3
    there on the track's Metal3, and no other net's track has a Via3 under that wire."""
    import pya
    ly, top, info = drawn["ly"], drawn["top"], drawn["info"]
    m4, v3, m3 = (_region(ly, top, ld) for ld in (layout.L_M4, layout.L_V3, layout.L_M3))
    assert [m["name"] for m in info["macros"]] == ["X1", "mim"]
    tracks = {round(t["y_um"] * 1000): n for n, segs in info["net_tracks"].items() for t in segs}
    seen = 0
    for m in info["macros"]:
        for net, x_um, y_um in m["terms"]:
            x, y = round(x_um * 1000), round(y_um * 1000)
            yt = _track_y(info, net)
            wire = pya.Region(pya.Box(x - 100, yt, x + 100, y))
            assert (wire - m4).is_empty(), (m["name"], net)
            via = pya.Region(pya.Box(x - 50, yt - 50, x + 50, yt + 50))
            assert (via - v3).is_empty() and (via - m3).is_empty(), (m["name"], net)
            for yo, other in tracks.items():   # no via onto another track under this wire
                if other != net and yt < yo < y:
                    probe = pya.Region(pya.Box(x - 50, yo - 50, x + 50, yo + 50))
                    assert (probe & v3).is_empty(), (net, other)
            seen += 1
    assert seen == 4 + 2
    # z is met on the macros only: it has a track of its own (upper channel)
    assert [t["channel"] for t in info["net_tracks"]["z"]] == ["upper"]


def test_macro_row_lies_above_the_nwell(drawn):
    ly, top, info = drawn["ly"], drawn["top"], drawn["info"]
    import pya
    nw = pya.Region(top.shapes(ly.find_layer(*layout.L_NWELL)))    # the PMOS row's own NWell
    assert not nw.is_empty()
    for m in info["macros"]:
        assert m["bbox_um"][1] * 1000 >= nw.bbox().top + layout.MACRO_GAP - 1e-6
    xs = [m["bbox_um"] for m in info["macros"]]
    assert xs[1][0] - xs[0][2] == pytest.approx(layout.MACRO_GAP / 1000)


# ---------------------------------------------------------------- drawing under a prefix

def _flat(ly, cell):
    """{(layer, datatype): merged Region} of a cell, flattened."""
    import pya
    out = {}
    for li in ly.layer_indexes():
        r = pya.Region(cell.begin_shapes_rec(li)).merged()
        if not r.is_empty():
            info = ly.get_info(li)
            out[(info.layer, info.datatype)] = r
    return out


@pytest.mark.parametrize("block", ["inv", "ota"])
def test_a_block_drawn_into_another_layout_is_the_same_drawing(block):
    """The block drawn on its own and drawn under a prefix into a Layout that holds other cells
    first (the macro list's strip, so some PCell variants exist): equal on every layer."""
    if block == "inv":
        devs, pins, name, ring = tiny.inv_devices(), tiny.INV_PINS, tiny.INV_TOP, False
    else:
        name, pins, devs, ring = layout.block_inputs(kit.REPO / "blocks" / "ota")
    a_ly, a_top, _ = layout.build(devs, pins, name, guard_ring=ring)
    ly = layout.new_layout()
    _, o_top, _ = layout.build(macros.strip_devices(), ["a", "y", "vdd", "vss"], "other", layout=ly)
    _, b_top, _ = layout.build(devs, pins, name, guard_ring=ring, layout=ly, prefix="p_")
    fa, fb = _flat(a_ly, a_top), _flat(ly, b_top)
    assert sorted(fa) == sorted(fb)
    for ld in fa:
        assert (fa[ld] ^ fb[ld]).is_empty(), ld
    # every cell it made carries the prefix (a PCell variant the other drawing made is shared);
    # the names stay unique
    mine = {ly.cell(i).name for i in b_top.called_cells()}
    theirs = {ly.cell(i).name for i in o_top.called_cells()}
    assert mine - theirs and all(n.startswith("p_") for n in mine - theirs)
    assert any(n.startswith("p_dev_") for n in mine)
    names = [c.name for c in ly.each_cell()]
    assert len(names) == len(set(names))


def test_prefixed_pcell_variants_get_unique_names(tmp_path):
    """Two drawings under one prefix in one Layout (the second under another top name): KLayout
    names a new variant after the names present, so a renamed variant's old name is free again;
    the written GDS must still hold each name once."""
    ly = layout.new_layout()
    devs = macros.strip_devices()
    layout.build(devs, ["a", "y", "vdd", "vss"], "t1", layout=ly, prefix="q_")
    devs2 = [dict(d, name=d["name"] + "2", w_um=d["w_um"] * 2) for d in devs]
    layout.build(devs2, ["a", "y", "vdd", "vss"], "t2", layout=ly, prefix="q_")
    names = [c.name for c in ly.each_cell()]
    assert len(names) == len(set(names))
    ly.write(str(tmp_path / "two.gds"))


def test_a_top_cell_already_in_the_layout_is_refused():
    ly = layout.new_layout()
    layout.build(macros.strip_devices(), ["a", "y", "vdd", "vss"], "t", layout=ly)
    with pytest.raises(layout.LayoutError, match="already"):
        layout.build(macros.strip_devices(), ["a", "y", "vdd", "vss"], "t", layout=ly)
    with pytest.raises(layout.LayoutError, match="already"):   # dev_* cells without a prefix
        layout.build(macros.strip_devices(), ["a", "y", "vdd", "vss"], "t2", layout=ly)


# ---------------------------------------------------------------- macro refusals

def _mim(ly):
    return macros.mim_macro(ly)


@pytest.mark.parametrize("edit,msg", [
    (lambda m: m.update(terms=[(m["terms"][0][0], m["terms"][0][1], m["terms"][0][2] + 5)]),
     "bottom edge"),
    (lambda m: m.update(terms=[(m["terms"][0][0], m["terms"][0][1] + 300, m["terms"][0][2])]),
     "no Metal4"),
    (lambda m: m.update(terms=[(m["terms"][0][0], m["bbox"][0] + 95, m["terms"][0][2])]),
     "not inside"),
    (lambda m: m.update(terms=[(m["terms"][0][0], m["terms"][0][1] + 3, m["terms"][0][2])]),
     "grid"),
    (lambda m: m.update(bbox=(m["bbox"][0] + 5,) + tuple(m["bbox"][1:])), "not inside its bbox"),
    (lambda m: m.update(terms=[]), "no terms"),
    (lambda m: m.pop("cell"), "has no cell"),
    (lambda m: m.update(terms=[("z", 0)]), "not \\(net, x, y\\)"),
])
def test_check_macros_refuses(edit, msg):
    ly = layout.new_layout()
    m = _mim(ly)
    edit(m)
    with pytest.raises(layout.LayoutError, match=msg):
        layout.check_macros([m], ly)


def test_check_macros_term_pitch_at_and_just_past_the_limit():
    """Two terms MIN_TERM_PITCH apart pass; one grid step closer fails."""
    import pya
    ly = layout.new_layout()
    cell = ly.create_cell("two")
    li = ly.layer(*layout.L_M4)
    p = layout.MIN_TERM_PITCH
    for x in (0, p):
        cell.shapes(li).insert(pya.Box(x - 100, 0, x + 100, 1000))
    m = {"name": "two", "cell": cell, "bbox": (-100, 0, p + 100, 1000),
         "terms": [("a", 0, 0), ("b", p, 0)]}
    layout.check_macros([m], ly)
    cell2 = ly.create_cell("two2")
    for x in (0, p - layout.GRID):
        cell2.shapes(li).insert(pya.Box(x - 100, 0, x + 100, 1000))
    m2 = {"name": "two2", "cell": cell2, "bbox": (-100, 0, p - layout.GRID + 100, 1000),
          "terms": [("a", 0, 0), ("b", p - layout.GRID, 0)]}
    with pytest.raises(layout.LayoutError, match="closer than"):
        layout.check_macros([m2], ly)


def test_macros_without_their_layout_or_twice_are_refused():
    ly = layout.new_layout()
    m = _mim(ly)
    with pytest.raises(layout.LayoutError, match="pass that Layout"):
        layout.build(macros.strip_devices(), ["a", "y", "vdd", "vss"], "t", macros=[m])
    other = layout.new_layout()
    with pytest.raises(layout.LayoutError, match="not in the layout"):
        layout.build(macros.strip_devices(), ["a", "y", "vdd", "vss"], "t", layout=other,
                     macros=[m])
    with pytest.raises(layout.LayoutError, match="twice"):
        layout.check_macros([m, dict(m)], ly)


def test_a_pin_on_no_device_or_macro_is_refused():
    ly = layout.new_layout()
    with pytest.raises(layout.LayoutError, match="pin q is on no device or macro"):
        layout.build(macros.strip_devices(), ["a", "q", "vdd", "vss"], "t", layout=ly,
                     macros=[_mim(ly)])


def test_block_macro_refuses_a_pin_the_block_has_not():
    ly = layout.new_layout()
    _, cell, info = layout.build(tiny.inv_devices(), tiny.INV_PINS, "inv", layout=ly,
                                 prefix="i_")
    with pytest.raises(layout.LayoutError, match="no pins"):
        layout.block_macro(ly, cell, info, ["a", "nope"], "w")


def test_block_macro_brings_each_pin_out_on_its_side():
    """Left pins to columns left of the block, a clock pin (right end of its track) to the right;
    the column nearest the block for the pin nearest the bottom."""
    ly = layout.new_layout()
    devs = tiny.inv_devices()
    devs[0]["net_class"] = {"g": "clock"}
    _, cell, info = layout.build(devs, tiny.INV_PINS, "inv", layout=ly, prefix="i_")
    w, bbox, pos = layout.block_macro(ly, cell, info, tiny.INV_PINS, "w")
    x1, y1, x2, y2 = (round(v * 1000) for v in info["bbox_um"])
    assert pos["a"][0] > x2                          # the clock-class pin a: right
    for p in ("y", "vdd", "vss"):
        assert pos[p][0] < x1
    assert all(v[1] == bbox[1] for v in pos.values())
    left = sorted(("y", "vdd", "vss"), key=lambda p: info["pins"][p][1])
    assert [pos[p][0] for p in left] == sorted((pos[p][0] for p in left), reverse=True)
    layout.check_macros([{"name": "w", "cell": w, "bbox": bbox,
                          "terms": [(p, x, y) for p, (x, y) in pos.items()]}], ly)


# ---------------------------------------------------------------- Ant.b bridge

def _bridge_case(gate_um2, length_nm):
    """One pin p at the left end of a lower-channel track of length_nm, one NMOS gate on it of
    gate_um2 (W 1 um, L = gate_um2) at the track's right end; nothing else near."""
    a = -1500
    b = a + length_nm
    x_gate = b - 300
    dev = {"name": "M", "kind": "nmos", "w_um": 1.0, "l_um": gate_um2, "ng": 1,
           "nets": {"d": "y", "g": "p", "s": "vss", "b": "vss"}}
    return layout._antenna_bridges([dev], [], ["p"], {"p": a + 300}, {"p": "L"},
                                   {"p": [x_gate, a + 300]}, {}, {"p": (a, b)}, {}, [], "vdd",
                                   "vss")


def test_antenna_bridge_just_past_and_at_the_ratio():
    """Track area over gate area just above ANT_BRIDGE_RATIO: a bridge, left of the gate's via;
    at the ratio: none."""
    g = 0.13
    at = round(layout.ANT_BRIDGE_RATIO * g / (layout.TRACK / 1000) * 1000)   # nm of track
    assert _bridge_case(g, at) == {}
    out = _bridge_case(g, at + layout.GRID)
    assert list(out) == ["p"] and out["p"][0] == "L"
    assert out["p"][1] + layout.BRIDGE_HALF + 145 < -1500 + at + layout.GRID - 300


def test_antenna_bridge_keeps_clear_of_vertical_metal4():
    base = _bridge_case(0.13, 60000)["p"][1]
    dev = {"name": "M", "kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
           "nets": {"d": "y", "g": "p", "s": "vss", "b": "vss"}}
    out = layout._antenna_bridges([dev], [], ["p"], {"p": -1200}, {"p": "L"},
                                  {"p": [58200, -1200]}, {}, {"p": (-1500, 58500)}, {}, [base],
                                  "vdd", "vss")
    assert abs(out["p"][1] - base) >= layout.BRIDGE_HALF + layout.BRIDGE_CLEAR


def test_no_bridge_on_a_net_with_diffusion_or_a_macro_term():
    dev = {"name": "M", "kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
           "nets": {"d": "p", "g": "p", "s": "vss", "b": "vss"}}
    args = (["p"], {"p": -1200}, {"p": "L"}, {"p": [58200, -1200]}, {}, {"p": (-1500, 58500)},
            {}, [], "vdd", "vss")
    assert layout._antenna_bridges([dev], [], *args) == {}
    dev["nets"]["d"] = "y"
    assert list(layout._antenna_bridges([dev], [], *args)) == ["p"]
    mac = [{"terms": [("p", 0, 0)]}]
    assert layout._antenna_bridges([dev], mac, *args) == {}


def test_bridged_track_is_drc_clean_and_matches(tmp_path):
    """A gate-only pin a whose track runs past 25 inverters to its one gate at the right: the
    engine bridges it; the full deck (Ant.b included) is clean and LVS matches."""
    devs = []
    for i in range(25):                 # a chain of inverters from y
        g = f"o{i - 1}" if i else "y"
        devs += [{"name": f"N{i}", "kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
                  "nets": {"d": f"o{i}", "g": g, "s": "vss", "b": "vss"}, "group": f"g{i}"},
                 {"name": f"P{i}", "kind": "pmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
                  "nets": {"d": f"o{i}", "g": g, "s": "vdd", "b": "vdd"}, "group": f"g{i}"}]
    devs += [{"name": "NA", "kind": "nmos", "w_um": 0.5, "l_um": 0.13, "ng": 1,
              "nets": {"d": "y", "g": "a", "s": "vss", "b": "vss"}, "group": "zz"}]
    pins = ["a", "y", "vdd", "vss"]
    ly, top, info = layout.build(devs, pins, "br")
    assert list(info["antenna_bridges"]) == ["a"]
    gds = tmp_path / "br.gds"
    layout.write(ly, top, gds)
    import cdl
    (tmp_path / "br.cdl").write_text(cdl.cdl(devs, "br", pins))
    res = drc.run(gds, "br", tmp_path / "drc")
    assert res["passed"] is True, (res["reason"], res["by_rule"])
    res = lvs.run(gds, tmp_path / "br.cdl", "br", tmp_path / "lvs", pins)
    assert res["passed"] is True, res["details"]


# ---------------------------------------------------------------- a used block's pin left open

@pytest.fixture(scope="module")
def open_y(tmp_path_factory):
    """The macro list with the inverter's y not brought out (left open in the layout)."""
    d = tmp_path_factory.mktemp("open_y")
    ly, top, info = macros.draw(take=("a", "vdd", "vss"))
    gds = d / "mtop.gds"
    layout.write(ly, top, gds)
    return gds


def test_a_used_blocks_pin_open_in_layout_and_reference_passes(open_y, tmp_path):
    net = tmp_path / "r.cdl"
    net.write_text(macros.cdl(inv_nets="y yopen vdd vss"))
    res = lvs.run(open_y, net, macros.TOP, tmp_path / "lvs", macros.PINS)
    assert res["passed"] is True, res["details"]
    assert res["details"]["open_subcircuit_pins"] == ["INV:Y"]


@pytest.mark.parametrize("inv_nets,extra", [
    ("y z vdd vss", ""),                                             # y on the capacitor, a pin
    ("y a vdd vss", ""),                                             # y on the strip's gates
])
def test_a_used_blocks_pin_open_in_layout_but_used_in_reference_fails(open_y, tmp_path,
                                                                       inv_nets, extra):
    net = tmp_path / "r.cdl"
    net.write_text(macros.cdl(inv_nets=inv_nets, extra=extra))
    res = lvs.run(open_y, net, macros.TOP, tmp_path / "lvs", macros.PINS)
    assert res["passed"] is False and res["match"] is False
    assert res["details"]["open_subcircuit_pins"] == []


def _ref(text):
    import klayout.db as kdb
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".cir", delete=False) as f:
        f.write(text)
    nl = kdb.Netlist()
    nl.read(f.name, kdb.NetlistSpiceReader())
    Path(f.name).unlink()
    return nl


SUB = ".subckt sub a b\nM1 a b a 0 nmos w=1u l=1u\n.ends\n"


@pytest.mark.parametrize("body,want", [
    ("X1 n1 f sub\nM2 n1 n1 0 0 nmos w=1u l=1u\n", True),            # f on this pin alone
    ("X1 n1 f sub\nX2 n1 g sub\nM2 n1 n1 0 0 nmos w=1u l=1u\n", True),  # both calls open
    ("X1 n1 f sub\nX2 n1 f sub\n", False),                           # f on another call's pin
    ("X1 n1 f sub\nM2 f n1 0 0 nmos w=1u l=1u\n", False),             # f on a device
    ("X1 n1 p sub\n", False),                                        # f is the caller's pin p
    ("X1 n1 f sub\nX2 n1 n1 sub\n", False),                          # second call: not open
    ("M2 n1 n1 0 0 nmos w=1u l=1u\n", False),                        # never called
])
def test_open_in_every_call(body, want):
    nl = _ref(SUB + f".subckt top p\n{body}.ends\n")
    sub = nl.circuit_by_name("SUB")
    pin = [p for p in sub.each_pin() if p.name() == "B"][0]
    assert lvs.open_in_every_call(nl, sub, pin) is want


# ---------------------------------------------------------------- the composed reference

def _blocks(tmp_path, monkeypatch, ota_ports="a y vdd vss"):
    """Blocks top (uses inv) and inv in a copied blocks folder, with their CDL in build/."""
    blocks = tmp_path / "blocks"
    for b, text in (("mtop", f"block: mtop\nsubckt: mtop\npins: [{', '.join(macros.PINS)}]\n"
                             "uses: [inv, seq]\n"),
                    ("inv", "block: inv\nsubckt: inv\npins: [a, y, vdd, vss]\n"),
                    ("seq", "block: seq\nkind: rtl\ntop: seq\npins: [clk]\n")):
        (blocks / b).mkdir(parents=True)
        (blocks / b / "block.yaml").write_text(text)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    full = macros.cdl()
    top, inv = full.split(".ends\n", 1)
    (kit.block_build("mtop") / "mtop.cdl").write_text(top + ".ends\n")
    (kit.block_build("inv") / "inv.cdl").write_text(inv.replace("a y vdd vss", ota_ports, 1))
    return top + ".ends\n", inv


def test_compose_appends_the_called_blocks_subcircuit(tmp_path, monkeypatch):
    top, inv = _blocks(tmp_path, monkeypatch)
    dest = tmp_path / "out.cdl"
    used = lvs.compose_netlist("mtop", kit.block_build("mtop") / "mtop.cdl", dest)
    assert dest.read_text() == top + inv
    assert [u["block"] for u in used] == ["inv"] and used[0]["port_order_ok"] is True


def test_compose_without_the_used_cdl_fails(tmp_path, monkeypatch):
    _blocks(tmp_path, monkeypatch)
    (kit.block_build("inv") / "inv.cdl").unlink()
    with pytest.raises(lvs.LvsError, match="no .*inv.cdl"):
        lvs.compose_netlist("mtop", kit.block_build("mtop") / "mtop.cdl", tmp_path / "o.cdl")


def test_step_of_a_block_with_a_used_block(drawn, tmp_path, monkeypatch):
    """The step composes the reference and matches; with the used CDL removed, or its ports out
    of its declared order, it fails and says why."""
    _blocks(tmp_path, monkeypatch)
    shutil.copy(drawn["gds"], kit.block_build("mtop") / "mtop.gds")
    assert lvs.step("mtop") == 0
    res = json.loads((kit.block_build("mtop") / "lvs" / "lvs.json").read_text())
    assert res["passed"] is True and res["used_netlists"][0]["block"] == "inv"
    assert res["used_netlists"][0]["netlist_sha256"] == kit.sha256(kit.block_build("inv") /
                                                                   "inv.cdl")
    (kit.block_build("inv") / "inv.cdl").unlink()
    assert lvs.step("mtop") == 1
    res = json.loads((kit.block_build("mtop") / "lvs" / "lvs.json").read_text())
    assert res["passed"] is False and "inv.cdl" in res["details"]["error"]


def test_step_with_the_used_blocks_ports_out_of_order_fails(drawn, tmp_path, monkeypatch):
    _blocks(tmp_path, monkeypatch, ota_ports="y a vdd vss")
    shutil.copy(drawn["gds"], kit.block_build("mtop") / "mtop.gds")
    assert lvs.step("mtop") == 1
    res = json.loads((kit.block_build("mtop") / "lvs" / "lvs.json").read_text())
    assert res["passed"] is False
    assert "inv: ports out of declared order" in res["details"]["used_port_order"][0]


# ---------------------------------------------------------------- B3 as its layout script draws it

@pytest.fixture(scope="module")
def biquad():
    mod = kit.load_block_module("biquad", "layout")
    block, pins, devs, _ = layout.block_inputs(kit.REPO / "blocks" / "biquad")
    ly, top, info = mod.build(devs, pins, block)
    return {"ly": ly, "top": top, "info": info, "pins": pins, "devs": devs}


def test_biquad_places_block_otas_own_cell_twice(biquad):
    """The B3 layout holds one cell `ota`, placed twice (in one wrapper cell), equal on every
    layer to the OTA drawn as blocks/ota/layout.py draws it."""
    ly, info = biquad["ly"], biquad["info"]
    assert [m["name"] for m in info["macros"]] == ["OTA1", "caparray", "OTA2"]
    ota = ly.cell("ota")
    assert ota is not None and ota.parent_cells() == 1
    wrapper = ly.cell(ly.cell(list(ota.each_parent_cell())[0]).name)
    assert sum(1 for i in biquad["top"].each_inst() if i.cell_index == wrapper.cell_index()) == 2
    name, pins, devs, ring = layout.block_inputs(kit.REPO / "blocks" / "ota")
    a_ly, a_top, _ = layout.build(devs, pins, name, guard_ring=ring)
    fa, fb = _flat(a_ly, a_top), _flat(ly, ota)
    assert sorted(fa) == sorted(fb)
    for ld in fa:
        assert (fa[ld] ^ fb[ld]).is_empty(), ld
    assert info["ota"]["ota_pins_open"] == ["cmfb"]


def test_biquad_has_no_metal_that_joins_nothing(biquad):
    """No floating metal and no Metal3 track joined at one place, but the supply shield tracks of
    B3 and of the two OTAs (joined at their tie drops alone, by design)."""
    import test_layout
    ly, top, info = biquad["ly"], biquad["top"], biquad["info"]
    shields = {round(t["y_um"] * 1000) for t in info["shield_tracks"]}
    name, pins, devs, ring = layout.block_inputs(kit.REPO / "blocks" / "ota")
    _l, _t, oinfo = layout.build(devs, pins, name, guard_ring=ring)
    for m in info["macros"]:
        if m["name"].startswith("OTA"):
            dy = round(m["origin_um"][1] * 1000)
            shields |= {round(t["y_um"] * 1000) + dy for t in oinfo["shield_tracks"]}
    # the capacitor array's own channel shields (vss tracks between pairs, joined at the array's
    # foot alone, by design) are left out: this test does not judge metal inside the array macro
    arr = next(m for m in info["macros"] if m["cell"] == "caparray")
    ax1, ay1, ax2, ay2 = arr["bbox_um"]
    dead = [d for d in test_layout.dead_metal(ly, top, shields)
            if not (d[0] == layout.L_M3 and d[2] == "joined at one place only"
                    and ax1 <= d[1][0] and d[1][2] <= ax2 and ay1 <= d[1][1] and d[1][3] <= ay2)]
    assert dead == []


def test_biquad_cmim_devices_are_in_the_array_macro_only(biquad):
    info, devs = biquad["info"], biquad["devs"]
    n_cmim = sum(1 for d in devs if d["kind"] == "cmim")
    assert info["rows"]["cmim"] == [] and info["array"]["n_cells"] == n_cmim
    pya = layout._kit_db()
    ly = biquad["ly"]
    arr = ly.cell("caparray")
    mim = pya.Region(arr.begin_shapes_rec(ly.find_layer(36, 0))).merged()
    assert mim.count() == n_cmim
    mos = sum(1 for d in devs if d["kind"] in ("nmos", "pmos"))
    assert len(info["rows"]["nmos"]) + len(info["rows"]["pmos"]) == mos


@pytest.mark.parametrize("edit,msg", [
    (lambda devs: devs.remove(next(d for d in devs if d["name"] == "CAP_0")), "differ"),
    (lambda devs: next(d for d in devs if d["name"] == "CDUM_0")["nets"].update(top="vdd"),
     "differ"),
    (lambda devs: next(d for d in devs if d["name"] == "CBN_3").update(l_um=3.045), "sizes"),
])
def test_biquad_array_refuses_cells_other_than_the_lists(edit, msg):
    """One cell missing, a dummy on another net, one cell one grid step longer: refused before
    the array is drawn."""
    mod = kit.load_block_module("biquad", "layout")
    sizing = kit.load_block_module("biquad", "sizing")
    _b, _p, devs, _ = layout.block_inputs(kit.REPO / "blocks" / "biquad")
    edit(devs)
    with pytest.raises(layout.LayoutError, match=msg):
        mod.array_macro(layout.new_layout(), devs, sizing)
