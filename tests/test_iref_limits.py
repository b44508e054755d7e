"""B1's limits and bench conditions against the OXSTEP specification (R3, R4, section 4.1), parsed
from the specification's own text: the datasheet's R3 and R4 limits, the design value, the
benches' band, ramps and supplies. No flow run: the benches are rendered, not simulated."""
import re

import pytest

from oxstep import bench, kit, specfile

from cases.iref import synth


def _tag(v):
    """1.08 -> 1v08, 1.2 -> 1v2 (the figures' supply tags)."""
    s = f"{v:.2f}".rstrip("0").rstrip(".")
    return s.replace(".", "v")


@pytest.fixture(scope="module")
def spec():
    if not specfile.SPEC_PATH.is_file():
        raise AssertionError(f"specification missing: {specfile.SPEC_PATH}")
    return specfile.parse_text(specfile.SPEC_PATH.read_text(encoding="utf-8"))


@pytest.fixture(scope="module")
def r3(spec):
    lim = spec["ids"]["R3"]["limit"]
    assert (lim["sense"], lim["unit"]) == ("within", "%"), lim
    return {"tol": lim["value"] / 100, "supplies": spec["conditions"]["R3"]["supplies_v"]}


@pytest.fixture(scope="module")
def r4(spec):
    lim = spec["ids"]["R4"]["limit"]
    assert (lim["sense"], lim["unit"]) == ("max", "us"), lim
    c = spec["conditions"]["R4"]
    return {"max_us": lim["value"], "ramps": c["ramps_us"], "band": c["band_pct"] / 100,
            "to_v": c["ramp_to_v"]}


@pytest.fixture(scope="module")
def sz():
    return synth.sizing()


@pytest.fixture(scope="module")
def ds():
    return synth.datasheet()


@pytest.fixture(scope="module")
def outputs():
    pins = kit.block_yaml("iref")["pins"]
    outs = [p for p in pins if re.fullmatch(r"iout\d+", p)]
    assert outs == ["iout1", "iout2"], pins
    return outs


def _ctx(sz):
    return bench.corner_context(sz, kit.SHORT_CORNERS[0], "schematic", "/nonexistent/iref.spice")


def test_specification_values_as_read(r3, r4):
    """The numbers these tests hold B1 to are the specification's (a parse that read other ones
    would make every later test vacuous)."""
    assert r3 == {"tol": 0.15, "supplies": [1.08, 1.2, 1.32]}
    assert r4 == {"max_us": 20, "ramps": [1, 10], "band": 0.05, "to_v": 1.2}


def test_design_value_is_the_sizing_codes(ds, sz):
    """R3 is judged against the design value the sizing code declares (specification 4.1 R3):
    the datasheet's design_current_ua is sizing.design_current_ua(), and the datasheet is what
    sizing.datasheet() writes now (not a stale copy)."""
    assert ds["design_current_ua"] == sz.design_current_ua()
    assert 5.0 < sz.design_current_ua() < 20.0
    assert ds["figures"] == sz.datasheet()["figures"]


def test_r3_figures_are_each_output_at_each_supply(ds, r3, outputs):
    """R3 figures: exactly one per output per specification supply (none missing, none extra)."""
    want = {f"{o}_ua_{_tag(v)}" for o in outputs for v in r3["supplies"]}
    got = {f for f, e in ds["figures"].items() if e.get("spec_id") == "R3"}
    assert got == want
    assert ds["conditions"]["supplies_v"] == r3["supplies"]


def test_r3_limits_are_design_value_times_tolerance(ds, sz, r3):
    """Each R3 limit is exactly design value x (1 -+ R3 tolerance), tolerance from the
    specification; the zero-state figure is held to the same band."""
    d = sz.design_current_ua()
    lo, hi = d * (1 - r3["tol"]), d * (1 + r3["tol"])
    figs = {f: e for f, e in ds["figures"].items() if e.get("spec_id") == "R3"}
    figs["zero_state_ua"] = ds["figures"]["zero_state_ua"]
    for fid, e in figs.items():
        assert e["unit"] == "uA", fid
        assert e["min"] == lo and e["max"] == hi, (fid, e["min"], e["max"], lo, hi)
    assert lo == pytest.approx(0.85 * d, rel=1e-12) and hi == pytest.approx(1.15 * d, rel=1e-12)


def test_r4_limits_are_ramp_plus_specification_time(ds, r4):
    """R4: one start-up figure per specification ramp (1 and 10 us), each a max of ramp + 20 us
    (the figure is timed from the ramp's start), no min, unit us."""
    figs = {f: e for f, e in ds["figures"].items()
            if e.get("spec_id") == "R4" and f.startswith("startup_us_")}
    assert set(figs) == {f"startup_us_ramp{r:g}us" for r in r4["ramps"]}
    for r in r4["ramps"]:
        e = figs[f"startup_us_ramp{r:g}us"]
        assert e["unit"] == "us" and e.get("min") is None
        assert e["max"] == r + r4["max_us"]
    assert ds["conditions"]["ramps_us"] == r4["ramps"]


def test_bench_context_band_ramps_supplies(sz, r3, r4):
    """The values the benches and figures.py read: band 5 %, ramps 1 and 10 us to 1.2 V, the
    three R3 supplies; and each ramp run lasts past its limit, so that a reference that never
    settles shows a time past the limit rather than none."""
    c = sz.bench_context()
    assert c["r4_band"] == r4["band"]
    assert c["ramps_us"] == r4["ramps"]
    assert c["vdd"] == r4["to_v"]
    assert c["supplies"] == r3["supplies"]
    assert c["r4_after_us"] > r4["max_us"]


def test_r3_bench_runs_exactly_the_specification_supplies(sz, r3, outputs):
    """The rendered r3 bench sets vsup to each specification supply, once each, in order; each
    alterparam is followed by reset and op (ngspice applies alterparam only after reset, else
    all three would be 1.2 V), and reports each output's current under the figure's tag."""
    deck = bench.render("iref", "r3", _ctx(sz))
    lines = [ln.strip() for ln in deck.splitlines()]
    idx = [i for i, ln in enumerate(lines) if ln.startswith("alterparam")]
    vals = []
    for i in idx:
        m = re.fullmatch(r"alterparam vsup=([0-9.eE+-]+)", lines[i])
        assert m, lines[i]
        vals.append(float(m.group(1)))
        assert lines[i + 1] == "reset" and lines[i + 2] == "op", lines[i:i + 3]
    assert vals == r3["supplies"]
    assert "Vdd vdd 0 {vsup}" in lines
    for v in r3["supplies"]:
        for o in outputs:
            assert any(ln.startswith(f'echo "RESULT {o}_a_{_tag(v)} ') for ln in lines), (o, v)


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("cross", [False, True])
def test_ramp_benches_ramp_and_band(sz, r4, k, cross):
    """The R4 benches ramp the supply from 0 to 1.2 V in the specification's ramp time and run
    past ramp + 20 us; the cross-check bench's band edges are final x (1 -+ 5 %)."""
    ramp = r4["ramps"][k]
    name = f"r4{'x' if cross else ''}_ramp{ramp:g}"
    deck = bench.render("iref", name, _ctx(sz))
    lines = [ln.strip() for ln in deck.splitlines()]
    src = [ln for ln in lines if ln.startswith("Vdd ")]
    m = re.fullmatch(r"Vdd vdd 0 pwl\(0 0 ([0-9.]+)u ([0-9.]+)\)", src[0]) if len(src) == 1 else None
    assert m, src
    assert float(m.group(1)) == ramp and float(m.group(2)) == r4["to_v"]
    tr = [ln for ln in lines if ln.startswith("tran ")]
    assert len(tr) == 1 and tr[0].endswith(" uic"), tr
    tstop = float(re.match(r"tran \S+ ([0-9.]+)u", tr[0]).group(1))
    assert tstop > ramp + r4["max_us"]
    lo = [ln for ln in lines if re.match(r"let lo\d+ = ", ln)]
    hi = [ln for ln in lines if re.match(r"let hi\d+ = ", ln)]
    if not cross:
        assert not lo and not hi
        assert any(ln.startswith(f"wrdata {name}.dat ") for ln in lines)
        return
    assert len(lo) == len(hi) == 2
    for ln in lo:
        assert float(ln.split("*")[1]) == pytest.approx(1 - r4["band"], abs=1e-12), ln
    for ln in hi:
        assert float(ln.split("*")[1]) == pytest.approx(1 + r4["band"], abs=1e-12), ln


@pytest.mark.parametrize("corner", [("mos_ss", "cap_wcs", "res_wcs"), ("mos_ff", "cap_bcs", "res_bcs")])
def test_every_bench_simulates_its_corner(sz, corner):
    """Each bench's deck loads the MOS, CAP and RES sections of the corner it is run for (a
    swapped library would move the R3 current by the rppd ratio while the cross-check followed
    the named corner)."""
    ctx = bench.corner_context(sz, corner, "schematic", "/nonexistent/iref.spice")
    names = bench.bench_names("iref")
    assert {"r3", "r4_ramp1", "r4_ramp10", "r4x_ramp1", "r4x_ramp10", "zero_state", "compliance",
            "compliance_tran"} <= set(names)
    for b in names:
        lines = [ln.strip() for ln in bench.render("iref", b, ctx).splitlines()]
        libs = [ln for ln in lines if ln.startswith(".lib ")]
        assert libs == [f".lib cornerMOSlv.lib {corner[0]}", f".lib cornerCAP.lib {corner[1]}",
                        f".lib cornerRES.lib {corner[2]}"], (b, libs)
        assert ".include /nonexistent/iref.spice" in lines, b
        assert "set num_threads=1" in lines, b


def test_datasheet_descriptions_name_the_band(ds, r4):
    """The start-up figures' descriptions say the band they are measured with."""
    pct = f"+-{r4['band']:.0%}"
    for r in r4["ramps"]:
        assert pct in ds["figures"][f"startup_us_ramp{r:g}us"]["description"]
