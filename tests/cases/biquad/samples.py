"""Per-clock samples of B3's tone bench, written here for tests/test_biquad_forms.py and
tests/test_biquad_retry.py (inputs the project writes itself: the differential output sampled as
blocks/biquad/figures.py samples it, from the project's own ngspice runs).

  python3 tests/cases/biquad/samples.py forms SHORT_BUILD FULL_BUILD
      the short and full forms' thd runs at the three CI corners, from two build folders
      (`python3 -m oxstep sim --block biquad --form short`, and `--form full --corners <the three>`
      with OXSTEP_BUILD=FULL_BUILD): forms/<corner>_<form>.txt and forms/runs.yaml; a build
      given as - keeps that form's samples written before
  python3 tests/cases/biquad/samples.py retry CORNER CAP [CAP ...]
      renders the short form's thd deck at CORNER with each step cap (ns), runs it (one ngspice
      thread each, in build/samples-retry/), writes retry/<corner>_<cap>ns.txt and retry/runs.yaml
Each runs.yaml names the run: command, commit, corner, form, step cap, settle clocks, window."""
import concurrent.futures as cf
import sys
import time
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent.parent
sys.path.insert(0, str(REPO))
from oxstep import bench, kit, spice, tone  # noqa: E402
from oxstep.datasheet import git_commit  # noqa: E402
from oxstep.netlist import load_sizing  # noqa: E402

BLOCK = "biquad"


def samples_of(run_dir, ctx):
    fig = kit.load_block_module(BLOCK, "figures")
    d = fig.load_thd({"run_dir": str(run_dir)})
    return tone.samples_at(d["x"], d["vp"] - d["vn"], fig.sample_times(ctx))


def write(folder, name, x, meta, index):
    tone.write_sample_file(folder / f"{name}.txt", {"v2": x})
    index[name] = meta


def forms(short_build, full_build):
    sz = load_sizing(BLOCK)
    old = HERE / "forms" / "runs.yaml"
    index = yaml.safe_load(old.read_text()) if old.is_file() else {}
    for corner in kit.corners("short"):
        cname = kit.corner_name(corner)
        for form, build in (("short", short_build), ("full", full_build)):
            if build == "-":        # this form's samples kept as written before
                if f"{cname}_{form}" not in index:
                    raise SystemExit(f"no earlier {cname}_{form} samples to keep")
                continue
            res = yaml.safe_load((Path(build) / BLOCK / "results" / "schematic" / f"{cname}.json")
                                 .read_text())
            run = res["run"]
            ctx = sz.bench_context(form)
            att = (run.get("attempts") or {}).get("thd") or [{"override": {}}]
            tmax = (att[-1].get("override") or {}).get("tmax_ns", ctx["tmax_ns"])
            write(HERE / "forms", f"{cname}_{form}", samples_of(run["run_dirs"]["thd"], ctx),
                  {"corner": cname, "form": form, "command": run["command"],
                   "commit": run["commit"], "date": run["date"], "tmax_ns": tmax,
                   "settle_clocks": ctx["n_settle"], "window_samples": ctx["n_window"],
                   "attempts": len(att)}, index)
    (HERE / "forms" / "runs.yaml").write_text(yaml.safe_dump(index, sort_keys=True))


def retry(corner_name, caps):
    sz = load_sizing(BLOCK)
    corner = kit.parse_corner(corner_name)
    net = bench.netlist_path(BLOCK, "schematic")
    used = bench.used_netlists(BLOCK, "schematic")
    ctx = bench.corner_context(sz, corner, "schematic", net, used, form="short")
    root = kit.build_root() / "samples-retry"
    path = HERE / "retry" / "runs.yaml"
    index = yaml.safe_load(path.read_text()) if path.is_file() else {}
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())

    def one(cap):
        rd = root / f"{corner_name}_{cap:g}ns"
        spice.run_deck(bench.render(BLOCK, "thd", {**ctx, "tmax_ns": cap}), rd, name="thd")
        return cap, rd
    with cf.ThreadPoolExecutor(max_workers=len(caps)) as pool:
        for cap, rd in pool.map(one, caps):
            write(HERE / "retry", f"{corner_name}_{cap:g}ns", samples_of(rd, ctx),
                  {"corner": corner_name, "form": "short", "tmax_ns": cap,
                   "command": f"python3 tests/cases/biquad/samples.py retry {corner_name} "
                              + " ".join(f"{c:g}" for c in caps),
                   "commit": git_commit(), "date": when, "settle_clocks": ctx["n_settle"],
                   "window_samples": ctx["n_window"]}, index)
    path.write_text(yaml.safe_dump(index, sort_keys=True))


if __name__ == "__main__":
    if sys.argv[1] == "forms":
        forms(sys.argv[2], sys.argv[3])
    elif sys.argv[1] == "retry":
        retry(sys.argv[2], [float(c) for c in sys.argv[3:]])
    else:
        sys.exit(__doc__)
