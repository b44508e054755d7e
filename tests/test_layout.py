"""Layout engine (oxstep.layout): a stand-in device list of the OTA's shape and a copy with other
sizes are drawn, then checked with the kit's full DRC deck (zero errors) and its LVS deck against
a netlist written from the same list (match, sizes and pins); pins, device parameters, symmetric
placement of pairs and the engine's refusals are checked on the drawn database; B1 and the OTA,
drawn from their own folders, have no metal that joins nothing (floating, or a Metal3 track joined
at one via only)."""
import copy
import sys
from pathlib import Path

import pytest

from oxstep import drc, kit, layout, lvs

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "layout"))
import cdl  # noqa: E402
import standin_ota  # noqa: E402
import tiny  # noqa: E402


def _perturbed():
    """The stand-in with other sizes: W x1.37 (finger width kept on the 5 nm grid), L + 65 nm,
    ng of the pairs changed, capacitor sides + 2.35 um, one PMOS with a 25 um finger (which
    makes the engine add a second NWell tie strip)."""
    devs = copy.deepcopy(standin_ota.devices())
    for i, d in enumerate(devs):
        if d["kind"] == "cmim":
            d["w_um"] = round(d["w_um"] + 2.35, 3)
            d["l_um"] = round(d["l_um"] + 2.35, 3)
            continue
        ng = d["ng"] + (1 if d["group"] in ("inpair", "psrc") else 0)
        wf = max(0.3, round(d["w_um"] * 1.37 / ng / 0.005) * 0.005)
        d["ng"] = ng
        d["w_um"] = round(wf * ng, 3)
        d["l_um"] = round(d["l_um"] + 0.065, 3)
        if d["name"] == "MP6":       # one PMOS finger taller than one tie strip covers (LU.a)
            d["w_um"], d["ng"] = 25.0, 1
    return devs


def _clocked():
    """The stand-in with its switch gates in net class "clock" (shielded clock tracks)."""
    devs = copy.deepcopy(standin_ota.devices())
    for d in devs:
        if d["kind"] != "cmim" and d["nets"]["g"].startswith("phi"):
            d["net_class"] = {"g": "clock"}
    return devs


CASES = {"standin": standin_ota.devices, "perturbed": _perturbed, "clocked": _clocked}


@pytest.fixture(scope="module", params=sorted(CASES))
def drawn(request, tmp_path_factory):
    d = tmp_path_factory.mktemp(f"layout_{request.param}")
    devs = CASES[request.param]()
    ly, top, info = layout.build(devs, standin_ota.PINS, "ota")
    gds = d / "ota.gds"
    layout.write(ly, top, gds, png=d / "ota.png")
    net = d / "ota.cdl"
    net.write_text(cdl.cdl(devs, "ota", standin_ota.PINS))
    return {"devs": devs, "ly": ly, "top": top, "info": info, "gds": gds, "cdl": net, "dir": d}


def test_full_drc_deck_is_clean(drawn):
    res = drc.run(drawn["gds"], "ota", drawn["dir"] / "drc")
    assert res["passed"] is True, (res["reason"], res["by_rule"])
    assert res["errors_total"] == 0


def test_lvs_matches_with_sizes_and_pins(drawn):
    res = lvs.run(drawn["gds"], drawn["cdl"], "ota", drawn["dir"] / "lvs", standin_ota.PINS)
    assert res["passed"] is True, res["details"]


def test_every_pin_has_one_label_on_the_text_datatype_and_a_pin_box(drawn):
    ly, top = drawn["ly"], drawn["top"]
    pts = tiny.label_points(ly, top, (30, 25))
    assert sorted(pts) == sorted(standin_ota.PINS)
    pin_li = ly.find_layer(30, 2)
    boxes = [s.bbox() for s in top.shapes(pin_li).each()]
    import pya
    for name, (x, y) in pts.items():
        assert sum(1 for b in boxes if b.contains(pya.Point(x, y))) == 1, name
    # no label on the pin datatype (LVS would see no ports)
    assert not [s for s in top.shapes(pin_li).each() if s.is_text()]


def test_pcell_instances_carry_the_list_sizes(drawn):
    ly = drawn["ly"]
    want = {}
    for d in drawn["devs"]:
        key = (d["kind"], round(d["w_um"], 3), round(d["l_um"], 3),
               d["ng"] if d["kind"] != "cmim" else None)
        want[key] = want.get(key, 0) + 1
    got = {}
    for c in ly.each_cell():
        if c.is_pcell_variant():
            p = c.pcell_parameters_by_name()
            kind = c.pcell_declaration().name()
            w = float(str(p["w"]).rstrip("u"))
            l = float(str(p["l"]).rstrip("u"))
            ng = int(p["ng"]) if kind != "cmim" else None
            n = sum(1 for _ in c.each_parent_inst())
            key = (kind, round(w, 3), round(l, 3), ng)
            got[key] = got.get(key, 0) + n
    assert got == want


def test_bbox_is_reported_in_um(drawn):
    b = drawn["info"]["bbox_um"]
    top = drawn["top"].dbbox()
    assert b == pytest.approx([top.left, top.bottom, top.right, top.top], abs=1e-9)
    assert drawn["info"]["size_um"][0] > 10 and drawn["info"]["size_um"][1] > 10


def test_png_is_small(drawn):
    png = drawn["dir"] / "ota.png"
    assert png.is_file() and 1000 < png.stat().st_size < 300_000


def test_committed_ota_png_is_small():
    png = kit.REPO / "blocks" / "ota" / "ota_layout.png"
    assert png.is_file() and png.stat().st_size < 300_000


# ---------------------------------------------------------------- placement

def test_pairs_sit_about_the_row_centre_second_mirrored():
    specs = [{"name": n, "group": g} for n, g in
             [("A", None), ("P1", "p"), ("Q1", "q"), ("P2", "p"), ("B", None), ("Q2", "q")]]
    order = [(s["name"], m) for s, m in layout.row_order(specs)]
    names = [n for n, _ in order]
    i = names.index("P1")
    assert names[i + 1] == "P2"                      # innermost pair in the middle
    assert names.index("Q1") == i - 1 and names.index("Q2") == i + 2
    assert dict(order)["P2"] is True and dict(order)["Q2"] is True
    assert dict(order)["P1"] is False and dict(order)["Q1"] is False
    assert set(names) == {"A", "B", "P1", "P2", "Q1", "Q2"}


def test_mirrored_pair_is_symmetric_in_the_drawn_layout(tmp_path):
    devs = [d for d in standin_ota.devices() if d["name"] in ("MN1", "MN2", "MN0")]
    pins = ["inp", "inn", "vss", "tail", "f1", "f2"]
    ly, top, info = layout.build(devs, pins, "pair")
    insts = {i.cell.name: i for i in top.each_inst()}
    b1, b2 = insts["dev_MN1"].bbox(), insts["dev_MN2"].bbox()
    assert b1.width() == b2.width() and b1.bottom == b2.bottom
    assert b2.left - b1.right == layout.ROW_GAP
    assert insts["dev_MN2"].trans.is_mirror() and not insts["dev_MN1"].trans.is_mirror()


# ---------------------------------------------------------------- refusals

def _one(**kw):
    d = {"name": "M", "kind": "nmos", "w_um": 1.0, "l_um": 0.13, "ng": 1,
         "nets": {"d": "y", "g": "a", "s": "vss", "b": "vss"}, "group": None}
    d.update(kw)
    return d


@pytest.mark.parametrize("dev,msg", [
    (_one(nets={"d": "y", "g": "a", "s": "vss", "b": "vdd"}), "bulk must be vss"),
    (_one(kind="pmos"), "bulk must be vdd"),
    (_one(w_um=1.002), "grid"),
    (_one(w_um=0.5, ng=2), "finger width"),
    (_one(w_um=1.0, ng=3), "divisible"),
    (_one(l_um=0.12), "L below"),
    (_one(kind="pmos", w_um=38.005, nets={"d": "y", "g": "a", "s": "vdd", "b": "vdd"}), "LU.a"),
    (_one(kind="res"), "unknown kind"),
    (_one(kind="cmim", w_um=1.5, l_um=5.0, nets={"top": "a", "bot": "y"}), "cmim side"),
    (_one(nets={"d": "y", "g": "a", "s": "vss"}), "nets must be"),
    (_one(kind="rppd", w_um=1.0, l_um=5.0, nets={"a": "a", "b": "y", "sub": "vdd"}), "sub"),
    (_one(kind="rppd", w_um=1.0, l_um=5.0, nets={"a": "a", "b": "y"}), "rppd nets must be"),
    (_one(kind="rppd", w_um=1.0, l_um=5.0, nets={"a": "a", "b": "a", "sub": "vss"}), "one net"),
    (_one(kind="rppd", w_um=0.495, l_um=5.0, nets={"a": "a", "b": "y", "sub": "vss"}), "Rppd.a"),
    (_one(kind="rppd", w_um=1.0, l_um=0.495, nets={"a": "a", "b": "y", "sub": "vss"}), "Rppd.e"),
    (_one(kind="rppd", w_um=1.002, l_um=5.0, nets={"a": "a", "b": "y", "sub": "vss"}), "grid"),
    (_one(kind="rppd", w_um=1.0, l_um=5.0, bends=2, nets={"a": "a", "b": "y", "sub": "vss"}),
     "bends"),
    (_one(kind="rppd", w_um=1.0, l_um=5.0, bends=-1, nets={"a": "a", "b": "y", "sub": "vss"}),
     "bends"),
    (_one(kind="rppd", w_um=1.0, l_um=5.0, ng=2, nets={"a": "a", "b": "y", "sub": "vss"}),
     "fingers"),
])
def test_engine_refuses(dev, msg):
    with pytest.raises(layout.LayoutError, match=msg):
        layout.build([dev], ["a", "y", "vss", "vdd"], "t")


def test_engine_refuses_a_pin_on_no_device():
    with pytest.raises(layout.LayoutError, match="pin nc is on no device"):
        layout.build([_one()], ["a", "y", "vss", "nc"], "t")


def test_engine_refuses_a_missing_supply_pin():
    with pytest.raises(layout.LayoutError, match="supply vss"):
        layout.build([_one()], ["a", "y"], "t")


def test_engine_refuses_an_rppd_without_its_substrate_pin():
    r = _one(kind="rppd", w_um=1.0, l_um=5.0, nets={"a": "a", "b": "y", "sub": "vss"})
    with pytest.raises(layout.LayoutError, match="rppd substrate"):
        layout.build([r], ["a", "y"], "t")


def test_engine_refuses_a_guard_ring_without_the_vss_tie_strip():
    c = {"name": "C", "kind": "cmim", "w_um": 2.0, "l_um": 2.0, "nets": {"top": "a", "bot": "y"}}
    with pytest.raises(layout.LayoutError, match="guard ring needs"):
        layout.build([c], ["a", "y"], "t", guard_ring=True)


def test_rppd_lvs_params_follow_the_deck():
    r = _one(kind="rppd", w_um=0.5, l_um=4.0, nets={"a": "a", "b": "y", "sub": "vss"})
    assert layout.rppd_lvs_params(r) == {"w": 0.5, "l": 4.0, "b": 0, "ps": 0.0}
    r["bends"] = 1
    assert layout.rppd_lvs_params(r) == {"w": 0.5, "l": 4.5, "b": 1, "ps": 0.18}


def test_step_fails_without_a_layout_script(tmp_path, monkeypatch):
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path))
    assert layout.step("nokit_block") == 1


def test_free_x_keeps_metal4_apart():
    assert layout._free_x(1000, []) == 1000
    x = layout._free_x(1000, [1000, 1900])
    assert all(abs(x - t) >= layout.JUMPER_CLEAR for t in (1000, 1900))
    assert abs(x - 1000) <= 1000


def test_list_without_pmos_is_drc_clean_and_matches(tmp_path):
    """No PMOS row (no NWell, no vdd pin): NMOS pair and a capacitor on a net of both channels."""
    devs = [d for d in standin_ota.devices() if d["name"] in ("MN1", "MN2", "MN0", "C5")]
    pins = ["inp", "inn", "outp", "ibias", "vss"]
    devs = copy.deepcopy(devs)
    devs[1]["nets"]["d"] = "outp"          # MN1 drain on the capacitor's top plate
    ly, top, info = layout.build(devs, pins, "half")
    assert ly.find_layer(31, 0) is None or top.bbox(ly.find_layer(31, 0)).empty()
    gds = tmp_path / "half.gds"
    layout.write(ly, top, gds)
    (tmp_path / "half.cdl").write_text(cdl.cdl(devs, "half", pins))
    res = drc.run(gds, "half", tmp_path / "drc")
    assert res["passed"] is True, (res["reason"], res["by_rule"])
    res = lvs.run(gds, tmp_path / "half.cdl", "half", tmp_path / "lvs", pins)
    assert res["passed"] is True, res["details"]


# ---------------------------------------------------------------- net classes and pairs

CLOCKS = {"phi1", "phi1b", "phi2", "phi2b"}


def _lines(info, channel):
    """{net: y_um} of the tracks in one channel."""
    return {n: t["y_um"] for n, segs in info["net_tracks"].items() for t in segs
            if t["channel"] == channel}


def _all_lines(info, channel):
    """{y_um: set of nets} of one channel, the extra supply (shield) tracks included."""
    out = {}
    for n, segs in info["net_tracks"].items():
        for t in segs:
            if t["channel"] == channel:
                out.setdefault(t["y_um"], set()).add(n)
    for t in info["shield_tracks"]:
        if t["channel"] == channel:
            out.setdefault(t["y_um"], set()).add(t["net"])
    return out


def test_clock_tracks_are_shielded_from_every_other_track():
    ly, top, info = layout.build(_clocked(), standin_ota.PINS, "ota")
    assert set(info["net_classes"]) == CLOCKS
    low, up = _lines(info, "lower"), _lines(info, "upper")
    assert {"phi1", "phi2"} <= set(low) and {"phi1b", "phi2b"} <= set(up)
    # lower channel (NMOS row below): clocks < vss < other nets; upper: other nets < vdd < clocks
    for n, y in low.items():
        if n in CLOCKS:
            assert y < low["vss"], n
        elif n != "vss":
            assert y > low["vss"], n
    for n, y in up.items():
        if n in CLOCKS:
            assert y > up["vdd"], n
        elif n != "vdd":
            assert y < up["vdd"], n
    # every supply track spans every track of its channel
    for sup, chan in (("vss", "lower"), ("vdd", "upper")):
        segs = [t for t in info["net_tracks"][sup] if t["channel"] == chan]
        segs += [t for t in info["shield_tracks"] if t["channel"] == chan]
        assert len(segs) >= 2
        for seg in segs:
            for n, tracks in info["net_tracks"].items():
                for t in tracks:
                    if t["channel"] == chan:
                        assert seg["x_um"][0] <= t["x_um"][0] and t["x_um"][1] <= seg["x_um"][1]


def test_each_net_of_a_pair_has_its_partner_and_a_supply_beside_it():
    """In each channel, every pair that runs along it (info channel_pairs); a pair left out there
    has a net met in one place only (a track no longer than one via's span)."""
    _ly, _top, info = layout.build(_clocked(), standin_ota.PINS, "ota")
    assert info["net_pairs"]
    checked = 0
    for chan, sup in (("lower", "vss"), ("upper", "vdd")):
        lines = _all_lines(info, chan)
        ys = sorted(lines)
        pitch = layout.TRACK_PITCH / 1000
        la = _lines(info, chan)
        for a, b in info["net_pairs"]:
            if a not in la or b not in la:
                continue
            if [a, b] not in info["channel_pairs"][chan]:
                spans = [t["x_um"] for n in (a, b) for t in info["net_tracks"][n]
                         if t["channel"] == chan]
                assert min(x2 - x1 for x1, x2 in spans) <= (layout.TRACK_PITCH + layout.PAD) / 1000
                continue
            ya, yb = la[a], la[b]
            assert abs(abs(ya - yb) - pitch) < 1e-6, (a, b)
            for n, y, other in ((a, ya, yb), (b, yb, ya)):
                far = y + (y - other)
                k = min(ys, key=lambda v: abs(v - far))
                assert abs(k - far) < 1e-6 and lines[k] == {sup}, (chan, n)
                checked += 1
            sa = [t["x_um"] for t in info["net_tracks"][a] if t["channel"] == chan][0]
            sb = [t["x_um"] for t in info["net_tracks"][b] if t["channel"] == chan][0]
            assert sa == sb
    assert checked >= 4


def test_without_a_clock_class_no_shield_is_forced():
    _ly, _top, info = layout.build(standin_ota.devices(), standin_ota.PINS, "ota")
    assert info["net_classes"] == {}
    low = _lines(info, "lower")
    assert any(low[n] > low["vss"] for n in low if n != "vss")


def test_net_pairs_come_from_matched_device_pairs_only():
    pairs = layout.net_pairs(standin_ota.devices(), exclude={"vdd", "vss"})
    flat = {n for p in pairs for n in p}
    assert ("inp", "inn") in pairs or ("inn", "inp") in pairs
    assert ("c1a", "c2a") in pairs                       # sw1: two 1/0.13 switches
    assert "outp" not in flat or ("outp", "outn") in pairs or ("outn", "outp") in pairs
    assert not flat & {"vdd", "vss"}
    # psw2 pairs a 40 um with a 1 um device: no pair from it
    devs = [d for d in standin_ota.devices() if d["group"] == "psw2"]
    assert layout.net_pairs(devs) == []
    # a net that would be in two pairs is in none
    two = [_one(name="A", nets={"d": "x", "g": "a", "s": "vss", "b": "vss"}, group="g1"),
           _one(name="B", nets={"d": "y", "g": "a", "s": "vss", "b": "vss"}, group="g1"),
           _one(name="C", nets={"d": "x", "g": "a", "s": "vss", "b": "vss"}, group="g2"),
           _one(name="D", nets={"d": "z", "g": "a", "s": "vss", "b": "vss"}, group="g2")]
    assert layout.net_pairs(two) == []


def test_pack_puts_a_pair_on_adjacent_lines_over_one_span():
    spans = {"a": (0, 1000), "b": (5000, 9000), "c": (0, 20000), "d": (2000, 3000)}
    out, n = layout._pack(spans, pairs=[("a", "b")])
    assert out["b"] == out["a"] + 1
    assert out["c"] not in (out["a"], out["b"])
    assert n == len(set(out.values()))
    # without the pair a and b share one line
    out2, _ = layout._pack(spans)
    assert out2["a"] == out2["b"]


@pytest.mark.parametrize("edit,msg", [
    (lambda d: d.update(net_class={"g": "clock"}, nets={"d": "y", "g": "vss", "s": "vss",
                                                        "b": "vss"}), "supply"),
    (lambda d: d.update(net_class={"g": "noisy"}), "unknown net class"),
    (lambda d: d.update(net_class={"x": "clock"}), "terminal"),
])
def test_engine_refuses_bad_net_classes(edit, msg):
    dev = _one()
    edit(dev)
    with pytest.raises(layout.LayoutError, match=msg):
        layout.build([dev], ["y", "vss"], "t")


def test_clock_in_a_channel_without_its_supply_is_refused():
    # clock k reaches only the upper channel (a capacitor plate; no PMOS, so no vdd track there)
    devs = [_one(), {"name": "C", "kind": "cmim", "w_um": 2.0, "l_um": 2.0, "ng": 1,
                     "nets": {"top": "k", "bot": "y"}, "group": None,
                     "net_class": {"top": "clock"}}]
    with pytest.raises(layout.LayoutError, match="without its supply vdd"):
        layout.build(devs, ["a", "y", "vss"], "t")
    devs[1]["net_class"] = {"bot": "clock"}           # y: lower channel, shielded by vss
    _ly, _top, info = layout.build(devs, ["a", "y", "vss"], "t")
    assert info["net_classes"] == {"y": "clock"}


def test_gate_sides_lie_on_the_channel_edge_of_each_row():
    """Short devices sit at the channel side of their row (their wires do not run side by side
    across the row's height): equal device tops in the NMOS row, equal bottoms in the PMOS row."""
    devs = _clocked()
    _ly, top, info = layout.build(devs, standin_ota.PINS, "ota")
    insts = {i.cell.name: i for i in top.each_inst()}
    kinds = {d["name"]: d["kind"] for d in devs}
    heights = {d["name"]: d["w_um"] / d["ng"] for d in devs if d["kind"] != "cmim"}
    assert len(set(heights.values())) > 2             # rows of mixed heights
    tops = {insts[f"dev_{n}"].bbox().top for n in info["rows"]["nmos"]}
    bottoms = {insts[f"dev_{n}"].bbox().bottom for n in info["rows"]["pmos"]}
    assert len(tops) == 1 and len(bottoms) == 1
    assert all(kinds[n] == "nmos" for n in info["rows"]["nmos"])


def test_a_switch_has_its_wires_further_apart():
    pya = layout._kit_db()
    ly = pya.Layout()
    ly.dbu = 0.001
    dr = layout._Drawer(ly)
    plain = layout._mos_cell(dr, _one(name="A"))
    sw = layout._mos_cell(dr, _one(name="B", net_class={"g": "clock"}))

    def gaps(dev):
        return (dev.terms["d"][0] - dev.terms["s"][0], dev.terms["g"][0] - dev.terms["d"][0])
    assert gaps(sw)[0] - gaps(plain)[0] == layout.SW_SRC_OFFSET
    assert gaps(sw)[1] - gaps(plain)[1] == layout.SW_GATE_OFFSET - layout.GATE_OFFSET
    assert layout.SW_SRC_OFFSET > 0 and layout.SW_GATE_OFFSET > layout.GATE_OFFSET


# ---------------------------------------------------------------- metal that joins nothing

# each metal from Metal1 up with the cuts below and above it (Cont, Via1..Via4, TopVia1, TopVia2)
METAL_CUTS = [((8, 0), [(6, 0), (19, 0)]), ((10, 0), [(19, 0), (29, 0)]),
              ((30, 0), [(29, 0), (49, 0)]), ((50, 0), [(49, 0), (66, 0)]),
              ((67, 0), [(66, 0), (125, 0)]), ((126, 0), [(125, 0), (133, 0)]),
              ((134, 0), [(133, 0)])]


def dead_metal(ly, top, shield_ys_nm=()):
    """[(layer, bbox um, why)]: each merged piece of a metal that touches no cut (below or above)
    and no pin box of its layer (floating); and each Metal3 piece longer than one via's span
    (TRACK_PITCH) whose cuts and pin boxes all lie in one place (a track joined at one via only:
    the metal past it joins nothing), but the supply shield tracks at shield_ys_nm (joined at their
    tie drop alone, by design)."""
    import pya

    def reg(ld):
        li = ly.find_layer(*ld)
        return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()
    out = []
    for metal, cuts in METAL_CUTS:
        conn = reg((metal[0], 2))
        for c in cuts:
            conn += reg(c)
        for poly in reg(metal).each():
            b = poly.bbox()
            here = (conn & pya.Region(poly)).merged()
            why = None
            if here.is_empty():
                why = "floating"
            elif (metal == layout.L_M3 and here.count() == 1 and b.width() > layout.TRACK_PITCH
                  and b.center().y not in shield_ys_nm):
                why = "joined at one place only"
            if why:
                out.append((metal, [round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top)],
                            why))
    return out


@pytest.fixture(scope="module", params=["iref", "ota"])
def block_drawn(request):
    """A block drawn from its own folder (block.yaml, sizing.py) as its layout script draws it."""
    block, pins, devs, ring = layout.block_inputs(kit.REPO / "blocks" / request.param)
    ly, top, info = layout.build(devs, pins, block, guard_ring=ring)
    shields = {round(t["y_um"] * 1000) for t in info["shield_tracks"]}
    return {"block": block, "ly": ly, "top": top, "info": info, "shields": shields}


def test_block_layout_has_no_metal_that_joins_nothing(block_drawn):
    """B1 (and the OTA): no floating metal on any layer, no Metal3 track joined at one via only
    (B1 had a 73.6 um vbn track in the upper channel, joined at one via, from the span of its
    pair partner vbp)."""
    d = block_drawn
    assert dead_metal(d["ly"], d["top"], d["shields"]) == []


def test_dead_metal_finds_a_floating_box_and_a_track_joined_at_one_via(block_drawn):
    """The finder on the drawn block with planted metal: a floating 37 um Metal3 box and a
    floating Metal2 box above everything, and (B1) the vbn pad in the upper channel widened to
    vbp's span there (the track the pair's shared span drew before channel_pairs)."""
    import pya
    d = block_drawn
    ly, top, info = d["ly"], d["top"], d["info"]
    cell = ly.cell(ly.add_cell(f"{d['block']}_planted"))
    cell.copy_tree(top)
    y = top.bbox().top + 2000
    cell.shapes(ly.layer(*layout.L_M3)).insert(pya.Box(0, y, 37000, y + layout.TRACK))
    cell.shapes(ly.layer(*layout.L_M2)).insert(pya.Box(0, y + 1000, 5000, y + 1200))
    want = [(layout.L_M2, [0.0, (y + 1000) / 1000, 5.0, (y + 1200) / 1000], "floating"),
            (layout.L_M3, [0.0, y / 1000, 37.0, (y + layout.TRACK) / 1000], "floating")]
    if d["block"] == "iref":
        vbn = [t for t in info["net_tracks"]["vbn"] if t["channel"] == "upper"]
        vbp = [t for t in info["net_tracks"]["vbp"] if t["channel"] == "upper"]
        assert len(vbn) == 1 and len(vbp) == 1
        assert vbn[0]["x_um"][1] - vbn[0]["x_um"][0] == pytest.approx(layout.TRACK_PITCH / 1000)
        yv = round(vbn[0]["y_um"] * 1000)
        x1, x2 = (round(v * 1000) for v in vbp[0]["x_um"])
        cell.shapes(ly.layer(*layout.L_M3)).insert(
            pya.Box(x1, yv - layout.TRACK // 2, x2, yv + layout.TRACK // 2))
        want.append((layout.L_M3, [x1 / 1000, (yv - layout.TRACK // 2) / 1000, x2 / 1000,
                                   (yv + layout.TRACK // 2) / 1000], "joined at one place only"))
    assert sorted(dead_metal(ly, cell, d["shields"])) == sorted(want)


def test_channel_pairs_leave_out_a_net_met_in_one_place():
    """A net whose vias in a channel lie within one PAD of each other (just at and just past) is
    no pair's partner there."""
    pairs = [("a", "b"), ("c", "d")]
    chan = {"a": [100, 5000], "b": [700, 700], "c": [0, 2000], "d": [20, 9000, 20]}
    assert layout.channel_pairs(pairs, chan) == [("c", "d")]
    chan["b"].append(700 + layout.PAD)                           # at: still one place
    assert layout.channel_pairs(pairs, chan) == [("c", "d")]
    chan["b"].append(700 + layout.PAD + layout.GRID)             # one grid step past
    assert layout.channel_pairs(pairs, chan) == pairs
    chan["c"] = [0, layout.PAD]
    assert layout.channel_pairs(pairs, chan) == [("a", "b")]     # either net of the pair
    assert layout.channel_pairs(pairs, {"a": [1, 2000]}) == []   # b not in the channel


# ---------------------------------------------------------------- the OTA's extracted coupling

@pytest.fixture(scope="module")
def ota_coupling(tmp_path_factory):
    """The OTA drawn from blocks/ota/sizing.py, every net labelled on its track, Magic C+coupling
    extraction (oxstep.pex.run_magic): {(net, net): fF} summed over the coupling capacitors."""
    import importlib.util
    import yaml
    from oxstep import pex
    ota = kit.REPO / "blocks" / "ota"
    spec = importlib.util.spec_from_file_location("ota_sizing_l", ota / "sizing.py")
    sz = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sz)
    pins = yaml.safe_load((ota / "block.yaml").read_text())["pins"]
    ly, top, info = layout.build(sz.devices(), pins, "ota")
    pya = layout._kit_db()
    li = ly.layer(*layout.L_M3_TEXT)
    for net, segs in info["net_tracks"].items():
        if net not in pins:
            t = segs[0]
            x = layout.snap(t["x_um"][0] * 1000 + 400)
            top.shapes(li).insert(pya.Text(net, pya.Trans(x, round(t["y_um"] * 1000))))
    d = tmp_path_factory.mktemp("ota_coupling")
    layout.write(ly, top, d / "lab.gds")
    r = pex.run_magic(d / "c", d / "lab.gds", "ota", sorted(info["net_tracks"]), resistance=False)
    cc = {}
    for line in r["netlist"].read_text().splitlines():
        p = line.split()
        if len(p) == 4 and p[0].startswith("C") and p[3].endswith("f") and p[1] != p[2]:
            key = tuple(sorted((p[1], p[2])))
            cc[key] = cc.get(key, 0.0) + float(p[3][:-1])
    assert cc, "no coupling capacitor extracted"
    return {"cc": cc, "limit_ff": sz.CLOCK_COUPLING_MAX_FF}


CMFB_ISLAND = ("cmfb", "c1bp", "c1bn")
CLOCK_PAIRS = [("phi1", "phi1b"), ("phi2", "phi2b")]
PN_PAIRS = [("outp", "outn"), ("c1ap", "c1an"), ("c1bp", "c1bn"), ("inp", "inn")]
PN_TOL = 0.05


def test_ota_net_clock_coupling_into_the_cmfb_island_is_within_the_sizing_limit(ota_coupling):
    """Per clock edge (phi and its complement switch together) the net coupling into the CMFB
    node and into each C1 control plate stays within sizing's CLOCK_COUPLING_MAX_FF."""
    fails = layout.clock_coupling_fails(ota_coupling["cc"], CMFB_ISLAND, CLOCK_PAIRS,
                                        ota_coupling["limit_ff"])
    assert fails == []


def test_ota_pn_nets_see_equal_parasitics(ota_coupling):
    cc = ota_coupling["cc"]
    assert layout.pn_balance_fails(cc, PN_PAIRS, PN_TOL) == []
    # the capacitor across the open output switch (c1a to its own output) against the crossed one:
    # in phase 1 c1a steps by (vcm - vout) and kicks the output through it; on the step bench
    # (extracted, mos_ff) a larger coupling gave a kick past the 0.4 mV settling band, which is why
    # the layout spreads the switch wires
    c = layout.coupling
    same = c(cc, "c1ap", "outp") + c(cc, "c1an", "outn")
    cross = c(cc, "c1ap", "outn") + c(cc, "c1an", "outp")
    assert same - cross < 1.5, (same, cross)


# ---------------------------------------------------------------- the coupling limits just past

def _cc_within(limit=0.5):
    """A made-up coupling table in which every net of the CMFB island passes: 0.3 fF from each
    clock and 0.25 fF from its complement."""
    cc = {}
    for net in CMFB_ISLAND:
        for phi, phib in CLOCK_PAIRS:
            cc[tuple(sorted((net, phi)))] = 0.3
            cc[tuple(sorted((net, phib)))] = 0.25
    return cc


@pytest.mark.parametrize("net", CMFB_ISLAND)
@pytest.mark.parametrize("pair", CLOCK_PAIRS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_clock_coupling_just_past_the_limit_on_one_net_fails_alone(net, pair, sign):
    lim = 0.5
    cc = _cc_within(lim)
    assert layout.clock_coupling_fails(cc, CMFB_ISLAND, CLOCK_PAIRS, lim) == []
    phi, phib = pair
    if sign > 0:    # the phase couples more than its complement by just the limit
        cc[tuple(sorted((net, phi)))] = 0.45
        cc[tuple(sorted((net, phib)))] = 0.45 - lim
    else:           # the complement couples more by just the limit
        cc[tuple(sorted((net, phi)))] = 0.0
        cc[tuple(sorted((net, phib)))] = lim
    fails = layout.clock_coupling_fails(cc, CMFB_ISLAND, CLOCK_PAIRS, lim)
    assert len(fails) == 1 and fails[0].startswith(f"{net}: net coupling from {phi}/{phib}"), fails
    # a hair inside passes
    cc[tuple(sorted((net, phib)))] = (0.45 - lim + 1e-9) if sign > 0 else lim - 1e-9
    assert layout.clock_coupling_fails(cc, CMFB_ISLAND, CLOCK_PAIRS, lim) == []


def test_clock_coupling_from_one_phase_alone_at_the_limit_fails():
    cc = _cc_within()
    cc[("cmfb", "phi2")] = 0.5
    cc[("cmfb", "phi2b")] = 0.45
    fails = layout.clock_coupling_fails(cc, CMFB_ISLAND, CLOCK_PAIRS, 0.5)
    assert fails == ["cmfb: coupling from phi2 0.5 fF, limit 0.5 fF"]


def _cc_balanced():
    cc = {}
    for i, (p, n) in enumerate(PN_PAIRS):
        cc[tuple(sorted((p, f"x{i}")))] = 10.0
        cc[tuple(sorted((n, f"y{i}")))] = 10.0
    return cc


@pytest.mark.parametrize("pair", PN_PAIRS)
@pytest.mark.parametrize("heavier", [0, 1])
def test_pn_balance_just_past_on_one_pair_fails_alone(pair, heavier):
    cc = _cc_balanced()
    assert layout.pn_balance_fails(cc, PN_PAIRS, PN_TOL) == []
    i = PN_PAIRS.index(pair)
    net, other = pair[heavier], f"{'xy'[heavier]}{i}"
    at = 10.0 / (1 - PN_TOL)                  # the heavier one at the bound: differ by 5 % of it
    cc[tuple(sorted((net, other)))] = at * (1 - 1e-12)
    assert layout.pn_balance_fails(cc, PN_PAIRS, PN_TOL) == []
    cc[tuple(sorted((net, other)))] = at * (1 + 1e-9)
    fails = layout.pn_balance_fails(cc, PN_PAIRS, PN_TOL)
    assert len(fails) == 1 and fails[0].startswith(f"{pair[0]} "), fails


# ---------------------------------------------------------------- the layout step's own checks

def _block_copy(tmp_path, monkeypatch, edit_sizing=None):
    """blocks/ota copied to tmp_path/blocks (OXSTEP_BLOCKS) with an edit of its sizing.py, and
    a build folder of its own (OXSTEP_BUILD)."""
    import shutil
    blocks = tmp_path / "blocks"
    shutil.copytree(kit.REPO / "blocks" / "ota", blocks / "ota")
    if edit_sizing:
        p = blocks / "ota" / "sizing.py"
        p.write_text(edit_sizing(p.read_text()))
    monkeypatch.setenv("OXSTEP_BLOCKS", str(blocks))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return blocks / "ota"


def test_layout_step_writes_and_checks_its_own_png(tmp_path, monkeypatch):
    bdir = _block_copy(tmp_path, monkeypatch)
    assert layout.step("ota") == 0
    assert layout.png_problem(bdir / "ota_layout.png") is None
    assert (tmp_path / "build" / "ota" / "ota.gds").is_file()


def test_layout_step_with_a_garbled_device_list_fails(tmp_path, monkeypatch):
    def garble(text):
        return text.replace("    check_devices(d)\n    return d\n",
                            "    check_devices(d)\n    d[0].pop('w_um')\n    return d\n")
    bdir = _block_copy(tmp_path, monkeypatch, garble)
    (bdir / "ota_layout.png").write_bytes((kit.REPO / "blocks" / "ota" / "ota_layout.png").read_bytes())
    assert layout.step("ota") == 1
    assert not (tmp_path / "build" / "ota" / "ota.gds").exists()


def test_layout_step_refuses_a_stale_png(tmp_path, monkeypatch):
    """The script writes the GDS but no PNG; the committed PNG left from before must not pass."""
    bdir = _block_copy(tmp_path, monkeypatch)
    text = (bdir / "layout.py").read_text()
    call = "return layout.write_block(ly, top, info, block, HERE, len(devices))"
    assert call in text
    (bdir / "layout.py").write_text(text.replace(
        call, 'layout.write(ly, top, layout.kit.block_build(block) / f"{block}.gds")\n    return 0'))
    assert layout.step("ota") == 1
    assert not (bdir / "ota_layout.png").exists()


@pytest.mark.parametrize("data,msg", [(b"", "not a PNG"), (b"GIF89a" + bytes(40), "not a PNG"),
                                      (layout.PNG_SIGNATURE + bytes(4) + b"IHDR" + bytes(8), "empty image")])
def test_png_problems(tmp_path, data, msg):
    p = tmp_path / "x.png"
    p.write_bytes(data)
    assert msg in layout.png_problem(p)
    assert "was not written" in layout.png_problem(tmp_path / "none.png")
    good = kit.REPO / "blocks" / "ota" / "ota_layout.png"
    assert layout.png_problem(good) is None
    assert "more than" in layout.png_problem(good, max_bytes=1000)
