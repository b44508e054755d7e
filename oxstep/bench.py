"""Sim and pexsim steps: render every bench of a block for each corner, run them (one ngspice thread
each, at most `jobs` at once), compute figures and their cross-checks, write
build/<b>/results/<source>/<corner>.json. Returns non-zero when any bench fails to run or any result
is missing. It does not judge limits (oxstep.check does).

A block provides blocks/<b>/benches/*.cir.j2, in blocks/<b>/sizing.py `bench_context()` (template
values), and in blocks/<b>/figures.py `figures(sizing, runs[, corner]) -> (figures, crosscheck)`,
which turns the runs' RESULT values and waveform files into its figures and their independent
cross-checks (`corner`, the (mos, cap, res) names, for a cross-check computed per corner).
Each result file names the netlist it simulated with its SHA-256 (the check refuses results of
another netlist).
"""
import concurrent.futures as cf
import json
import math
import os
import time
import traceback
from pathlib import Path

import jinja2

from . import kit, spice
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
    """The block's netlist of that source; for an RTL block (block.yaml kind: rtl) its Verilator
    model for d_cosim (build/<b>/<top>.so, the same for both sources)."""
    bdir = kit.build_root() / block
    info = block_info(block)
    if info.get("kind") == "rtl":
        p = bdir / f"{info.get('top', block)}.so"
        if not p.is_file():
            raise BenchError(f"missing model {p} (run `python3 -m oxstep cosim --block {block}` first)")
        return p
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


def used_netlists(block, source):
    """{other block: its netlist of this source} for the blocks that block.yaml `uses:` names (a
    bench that instantiates another block, e.g. a bias source); BenchError when one is missing."""
    uses = block_info(block).get("uses") or []
    if not isinstance(uses, list) or not all(isinstance(b, str) for b in uses):
        raise BenchError(f"blocks/{block}/block.yaml: uses is not a list of blocks")
    return {b: netlist_path(b, source) for b in uses}


def corner_context(sizing, corner, source, netlist, used=None, form="full"):
    """The bench's template values: sizing.bench_context(form) when it takes a form, else
    sizing.bench_context(); then the corner, source and netlists."""
    import inspect
    takes_form = "form" in inspect.signature(sizing.bench_context).parameters
    ctx = dict(sizing.bench_context(form) if takes_form else sizing.bench_context())
    ctx.update(mos=corner[0], cap=corner[1], res=corner[2], corner_name=kit.corner_name(corner),
               source=source, netlist=str(netlist),
               used_netlists={b: str(p) for b, p in (used or {}).items()})
    return ctx


def call_figures(fig_fn, sizing, runs, corner, form="full", source="schematic"):
    """(figures, crosscheck, notes) of figures(sizing, runs[, corner=(mos, cap, res)][, form=...]):
    the corner when the block's function takes it (a cross-check computed for that corner), the
    form when it takes it (a bench whose window or length differs by form), the netlist source
    when it takes it (a bench that follows nodes by name: the extracted netlist names only the
    labelled ones). A function may return
    a third mapping, notes: values reported beside the figures (never judged); {} otherwise."""
    import inspect
    params = inspect.signature(fig_fn).parameters
    kw = {}
    if "corner" in params:
        kw["corner"] = tuple(corner)
    if "form" in params:
        kw["form"] = form
    if "source" in params:
        kw["source"] = source
    out = fig_fn(sizing, runs, **kw)
    if not isinstance(out, tuple) or len(out) not in (2, 3):
        raise BenchError("figures() must return (figures, crosscheck) or (figures, crosscheck, notes)")
    return out if len(out) == 3 else (out[0], out[1], {})


def bench_runs_at(sizing, bench, corner, form="full"):
    """A bench runs at every corner unless sizing.BENCH_CORNERS restricts it: 'typical' (the
    typical corner only) or 'typical, full form' (the typical corner of the full form only: a
    long bench that `make` runs and CI's short form leaves out, e.g. a power-up from the all-zero
    state). The datasheet's figure says the same (corners: typical; forms: [full])."""
    only = getattr(sizing, "BENCH_CORNERS", {}).get(bench)
    if only is None:
        return True
    if only not in ("typical", "typical, full form"):
        raise BenchError(f"BENCH_CORNERS[{bench!r}] = {only!r}: 'typical' or 'typical, full form'")
    if only == "typical, full form" and form != "full":
        return False
    return tuple(corner) == kit.TYPICAL


TIMESTEP_COLLAPSE = "timestep too small"


def run_one(block, bench, ctx, run_dir, retries=()):
    """Run one bench. retries: a fixed list of context overrides (sizing.BENCH_RETRIES[bench],
    e.g. another step cap) tried in order, each in a run folder of its own, only when ngspice's
    timestep collapsed ("Timestep too small"); any other failure, or the last attempt's, fails.
    The result names every attempt and the one whose figures count."""
    attempts = []
    for i, over in enumerate([{}] + list(retries)):
        rdir = Path(run_dir) if i == 0 else Path(f"{run_dir}_retry{i}")
        deck = render(block, bench, {**ctx, **over})
        t0 = time.time()
        try:
            res = spice.run_deck(deck, rdir, name=bench)
        except spice.SpiceError as exc:
            attempts.append({"run_dir": str(rdir), "override": over, "error": str(exc)})
            if TIMESTEP_COLLAPSE not in str(exc).lower() or i == len(retries):
                raise spice.SpiceError(f"{exc}" + (f" (after {i} retries: "
                                       f"{[a['override'] for a in attempts[1:]]})" if i else ""))
            continue
        attempts.append({"run_dir": str(rdir), "override": over, "error": None})
        return {"results": res, "run_dir": str(rdir), "seconds": round(time.time() - t0, 2),
                "attempts": attempts}


def step(block, source="schematic", form="short", jobs=1, only=None, **opts):
    """only: optional list of corner names (a subset of the form's corners) for quick runs."""
    try:
        sizing = load_sizing(block)
        block_info(block)
        netlist = netlist_path(block, source)
        used = used_netlists(block, source)
        benches = bench_names(block)
        corners = kit.corners(form)
        if only:
            names = [kit.corner_name(c) for c in corners]
            missing = [c for c in only if c not in names]
            if missing:
                raise BenchError(f"corners not in form {form}: {missing}")
            corners = [c for c in corners if kit.corner_name(c) in only]
        fig_fn = getattr(kit.load_block_module(block, "figures"), "figures", None)
        if fig_fn is None:
            raise BenchError(f"blocks/{block}/figures.py has no figures(sizing, runs)")
        netlist_sha = kit.sha256(netlist)
        used_sha = {b: kit.sha256(p) for b, p in used.items()}
        kit.need_tool("ngspice")
        kit.pdk_root()
    except (BenchError, kit.KitError, Exception) as exc:  # anything missing fails the step
        print(f"sim: FAIL {block} {source}: {exc}")
        return 1
    jobs = max(1, int(jobs or 1))
    from .datasheet import git_commit
    run_of = {"command": f"python3 -m oxstep {'sim' if source == 'schematic' else 'pexsim'} "
                         f"--block {block} --form {form} --jobs {jobs}"
                         + (f" --corners {','.join(only)}" if only else ""),
              "commit": git_commit(),
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    sim_root = kit.build_root() / block / "sim" / source
    res_root = kit.build_root() / block / "results" / source
    res_root.mkdir(parents=True, exist_ok=True)
    tasks = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners:
            cname = kit.corner_name(corner)
            ctx = corner_context(sizing, corner, source, netlist, used, form)
            for b in benches:
                if not bench_runs_at(sizing, b, corner, form):
                    continue
                run_dir = sim_root / cname / b
                retries = getattr(sizing, "BENCH_RETRIES", {}).get(b, ())
                tasks[(cname, b)] = pool.submit(run_one, block, b, ctx, run_dir, retries)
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
        runs = {b: outcomes[(cname, b)] for b in benches if (cname, b) in outcomes}
        errors = {b: str(r) for b, r in runs.items() if isinstance(r, Exception)}
        if errors:
            for b, e in errors.items():
                print(f"sim: FAIL {block} {source} {cname} {b}: {e}")
            failed += 1
            continue
        try:
            figures, cross, notes = call_figures(fig_fn, sizing, runs, corner, form, source)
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
               "crosscheck": cross, "notes": notes,
               "run": {**run_of, "benches": benches, "corner": cname, "source": source,
                       "netlist": os.path.relpath(netlist, kit.build_root().parent)
                       if kit.build_root().parent in netlist.parents else str(netlist),
                       "netlist_sha256": netlist_sha,
                       "uses": {b: {"netlist": str(used[b]), "netlist_sha256": used_sha[b]}
                                for b in sorted(used)},
                       "form": form,
                       "run_dirs": {b: runs[b]["run_dir"] for b in runs},
                       "seconds": {b: runs[b]["seconds"] for b in runs},
                       "raw": {b: runs[b]["results"] for b in runs},
                       "attempts": {b: runs[b]["attempts"] for b in runs
                                    if len(runs[b].get("attempts", [])) > 1}}}
        out_file.write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
        print(f"sim: {block} {source} {cname}: " +
              ", ".join(f"{k}={v:.4g}" for k, v in sorted(figures.items())))
    if failed:
        print(f"sim: {failed} of {len(corners)} corners failed")
        return 1
    return 0
