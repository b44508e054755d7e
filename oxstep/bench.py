"""Sim and pexsim steps: render every bench of a block for each corner, run them (one ngspice thread
each, at most `jobs` at once), compute figures and their cross-checks, write
build/<b>/results/<source>/<corner>.json. Returns non-zero when any bench fails to run or any result
is missing. It does not judge limits (oxstep.check does).

A block provides blocks/<b>/benches/*.cir.j2 and, in blocks/<b>/sizing.py, `bench_context()` (template
values); its figures and cross-checks are computed here by `figures_<block>()`.
"""
import concurrent.futures as cf
import json
import math
import os
import sys
import time
import traceback
from pathlib import Path

import jinja2

from . import kit, measure, spice
from .netlist import block_dir, block_info, load_sizing


class BenchError(RuntimeError):
    pass


def bench_names(block):
    d = block_dir(block) / "benches"
    names = sorted(p.name[:-len(".cir.j2")] for p in d.glob("*.cir.j2"))
    if not names:
        raise BenchError(f"no benches in {d}")
    return names


def netlist_path(block, source):
    bdir = kit.build_root() / block
    if source == "schematic":
        p = bdir / f"{block}.spice"
        hint = f"run `python3 -m oxstep netlist --block {block}` first"
    elif source == "extracted":
        p = bdir / "pex" / f"{block}_pex.spice"
        hint = f"run `python3 -m oxstep pex --block {block}` first"
    else:
        raise BenchError(f"unknown source {source!r}")
    if not p.is_file():
        raise BenchError(f"missing netlist {p} ({hint})")
    return p


def render(block, bench, ctx):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(block_dir(block) / "benches")),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        return env.get_template(f"{bench}.cir.j2").render(**ctx)
    except jinja2.TemplateNotFound:
        raise BenchError(f"missing bench template {bench}.cir.j2") from None


def corner_context(sizing, corner, source, netlist):
    ctx = dict(sizing.bench_context())
    ctx.update(mos=corner[0], cap=corner[1], res=corner[2], corner_name=kit.corner_name(corner),
               source=source, netlist=str(netlist))
    return ctx


def run_one(block, bench, ctx, run_dir):
    deck = render(block, bench, ctx)
    t0 = time.time()
    res = spice.run_deck(deck, run_dir, name=bench)
    return {"results": res, "run_dir": str(run_dir), "seconds": round(time.time() - t0, 2)}


def step(block, source="schematic", form="short", jobs=1, only=None, **opts):
    """only: optional list of corner names (a subset of the form's corners) for quick runs."""
    try:
        sizing = load_sizing(block)
        block_info(block)
        netlist = netlist_path(block, source)
        benches = bench_names(block)
        corners = kit.corners(form)
        if only:
            names = [kit.corner_name(c) for c in corners]
            missing = [c for c in only if c not in names]
            if missing:
                raise BenchError(f"corners not in form {form}: {missing}")
            corners = [c for c in corners if kit.corner_name(c) in only]
        fig_fn = getattr(sys.modules[__name__], f"figures_{block}", None)
        if fig_fn is None:
            raise BenchError(f"no figure function for block {block}")
        kit.need_tool("ngspice")
        kit.pdk_root()
    except (BenchError, kit.KitError, Exception) as exc:  # anything missing fails the step
        print(f"sim: FAIL {block} {source}: {exc}")
        return 1
    jobs = max(1, int(jobs or 1))
    from .datasheet import git_commit
    run_of = {"command": f"python3 -m oxstep {'sim' if source == 'schematic' else 'pexsim'} "
                         f"--block {block} --form {form} --jobs {jobs}",
              "commit": git_commit(),
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    sim_root = kit.build_root() / block / "sim" / source
    res_root = kit.build_root() / block / "results" / source
    res_root.mkdir(parents=True, exist_ok=True)
    tasks = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners:
            cname = kit.corner_name(corner)
            ctx = corner_context(sizing, corner, source, netlist)
            for b in benches:
                run_dir = sim_root / cname / b
                tasks[(cname, b)] = pool.submit(run_one, block, b, ctx, run_dir)
        outcomes = {}
        for key, fut in tasks.items():
            try:
                outcomes[key] = fut.result()
            except Exception as exc:
                outcomes[key] = exc
    failed = 0
    for corner in corners:
        cname = kit.corner_name(corner)
        out_file = res_root / f"{cname}.json"
        if out_file.exists():
            out_file.unlink()
        runs = {b: outcomes[(cname, b)] for b in benches}
        errors = {b: str(r) for b, r in runs.items() if isinstance(r, Exception)}
        if errors:
            for b, e in errors.items():
                print(f"sim: FAIL {block} {source} {cname} {b}: {e}")
            failed += 1
            continue
        try:
            figures, cross = fig_fn(sizing, runs)
        except Exception as exc:
            print(f"sim: FAIL {block} {source} {cname}: figures: {exc}")
            traceback.print_exc()
            failed += 1
            continue
        bad = [k for k, v in list(figures.items()) + list(cross.items())
               if not (isinstance(v, float) and math.isfinite(v))]
        if bad:
            print(f"sim: FAIL {block} {source} {cname}: non-finite results {bad}")
            failed += 1
            continue
        doc = {"block": block, "source": source, "corner": cname, "figures": figures,
               "crosscheck": cross,
               "run": {**run_of, "benches": benches, "corner": cname, "source": source,
                       "netlist": os.path.relpath(netlist, kit.build_root().parent)
                       if kit.build_root().parent in netlist.parents else str(netlist),
                       "form": form,
                       "run_dirs": {b: runs[b]["run_dir"] for b in benches},
                       "seconds": {b: runs[b]["seconds"] for b in benches},
                       "raw": {b: runs[b]["results"] for b in benches}}}
        out_file.write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
        print(f"sim: {block} {source} {cname}: " +
              ", ".join(f"{k}={v:.4g}" for k, v in sorted(figures.items())))
    if failed:
        print(f"sim: {failed} of {len(corners)} corners failed")
        return 1
    return 0


# ------------------------------------------------------------------ the OTA's figures
def cmfb_settle_predicted_us(devices, c):
    """CMFB settling computed from the capacitors alone: each phase 2 shares the sense capacitor
    C2's error with the refresh capacitor C1, leaving r = C2 / (C1 + C2) of it; the output common
    mode is within tol after n = ceil(ln(e0 / tol) / ln(1 / r)) periods, read at the sample of
    period n (end of its phase 1)."""
    area = {}
    for d in devices:
        if d["kind"] == "cmim" and d["group"] in ("cmfb_c1", "cmfb_c2"):
            area.setdefault(d["group"], set()).add(round(d["w_um"] * d["l_um"], 6))
    if set(area) != {"cmfb_c1", "cmfb_c2"} or any(len(v) != 1 for v in area.values()):
        raise measure.MeasureError(f"CMFB capacitors not found as one C1 and one C2 size: {area}")
    c1, c2 = area["cmfb_c1"].pop(), area["cmfb_c2"].pop()
    r = c2 / (c1 + c2)
    n = math.ceil(math.log(c["cmfb_step_v"] / c["cmfb_tol_v"]) / math.log(1 / r) - 1e-12)
    return (c["t_sample_ns"] + n * c["period_ns"]) * 1e-3


def figures_ota(sizing, runs):
    """(figures, crosscheck) from the OTA's five bench runs; see blocks/ota/datasheet.yaml."""
    c = sizing.bench_context()
    fig, cross = {}, {}
    # -- ac: gain, UGF, PM; incremental gain against output level
    ac = runs["ac"]["results"]
    # the bench's DC loop holds the output common mode at vcm: anything else is a failed
    # operating point, never a result
    for b in ("ac", "supply"):
        vo = runs[b]["results"]["vocm_op"]
        if abs(vo - c["vcm"]) > c["op_cm_tol_v"]:
            raise measure.MeasureError(f"{b}: operating point has output common mode {vo:.4g} V, "
                                       f"not vcm {c['vcm']} V")
    fig["dc_gain_db"] = ac["dc_gain_db"]
    fig["ugf_mhz"] = ac["ugf_mhz"]
    fig["phase_margin_deg"] = ac["phase_margin_deg"]
    n = len(c["swing_targets"])
    vods = [ac[f"swvod_{i}"] for i in range(n)]
    gains = [ac[f"swgain_{i}"] for i in range(n)]
    fig["swing_vpk_diff"] = measure.swing_from_points(vods, gains, c["swing_drop_db"])
    # -- dc sweep: gain and swing by the second route
    dc = measure.load_wrdata(Path(runs["dc"]["run_dir"]) / "dc.dat", ["vod", "vocm"])
    cross["dc_gain_db"] = measure.gain_at_zero(dc["x"], dc["vod"])
    cross["swing_vpk_diff"] = measure.swing_from_sweep(dc["x"], dc["vod"], c["swing_drop_db"])
    # -- step: settling and slew of the large steps; poles of the small step
    st = measure.load_wrdata(Path(runs["step"]["run_dir"]) / "step.dat", ["vod", "vocm", "phi1"])
    t, vod = st["x"], st["vod"]
    ns = 1e-9
    settle, slew = [], []
    for (t0, t1) in c["step_windows_ns"][:2]:
        ts, _ = measure.settling_time(t, vod, t0 * ns, t1 * ns, c["settle_tol"], c["final_span_ns"] * ns)
        settle.append(ts / ns)
        slew.append(measure.slew_rate(t, vod, t0 * ns, (t0 + c["slew_span_ns"]) * ns,
                                      c["slew_window_ns"] * ns) / 1e6)
    fig["settling_ns"] = measure.largest(settle)
    fig["slew_v_per_us"] = measure.smallest(slew)
    # loop bench: small steps in ideal feedback at unity and at beta; two poles each (Prony)
    tl0 = (c["loop_t_step_ns"] + c["t_edge_ns"] + c["prony_skip_ns"]) * ns
    tl1 = c["loop_tstop_ns"] * ns
    res = {}
    for k, b in (("loop1", 1.0), ("loopb", c["beta"])):   # loop1: beta = 1 - C_in,OTA/5 pF
        lp = measure.load_wrdata(Path(runs[k]["run_dir"]) / f"{k}.dat", ["vod", "vocm"])
        vf = measure.final_value(lp["x"], lp["vod"], tl1, c["loop_final_ns"] * ns)
        poles = measure.prony2(lp["x"], vf - lp["vod"], tl0, tl0 + c["loop_prony_span_ns"] * ns,
                               c["loop_prony_dt_ns"] * ns)
        res[k] = measure.loop_from_poles(poles, b)
    cross["ugf_mhz"] = res["loop1"][0] / 1e6
    cross["phase_margin_deg"] = res["loop1"][1]
    fig["pm_beta_deg"] = ac["pm_beta_deg"]
    cross["pm_beta_deg"] = res["loopb"][2]
    # settling predicted from the AC loop-gain crossover (linear settling only)
    cross["settling_ns"] = math.log(1 / c["settle_tol"]) / (2 * math.pi * ac["f_beta_mhz"] * 1e6) / ns
    cross["slew_v_per_us"] = c["slew_predicted_v_per_us"]
    # -- common mode: CMFB bench (from an initial error) and supply bench (from balance)
    cm = measure.load_wrdata(Path(runs["cmfb"]["run_dir"]) / "cmfb.dat", ["vocm", "phi1"])
    tend = cm["x"][-1]
    fig["cm_error_mv"] = measure.max_abs_dev(cm["x"], cm["vocm"], c["vcm"], tend - c["period_ns"] * ns,
                                             tend) * 1e3
    times = [(k * c["period_ns"] + c["t_sample_ns"]) * ns for k in range(c["cmfb_periods"])]
    samples = measure.sample_at(cm["x"], cm["vocm"], times)
    fig["cmfb_settle_us"] = measure.settle_of_samples(times, samples, c["cmfb_tol_v"]) / 1e-6
    cross["cmfb_settle_us"] = cmfb_settle_predicted_us(sizing.devices(), c)
    sp = measure.load_wrdata(Path(runs["supply"]["run_dir"]) / "supply.dat", ["vocm", "phi1"])
    tend = sp["x"][-1]
    cross["cm_error_mv"] = measure.max_abs_dev(sp["x"], sp["vocm"], c["vcm"],
                                               tend - c["period_ns"] * ns, tend) * 1e3
    su = runs["supply"]["results"]
    fig["supply_current_ua"] = su["supply_current_ua"]
    cross["supply_current_ua"] = su["supply_current_tran_ua"]
    return ({k: float(v) for k, v in fig.items()}, {k: float(v) for k, v in cross.items()})
