"""Planted faults: copy the repository, apply a block's fault patch (listed in
blocks/<b>/faults.yaml, read by oxstep.faults), run the flow steps in the copy and compare each
step's exit status and report with what the fault must cause.

A patch is a deliberate test bug: it is applied to a copy, never to the product. A fault counts as
caught only when its failing step exits 1 for the planted reason (oxstep.faults judges the step's
report); a crash, a missing tool or a missing report is 'not caught'."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from oxstep import faults, kit  # noqa: E402


def repo_files():
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=REPO,
                         check=True, stdout=subprocess.PIPE).stdout.decode()
    return [f for f in out.split("\0") if f]


def copy_repo(dest):
    dest = Path(dest)
    for rel in repo_files():
        src = REPO / rel
        if not src.is_file():
            continue
        tgt = dest / rel
        tgt.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, tgt)
    return dest


def apply_patch(copy, patch):
    patch = Path(patch)
    text = patch.read_text()
    head = "\n".join(text.splitlines()[:3]).lower()
    if "deliberate test bug" not in head:
        raise ValueError(f"{patch.name}: its first lines must say it is a deliberate test bug")
    proc = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply:\n{proc.stdout}")
    return proc.stdout


def run_step(copy, block, step, extra=(), jobs=1):
    env = dict(os.environ)
    env["OXSTEP_BUILD"] = str(Path(copy) / "build")
    env["PDK"] = kit.KIT
    env.pop("PYTHONPATH", None)
    env.pop("OXSTEP_BLOCKS", None)
    cmd = [sys.executable, "-m", "oxstep", step, "--block", block, "--form", "short",
           "--jobs", str(jobs), *extra]
    proc = subprocess.run(cmd, cwd=copy, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    (Path(copy) / "build").mkdir(exist_ok=True)
    (Path(copy) / "build" / f"step-{block}-{step}.out").write_text(proc.stdout)
    return proc.returncode, proc.stdout


def read_report(copy, block, step):
    """(state, report) of the JSON verdict a step wrote in the copy's build folder: state
    'written' (report read), 'missing' or 'garbled' (report None)."""
    rel = faults.REPORTS.get(step)
    f = Path(copy) / "build" / block / rel if rel else None
    if f is None or not f.is_file():
        return "missing", None
    try:
        return "written", json.loads(f.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        return "garbled", None


def bench_retries(copy, block, source):
    """[{corner, bench, attempts}] of the result files in the copy whose benches ran more than
    once; a garbled result file is listed as such."""
    out = []
    for f in sorted((Path(copy) / "build" / block / "results" / source).glob("*.json")):
        try:
            att = (json.loads(f.read_text()).get("run") or {}).get("attempts") or {}
        except (json.JSONDecodeError, AttributeError):
            out.append({"corner": f.stem, "bench": None, "attempts": "result file garbled"})
            continue
        for b, lst in sorted(att.items()):
            if isinstance(lst, list) and len(lst) > 1:
                out.append({"corner": f.stem, "bench": b, "attempts": lst})
    return out


def plant(block, fault_id, entry, workdir, jobs=1, extra_patches=(), record_root=None):
    """Plant one fault of a block's list in a fresh copy and run its steps. extra_patches (test
    bugs of their own, such as a crashing LVS) are applied after the fault's patch. Returns the
    record, also written to <record_root or the build root>/faults/<block>/<id>.json."""
    copy = copy_repo(Path(workdir) / f"{block}-{fault_id}")
    patch = REPO / entry["patch"]
    apply_patch(copy, patch)
    for extra in extra_patches:
        apply_patch(copy, extra)
    steps = []
    for st in entry["steps"]:
        # a setup step may be of another block whose files this block's steps need (its uses)
        of = st.get("block", block)
        rc, out = run_step(copy, of, st["step"], st.get("args", []), jobs)
        item = {"step": st["step"], "args": list(st.get("args", [])), "must": st["must"], "exit": rc}
        if of != block:
            item["block"] = of
        if st["must"] in ("fail", "refuses"):
            ok = rc == 1
            if st["must"] == "fail":
                state, rep = read_report(copy, block, st["step"])
                met, note = faults.judge_reason(st["reason"], rep,
                                                {"build": Path(copy) / "build", "block": block})
                item["reason"] = {"wanted": st["reason"], "met": met, "note": note}
                # the named check's report, for judging a known miss (faults.known_miss_verdict)
                item.update(report_state=state, report=rep)
                ok = ok and met
        else:
            ok = rc == 0
        item.update(as_expected=ok, tail=out[-1500:])
        if st["step"] in ("sim", "pexsim"):
            # every bench that ran again after a timestep collapse, shown in the record (a
            # collapse is never a catch: it fails the setup step when the last attempt fails too)
            item["retries"] = bench_retries(copy, of, "schematic" if st["step"] == "sim"
                                            else "extracted")
        steps.append(item)
        if not ok and st["must"] == "setup":
            break
    caught = all(s["as_expected"] for s in steps) and len(steps) == len(entry["steps"])
    record = {"id": fault_id, "block": block, "patch": entry["patch"],
              "patch_sha256": kit.sha256(patch),
              "extra_patches": [str(Path(p).relative_to(REPO)) for p in extra_patches],
              "caught": caught,
              "check": ", ".join(s["step"] for s in steps if s["must"] == "fail"),
              "also_refused_by": [s["step"] for s in steps if s["must"] == "refuses"],
              "steps": steps}
    if record_root is not False:
        path = faults.record_path(block, fault_id, record_root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1))
    return record
