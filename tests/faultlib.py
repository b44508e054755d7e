"""Planted faults: copy the repository, apply a patch from tests/cases/faults/, run flow steps
in the copy and compare each step's exit status with what the fault must cause.

A patch is a deliberate test bug: it is applied to a copy, never to the product."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
FAULTS = REPO / "tests" / "cases" / "faults"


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
    text = Path(patch).read_text()
    head = "\n".join(text.splitlines()[:3]).lower()
    if "deliberate test bug" not in head:
        raise ValueError(f"{patch.name}: its first lines must say it is a deliberate test bug")
    proc = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply:\n{proc.stdout}")
    return proc.stdout


def run_step(copy, step, extra=(), jobs=1):
    env = dict(os.environ)
    env["OXSTEP_BUILD"] = str(Path(copy) / "build")
    env["PDK"] = "ihp-sg13g2"
    env.pop("PYTHONPATH", None)
    cmd = [sys.executable, "-m", "oxstep", step, "--block", "ota", "--form", "short",
           "--jobs", str(jobs), *extra]
    proc = subprocess.run(cmd, cwd=copy, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    (Path(copy) / "build").mkdir(exist_ok=True)
    (Path(copy) / "build" / f"step-{step}.out").write_text(proc.stdout)
    return proc.returncode, proc.stdout


def report(copy, step):
    """The JSON verdict a step wrote in the copy's build folder (None if absent)."""
    path = {"drc": "drc/drc.json", "lvs": "lvs/lvs.json", "check": "check.json"}.get(step)
    f = Path(copy) / "build" / "ota" / path if path else None
    if f is None or not f.is_file():
        return None
    return json.loads(f.read_text())


def plant(fault_id, patch_name, plan, workdir, jobs=1):
    """plan: list of (step, extra_args, must, why) with must in {'pass', 'fail', 'refuses', 'setup'}.
    'fail' marks the check the specification names; 'refuses' a step before it that also exits 1
    on the fault (listed in the record, not counted as the named check).
    'setup' steps must pass (they build inputs); a 'fail' step must exit 1 (a judged failure, not
    a broken input) and, unless why is None, why(report) must be true of the report it wrote: the
    fault is caught for the reason it was planted. Returns the record written to build/faults/<id>.json."""
    copy = copy_repo(Path(workdir) / fault_id)
    apply_patch(copy, FAULTS / patch_name)
    steps = []
    for step, extra, must, why in plan:
        rc, out = run_step(copy, step, extra, jobs)
        rep = report(copy, step)
        if must in ("fail", "refuses"):
            ok = rc == 1 and (why is None or (rep is not None and bool(why(rep))))
        else:
            ok = rc == 0
        steps.append({"step": step, "args": list(extra), "must": must, "exit": rc, "as_expected": ok,
                      "tail": out[-1500:]})
        if not ok and must == "setup":
            break
    caught = all(s["as_expected"] for s in steps) and len(steps) == len(plan)
    record = {"id": fault_id, "patch": patch_name, "caught": caught,
              "check": ", ".join(s["step"] for s in steps if s["must"] == "fail"),
              "also_refused_by": [s["step"] for s in steps if s["must"] == "refuses"],
              "steps": steps}
    root = Path(os.environ.get("OXSTEP_BUILD") or REPO / "build")
    (root / "faults").mkdir(parents=True, exist_ok=True)
    (root / "faults" / f"{fault_id}.json").write_text(json.dumps(record, indent=1))
    return record
