"""B3's limits and bench conditions (blocks/biquad/datasheet.yaml, sizing.bench_context(),
sizing.BENCH_CORNERS) against the OXSTEP specification's own values, read with oxstep.specfile
from the specification's text and from the project's copy (spec/oxstep.yaml): R1, R2, R5, S1, S2
and section 4.1. limit_problems() names every difference; each compared value has a case where a
patched copy of its input (a limit just changed) makes it name that value. No ngspice."""
import copy
import math

import pytest

from cases.biquad import synth
from oxstep import bench, check, kit, specfile

BIQUAD_DS = kit.REPO / "blocks" / "biquad" / "datasheet.yaml"
IREF_DS = kit.REPO / "blocks" / "iref" / "datasheet.yaml"
STEPS_PER_PERIOD = 16          # specification section 2: weights sin(2 pi n/16), f0 = fclk/16
REL = 1e-12


@pytest.fixture(scope="module")
def parsed():
    if not specfile.SPEC_PATH.is_file():
        raise AssertionError(f"specification missing: {specfile.SPEC_PATH}")
    return specfile.parse_spec()


@pytest.fixture(scope="module")
def project_copy():
    return specfile.load_copy()


@pytest.fixture(scope="module", params=["specification", "copy"])
def spec(request, parsed, project_copy):
    return parsed if request.param == "specification" else project_copy


@pytest.fixture(scope="module")
def inputs():
    """Everything limit_problems compares except the specification."""
    return {"ds": check.load_datasheet(BIQUAD_DS), "b1": check.load_datasheet(IREF_DS),
            "ctx": synth.context(), "ci": [list(c) for c in kit.corners("short")],
            "typical": list(kit.TYPICAL), "bench_corners": dict(synth.sizing().BENCH_CORNERS)}


def _close(a, b):
    return isinstance(a, (int, float)) and isinstance(b, (int, float)) and \
        math.isclose(a, b, rel_tol=REL, abs_tol=0.0)


def limit_problems(spec, ds, b1, ctx, ci, typical, bench_corners):
    """[(key, what)] for each value of B3 that differs from the specification's."""
    out = []

    def need(key, ok, what):
        if not ok:
            out.append((key, what))

    ids, cond = spec["ids"], spec["conditions"]
    figs = ds["figures"]
    r1, r2, r5 = ids["R1"]["limit"], ids["R2"]["limit"], ids["R5"]["limit"]
    s1, s2 = ids["S1"]["limit"], ids["S2"]["limit"]
    # R1: THD at most -50 dB
    t = figs.get("thd_db", {})
    need("thd_db", r1["sense"] == "max" and r1["unit"] == "dB", f"R1 is not a max in dB: {r1}")
    need("thd_db", t.get("max") == r1["value"] and t.get("min") is None and t.get("unit") == "dB"
         and t.get("spec_id") == "R1", f"thd_db {t.get('min')}..{t.get('max')} {t.get('unit')}, "
         f"R1 {r1['value']} {r1['unit']}")
    # R2 around R1's amplitude: 0.4 V (1 -+ 3 %)
    a = cond["R1"]["amplitude_v_peak_diff"]
    tol = r2["value"] / 100
    need("amplitude_v", r2["sense"] == "within" and r2["unit"] == "%"
         and cond["R2"]["tolerance_pct"] == r2["value"], f"R2 is not a band in %: {r2}")
    am = figs.get("amplitude_v", {})
    need("amplitude_v", _close(am.get("min"), a * (1 - tol)) and _close(am.get("max"), a * (1 + tol))
         and am.get("unit") == "V" and am.get("spec_id") == "R2",
         f"amplitude_v {am.get('min')}..{am.get('max')}, want {a * (1 - tol)}..{a * (1 + tol)}")
    # S1 and S2: the specification's stretch rows on thd_db and sfdr_db
    st = ds.get("stretch") or {}
    need("S1", s1["sense"] == "max" and s1["unit"] == "dB"
         and st.get("S1") == {"figure": "thd_db", "max": s1["value"]}, f"S1 {st.get('S1')} vs {s1}")
    need("S2", s2["sense"] == "min" and s2["unit"] == "dB"
         and st.get("S2") == {"figure": "sfdr_db", "min": s2["value"]}, f"S2 {st.get('S2')} vs {s2}")
    need("S2", figs.get("sfdr_db", {}).get("report") is True and figs["sfdr_db"].get("spec_id") == "S2",
         "sfdr_db is not the reported figure of S2")
    # R5 less B1's own supply limit
    sc = figs.get("supply_current_ua", {})
    b1_max = b1["figures"]["supply_current_ua"]["max"]
    need("supply_current_ua", r5["sense"] == "max" and r5["unit"] == "uA", f"R5 is not a max in uA: {r5}")
    need("supply_current_ua", sc.get("max") == r5["value"] - b1_max and sc.get("min") is None
         and sc.get("unit") == "uA" and b1["figures"]["supply_current_ua"]["unit"] == "uA",
         f"supply_current_ua max {sc.get('max')}, R5 {r5['value']} - B1 {b1_max}")
    need("supply_current_ua", cond["R5"]["supply_v"] == spec["supply"]["vdd_v"] == ctx["vdd"]
         == ds["conditions"]["vdd_v"], "R5's supply is not the bench's")
    # fclk 1.6 MHz: a 625 ns period; f0 = fclk/16
    fclk = cond["R1"]["fclk_mhz"] * 1e6
    need("fclk", _close(ctx["period_ns"], 1e9 / fclk) and _close(ds["conditions"]["fclk_hz"], fclk)
         and _close(ds["conditions"]["f0_hz"], fclk / STEPS_PER_PERIOD),
         f"period {ctx['period_ns']} ns, fclk {ds['conditions']['fclk_hz']}, spec {fclk} Hz")
    # the window: whole output periods (at least the specification's 16) of 16 clocks each
    need("window", ctx["periods"] >= cond["R1"]["min_output_periods"] and ctx["periods"] == 16
         and ctx["steps"] == STEPS_PER_PERIOD and ctx["n_window"] == ctx["periods"] * ctx["steps"]
         and ctx["n_clocks"] >= ctx["n_settle"] + ctx["n_window"] + 1,
         f"window {ctx['periods']} periods x {ctx['steps']} = {ctx['n_window']} samples")
    # THD over harmonics 2 .. 8: one reported figure per harmonic, the same range in the description
    lo, hi = cond["R1"]["thd_harmonics"]
    hs = {f for f in figs if f.startswith("h") and f.endswith("_dbc")}
    need("harmonics", hs == {f"h{k}_dbc" for k in range(lo, hi + 1)}
         and f"harmonics {lo} to {hi}" in t.get("description", ""),
         f"harmonic figures {sorted(hs)}, THD over {lo}..{hi}")
    # Vref = 0.4 V / k0, k0 the sizing code's
    vref = a / ctx["k0"]
    need("vref", _close(ctx["vref"], vref) and _close(ds["conditions"]["vref_v"], vref)
         and _close(ds["conditions"]["k0"], ctx["k0"])
         and math.isclose(ctx["refp"] - ctx["refn"], vref, rel_tol=1e-9),
         f"Vref {ctx['vref']} (datasheet {ds['conditions']['vref_v']}), want {a} / {ctx['k0']}")
    need("vdd_temp", ctx["vdd"] == spec["supply"]["vdd_v"] and ctx["temp"] == spec["temperature_c"]
         and ds["conditions"]["temp_c"] == spec["temperature_c"], "supply or temperature")
    # the CI corners the flow runs are the specification's three, the typical one first
    need("ci_corners", ci == spec["ci_corners"], f"flow's short corners {ci}, spec {spec['ci_corners']}")
    need("ci_corners", typical == spec["ci_corners"][0], f"typical {typical}")
    # the power-up figure: typical corner only, in the datasheet and in the flow's bench list
    pu = figs.get("powerup_drift_mv", {})
    need("powerup", pu.get("corners") == "typical" and pu.get("forms") == ["full"]
         and pu.get("bench") == "powerup",
         f"powerup_drift_mv corners {pu.get('corners')!r}, forms {pu.get('forms')!r}, "
         f"bench {pu.get('bench')!r}")
    need("powerup", bench_corners == {"powerup": "typical, full form"},
         f"BENCH_CORNERS {bench_corners}")
    others = [f for f, e in figs.items() if e.get("corners") is not None and f != "powerup_drift_mv"]
    need("powerup", not others, f"other typical-only figures {others}")
    return out


def test_specification_values_as_read(parsed, project_copy):
    """The numbers B3 is held to here, as both readings give them (a parse that read other numbers
    would make every comparison vacuous)."""
    for s in (parsed, project_copy):
        ids, cond = s["ids"], s["conditions"]
        assert ids["R1"]["limit"]["value"] == -50 and cond["R1"]["amplitude_v_peak_diff"] == 0.4
        assert cond["R1"]["fclk_mhz"] == 1.6 and cond["R1"]["min_output_periods"] == 16
        assert cond["R1"]["thd_harmonics"] == [2, 8]
        assert ids["R2"]["limit"]["value"] == 3 and ids["R5"]["limit"]["value"] == 400
        assert ids["S1"]["limit"]["value"] == -60 and ids["S2"]["limit"]["value"] == 62
        assert s["ci_corners"] == [["mos_tt", "cap_typ", "res_typ"], ["mos_ss", "cap_wcs", "res_wcs"],
                                   ["mos_ff", "cap_bcs", "res_bcs"]]
    assert specfile.compare(parsed, project_copy) == []


def test_b3_meets_the_specification_values(spec, inputs):
    assert limit_problems(spec, **inputs) == []


def test_limits_as_numbers(inputs):
    """The same limits written out (a second reading of the datasheet)."""
    f = inputs["ds"]["figures"]
    assert f["thd_db"]["max"] == -50
    assert f["amplitude_v"]["min"] == pytest.approx(0.388, rel=REL)
    assert f["amplitude_v"]["max"] == pytest.approx(0.412, rel=REL)
    assert f["supply_current_ua"]["max"] == 360.0
    assert inputs["ds"]["stretch"] == {"S1": {"figure": "thd_db", "max": -60},
                                       "S2": {"figure": "sfdr_db", "min": 62}}
    assert inputs["ctx"]["period_ns"] == pytest.approx(625.0, rel=REL)


def _set(path, value):
    """A patch: set the item at path (keys/indices) of one input to value."""
    def patch(d):
        x = d
        for k in path[:-1]:
            x = x[k]
        if value is _DROP:
            del x[path[-1]]
        else:
            x[path[-1]] = value
    return patch


_DROP = object()

# (case, input patched, patch, the key(s) limit_problems must name)
PATCHES = [
    ("thd max -49.9", "ds", _set(["figures", "thd_db", "max"], -49.9), "thd_db"),
    ("thd max -50.1", "ds", _set(["figures", "thd_db", "max"], -50.1), "thd_db"),
    ("R1 -49.9", "spec", _set(["ids", "R1", "limit", "value"], -49.9), "thd_db"),
    ("thd with a min", "ds", _set(["figures", "thd_db", "min"], -90), "thd_db"),
    ("amplitude min 0.3881", "ds", _set(["figures", "amplitude_v", "min"], 0.3881), "amplitude_v"),
    ("amplitude min 0.3879", "ds", _set(["figures", "amplitude_v", "min"], 0.3879), "amplitude_v"),
    ("amplitude max 0.4119", "ds", _set(["figures", "amplitude_v", "max"], 0.4119), "amplitude_v"),
    ("amplitude max 0.4121", "ds", _set(["figures", "amplitude_v", "max"], 0.4121), "amplitude_v"),
    ("R1 amplitude 0.41", "spec", _set(["conditions", "R1", "amplitude_v_peak_diff"], 0.41),
     {"amplitude_v", "vref"}),
    ("R2 4 %", "spec", _set(["ids", "R2", "limit", "value"], 4), "amplitude_v"),
    ("S1 -59.9", "ds", _set(["stretch", "S1", "max"], -59.9), "S1"),
    ("spec S1 -61", "spec", _set(["ids", "S1", "limit", "value"], -61), "S1"),
    ("S1 on another figure", "ds", _set(["stretch", "S1", "figure"], "h3_dbc"), "S1"),
    ("S1 missing", "ds", _set(["stretch", "S1"], _DROP), "S1"),
    ("S2 61.9", "ds", _set(["stretch", "S2", "min"], 61.9), "S2"),
    ("spec S2 63", "spec", _set(["ids", "S2", "limit", "value"], 63), "S2"),
    ("S2 a max", "ds", _set(["stretch", "S2"], {"figure": "sfdr_db", "max": 62}), "S2"),
    ("sfdr with a limit", "ds", _set(["figures", "sfdr_db", "report"], False), "S2"),
    ("supply max 361", "ds", _set(["figures", "supply_current_ua", "max"], 361.0), "supply_current_ua"),
    ("supply max 359.9", "ds", _set(["figures", "supply_current_ua", "max"], 359.9), "supply_current_ua"),
    ("R5 401", "spec", _set(["ids", "R5", "limit", "value"], 401), "supply_current_ua"),
    ("B1 supply 40.1", "b1", _set(["figures", "supply_current_ua", "max"], 40.1), "supply_current_ua"),
    ("fclk 1.7 MHz", "spec", _set(["conditions", "R1", "fclk_mhz"], 1.7), "fclk"),
    ("period 624 ns", "ctx", _set(["period_ns"], 624.0), "fclk"),
    ("datasheet fclk", "ds", _set(["conditions", "fclk_hz"], 1.6e6 + 1), "fclk"),
    ("periods 15", "ctx", _set(["periods"], 15), "window"),
    ("spec periods 17", "spec", _set(["conditions", "R1", "min_output_periods"], 17), "window"),
    ("15 steps", "ctx", _set(["steps"], 15), "window"),
    ("window 255", "ctx", _set(["n_window"], 255), "window"),
    ("run one clock short", "ctx", _set(["n_clocks"], 333), "window"),
    ("spec harmonics 2..7", "spec", _set(["conditions", "R1", "thd_harmonics"], [2, 7]), "harmonics"),
    ("spec harmonics 2..9", "spec", _set(["conditions", "R1", "thd_harmonics"], [2, 9]), "harmonics"),
    ("h8 figure missing", "ds", _set(["figures", "h8_dbc"], _DROP), "harmonics"),
    ("vref 1 % high", "ctx", _set(["vref"], 0.4 / 3.9902645858691232 * 1.01), "vref"),
    ("datasheet vref", "ds", _set(["conditions", "vref_v"], 0.1003), "vref"),
    ("k0 changed", "ctx", _set(["k0"], 3.99), "vref"),
    ("refp moved", "ctx", _set(["refp"], 0.651), "vref"),
    ("temperature", "ctx", _set(["temp"], 25), "vdd_temp"),
    ("ci corners swapped", "ci", lambda c: c.reverse(), "ci_corners"),
    ("ci corner changed", "ci", _set([1, 1], "cap_typ"), "ci_corners"),
    ("spec ci corner", "spec", _set(["ci_corners", 2, 2], "res_typ"), "ci_corners"),
    ("typical changed", "typical", _set([0], "mos_ss"), "ci_corners"),
    ("powerup at every corner", "ds", _set(["figures", "powerup_drift_mv", "corners"], _DROP), "powerup"),
    ("powerup bench", "ds", _set(["figures", "powerup_drift_mv", "bench"], "thd"), "powerup"),
    ("powerup in the short form too", "ds", _set(["figures", "powerup_drift_mv", "forms"], _DROP),
     "powerup"),
    ("BENCH_CORNERS empty", "bench_corners", _set(["powerup"], _DROP), "powerup"),
    ("thd bench typical only", "bench_corners", _set(["thd"], "typical"), "powerup"),
    ("another typical-only figure", "ds", _set(["figures", "thd_db", "corners"], "typical"), "powerup"),
]


@pytest.mark.parametrize("case,target,patch,key", PATCHES, ids=[p[0] for p in PATCHES])
def test_a_changed_value_is_named(spec, inputs, case, target, patch, key):
    args = copy.deepcopy(inputs)
    sp = copy.deepcopy(spec)
    patch(sp if target == "spec" else args[target])
    got = limit_problems(sp, **args)
    assert got, case
    assert {k for k, _ in got} == (key if isinstance(key, set) else {key}), got


def test_thd_counts_exactly_the_specification_harmonics(tmp_path, spec):
    """figures.py's THD is the sum over the specification's harmonics: each of 2 .. 8 planted at
    -60 dBc gives 10 log10(7) - 60 dB; a reading with another range would not."""
    lo, hi = spec["conditions"]["R1"]["thd_harmonics"]
    h = {k: (-60.0, 0.3 * k if k < 8 else 0.0) for k in range(2, 9)}
    runs = {"thd": synth.thd_run(tmp_path, harmonics=h), "clocks": synth.clocks_run()}
    f, *_ = synth.figures_module().figures(synth.Sizing(), runs)
    want = 10 * math.log10(sum(10 ** (-60.0 / 10) for _ in range(lo, hi + 1)))
    assert f["thd_db"] == pytest.approx(want, abs=0.01)
    assert set(k for k in f if k.startswith("h") and k.endswith("_dbc")) == \
        {f"h{k}_dbc" for k in range(lo, hi + 1)}
    short = 10 * math.log10(sum(10 ** (-60.0 / 10) for _ in range(lo, hi)))
    assert abs(f["thd_db"] - short) > 0.5


def test_sample_instants_are_in_phase_1(inputs):
    """The samples fall at the end of phase 1 (clk high), the phase in which the output is held
    (specification 4.1: at the end of the phase in which the output is valid): inside the clock's
    high part, after its rising edge, before its falling edge."""
    c = inputs["ctx"]
    fig = synth.figures_module()
    ts = fig.sample_times(c)
    per, th = c["period_ns"] * 1e-9, c["t_hold_us"] * 1e-6
    phase = ((ts - th) % per) / per
    rise = (c["edge_ns"] + c["clk_low_ns"]) / c["period_ns"]     # clk back high
    assert len(ts) == c["n_clocks"] - 1
    assert all(rise + 0.01 < p < 1.0 for p in phase), (min(phase), max(phase))
    i0, t_win = fig.window(c)
    assert i0 == c["n_settle"] and t_win == ts[i0] and i0 + c["n_window"] == len(ts)


def test_rendered_thd_bench_uses_the_conditions(inputs):
    """The thd bench as rendered: its clock at the 625 ns period, Vref = refp - refn = 0.4 V / k0,
    the supply at the specification's 1.2 V, the temperature 27 C."""
    c = inputs["ctx"]
    ctx = bench.corner_context(synth.sizing(), kit.TYPICAL, "schematic", "/nonexistent/biquad.spice",
                               {"ota": "/nonexistent/ota.spice", "seq": "/nonexistent/seq.so"})
    lines = [ln.strip() for ln in bench.render("biquad", "thd", ctx).splitlines()]
    clk = [ln for ln in lines if ln.startswith("Vclk ")]
    assert len(clk) == 1
    fields = clk[0].split("PULSE(")[1].rstrip(")").split()
    assert fields[-1] == f"{c['period_ns']}n" and float(fields[-1][:-1]) == pytest.approx(625.0, rel=REL)
    v = {ln.split()[0]: float(ln.split()[3]) for ln in lines
         if ln.split() and ln.split()[0] in ("Vrp", "Vrn", "Vdd", "Vcm")}
    assert v["Vrp"] - v["Vrn"] == pytest.approx(0.4 / c["k0"], rel=1e-8)
    assert v["Vdd"] == 1.2 and v["Vcm"] == 0.6
    assert ".temp 27" in lines
