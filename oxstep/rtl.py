"""RTL steps of a digital block (block.yaml `kind: rtl`, `top`, `rtl: [files]`, `testbench: file`,
`pins` in the top module's port order; files relative to the block folder).

rtl: the block's self-checking testbench with Icarus Verilog, in a fresh build/<b>/rtl/:
    iverilog -g2012 -o tb.vvp <rtl files> <testbench>;  vvp -n tb.vvp
The testbench prints only `CHECK <name> PASS`, `CHECK <name> FAIL <detail>` (one per check, each
name once) and a last line `TB DONE <n_checks> <n_failed>`. The output is read strictly: an unknown
or blank line, a missing, repeated or non-final TB DONE, counts that disagree with the CHECK lines,
no check at all, a compile error, a non-zero exit, a missing tool or file all fail the step.
Writes build/<b>/rtl/rtl.json {block, top, rtl: {path: sha256}, testbench: {path: sha256},
checks: {name: "pass" | "fail: <detail>"}, n_checks, n_failed, passed, error?}; 0 only when passed.

cosim: the RTL built with Verilator into a shared library for ngspice's d_cosim, through ngspice's
own script, in a fresh build/<b>/cosim/ that holds a copy of the RTL:
    ngspice -b /usr/local/share/ngspice/scripts/vlnggen <rtl files>
The script exits 0 even when Verilator fails, so the step judges the files: the library
<first rtl stem>.so must be there (the folder is fresh, so it is this run's), the log must hold no
Verilator error, and the generated port lists (inputs.h, outputs.h: the order of d_cosim's input
and output vectors) must be block.yaml's pins in order, each port one bit (d_cosim bridges a vector
port MSB first). The generated makefiles and the compile lines of the log must not hold
-march=native. The library is moved into place as build/<b>/<top>.so (a new file, never
rewritten under a running ngspice). Writes build/<b>/cosim/cosim.json
{block, top, rtl: {path: sha256}, so, so_sha256, command, ports, march_native, passed, error?}.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit

VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
CHECK_RE = re.compile(r"^CHECK (\S+) (?:(PASS)|(FAIL) (\S.*))$")
DONE_RE = re.compile(r"^TB DONE (\d+) (\d+)$")
PORT_RE = re.compile(r"^VL_DATA\((\d+),(\w+),(\d+),(\d+)\)$")
MARCH_NATIVE = re.compile(r"-march=native|-mtune=native")


class RtlError(RuntimeError):
    """The RTL, its testbench or their output cannot be trusted."""


def _shown(path):
    """A path as the report shows it: repository-relative when inside the repository."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(kit.REPO))
    except ValueError:
        return str(path)


def rtl_inputs(block):
    """(top, [rtl paths], testbench path, pins) from block.yaml; RtlError or KitError when a field
    or a file is missing."""
    bdir = kit.blocks_dir() / block
    data = kit.read_block_yaml(bdir / "block.yaml")
    if data.get("kind") != "rtl":
        raise RtlError(f"{block}/block.yaml: kind is {data.get('kind')!r}, not rtl")
    top = data.get("top")
    rtl = data.get("rtl")
    tb = data.get("testbench")
    if not isinstance(top, str) or not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise RtlError(f"{block}/block.yaml: no top module name")
    if not isinstance(rtl, list) or not rtl or not all(isinstance(f, str) and f.endswith(".v")
                                                        for f in rtl):
        raise RtlError(f"{block}/block.yaml: rtl is not a list of .v files")
    if not isinstance(tb, str) or not tb:
        raise RtlError(f"{block}/block.yaml: no testbench")
    paths = [bdir / f for f in rtl]
    for p in paths + [bdir / tb]:
        if not p.is_file():
            raise kit.KitError(f"missing {p}")
    return top, paths, bdir / tb, list(data["pins"])


def parse_tb_output(text):
    """(checks {name: "pass" | "fail: detail"}, n_checks, n_failed) of a testbench's output;
    RtlError on anything that is not exactly CHECK lines then one final TB DONE agreeing with them."""
    checks = {}
    done = None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    for i, line in enumerate(lines, 1):
        if done is not None:
            raise RtlError(f"line {i} after TB DONE: {line!r}")
        m = CHECK_RE.match(line)
        if m:
            name = m.group(1)
            if name in checks:
                raise RtlError(f"check {name} printed twice")
            checks[name] = "pass" if m.group(2) else f"fail: {m.group(4)}"
            continue
        m = DONE_RE.match(line)
        if m:
            done = (int(m.group(1)), int(m.group(2)))
            continue
        raise RtlError(f"unknown line {i}: {line!r}")
    if done is None:
        raise RtlError("no TB DONE line")
    n_fail = sum(1 for v in checks.values() if v != "pass")
    if done != (len(checks), n_fail):
        raise RtlError(f"TB DONE {done[0]} {done[1]} disagrees with the CHECK lines "
                       f"({len(checks)} checks, {n_fail} failed)")
    if not checks:
        raise RtlError("no check ran")
    return checks, done[0], done[1]


def _run(cmd, cwd, env=None):
    return subprocess.run(cmd, cwd=str(cwd), env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)


def run_rtl(block, run_dir):
    """Compile and run the testbench in run_dir; the report dict (never raises for a failed run)."""
    rep = {"block": block, "top": None, "rtl": {}, "testbench": {}, "checks": {},
           "n_checks": None, "n_failed": None, "passed": False}
    try:
        top, rtl, tb, _pins = rtl_inputs(block)
        rep["top"] = top
        rep["rtl"] = {_shown(p): kit.sha256(p) for p in rtl}
        rep["testbench"] = {_shown(tb): kit.sha256(tb)}
        iverilog, vvp = kit.need_tool("iverilog"), kit.need_tool("vvp")
        cmd = [iverilog, "-g2012", "-o", "tb.vvp"] + [str(p) for p in rtl] + [str(tb)]
        proc = _run(cmd, run_dir)
        (run_dir / "iverilog.out").write_text(proc.stdout)
        rep["compile_messages"] = proc.stdout.strip().splitlines()[:20]
        if proc.returncode != 0:
            raise RtlError(f"iverilog exited {proc.returncode}: "
                           + " | ".join(proc.stdout.strip().splitlines()[:5]))
        if not (run_dir / "tb.vvp").is_file():
            raise RtlError("iverilog wrote no tb.vvp")
        proc = _run([vvp, "-n", "tb.vvp"], run_dir)
        (run_dir / "vvp.out").write_text(proc.stdout)
        if proc.returncode != 0:
            raise RtlError(f"vvp exited {proc.returncode}: "
                           + " | ".join(proc.stdout.strip().splitlines()[-5:]))
        checks, n, nf = parse_tb_output(proc.stdout)
        rep.update(checks=checks, n_checks=n, n_failed=nf, passed=nf == 0)
    except (RtlError, kit.KitError, OSError) as e:
        rep["error"] = str(e)
        rep["passed"] = False
    return rep


def step_rtl(block, **_opts):
    out = kit.fresh_dir(kit.block_build(block) / "rtl")
    rep = run_rtl(block, out)
    (out / "rtl.json").write_text(json.dumps(rep, indent=1) + "\n")
    if rep["passed"]:
        print(f"RTL {block}: {rep['n_checks']} checks pass")
        return 0
    if rep.get("error"):
        print(f"RTL {block}: FAIL: {rep['error']}", file=sys.stderr)
    for name, v in rep["checks"].items():
        if v != "pass":
            print(f"RTL {block}: check {name} {v}", file=sys.stderr)
    if not rep.get("error"):
        print(f"RTL {block}: FAIL: {rep['n_failed']} of {rep['n_checks']} checks failed",
              file=sys.stderr)
    return 1


def read_ports(path):
    """[(name, msb, lsb)] of a port list that vlnggen generated (inputs.h, outputs.h)."""
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"the build wrote no {path.name}")
    ports = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("/*"):
            continue
        m = PORT_RE.match(line)
        if not m:
            raise RtlError(f"{path.name}: unknown line {line!r}")
        ports.append((m.group(2), int(m.group(3)), int(m.group(4))))
    return ports


def judge_build(run_dir, stem, log, pins, rep):
    """The library of a vlnggen build in run_dir; fills rep's flags_checked, march_native and
    ports as it reads them. RtlError when the library is missing, a flag is -march=native, or the
    generated port lists are not pins in order, one bit each."""
    run_dir = Path(run_dir)
    obj = run_dir / f"{stem}_obj_dir"
    so = run_dir / f"{stem}.so"
    if not so.is_file():
        raise RtlError(f"the build wrote no {so.name}; see vlnggen.out")
    # the compile flags: every generated makefile and every compiler line of the log
    mks = sorted(obj.glob("*.mk"))
    if not mks:
        raise RtlError(f"no generated makefiles in {obj.name}")
    compile_lines = [l for l in log.splitlines() if re.match(r"^(c\+\+|g\+\+|gcc|cc|clang)(\s|$)", l)]
    if not compile_lines:
        raise RtlError("no compiler line in the build log")
    found = [m.name for m in mks if MARCH_NATIVE.search(m.read_text())]
    found += ["build log"] if any(MARCH_NATIVE.search(l) for l in compile_lines) else []
    rep["flags_checked"] = [m.name for m in mks] + [f"{len(compile_lines)} compiler lines of the log"]
    rep["march_native"] = bool(found)
    if found:
        raise RtlError(f"-march=native (or -mtune=native) in {found}")
    ins, outs = read_ports(obj / "inputs.h"), read_ports(obj / "outputs.h")
    inouts = read_ports(obj / "inouts.h")
    ports = rep["ports"] = {"inputs": [p[0] for p in ins], "outputs": [p[0] for p in outs],
                            "inouts": [p[0] for p in inouts]}
    wide = [p[0] for p in ins + outs + inouts if p[1:] != (0, 0)]
    if wide:
        raise RtlError(f"ports wider than one bit: {wide} (d_cosim bridges them MSB first)")
    if inouts:
        raise RtlError(f"inout ports {ports['inouts']}: not bridged here")
    if [p[0] for p in ins + outs] != list(pins):
        raise RtlError(f"d_cosim port order {[p[0] for p in ins + outs]} (inputs, then outputs) "
                       f"is not block.yaml's pins {list(pins)}")
    return so


def run_cosim(block, run_dir):
    """Build the shared library in run_dir; (report dict, path of the built library or None)."""
    rep = {"block": block, "top": None, "rtl": {}, "so": None, "so_sha256": None, "command": None,
           "ports": None, "march_native": None, "passed": False}
    try:
        top, rtl, _tb, pins = rtl_inputs(block)
        rep["top"] = top
        rep["rtl"] = {_shown(p): kit.sha256(p) for p in rtl}
        ngspice = kit.need_tool("ngspice")
        for tool in ("verilator", "make", "g++"):
            kit.need_tool(tool)
        if not VLNGGEN.is_file():
            raise kit.KitError(f"missing {VLNGGEN}")
        names = [p.name for p in rtl]
        if len(set(names)) != len(names):
            raise RtlError(f"two RTL files of one name: {names}")
        for p in rtl:
            shutil.copyfile(p, run_dir / p.name)
        cmd = [ngspice, "-b", str(VLNGGEN)] + names
        rep["command"] = " ".join(["ngspice", "-b", str(VLNGGEN)] + names)
        env = dict(os.environ)
        env.update(PDK=kit.KIT, OMP_NUM_THREADS="1")
        tmp = run_dir / ".tmp"
        tmp.mkdir()
        env["TMPDIR"] = str(tmp)
        proc = _run(cmd, run_dir, env)
        log = proc.stdout
        (run_dir / "vlnggen.out").write_text(log)
        if proc.returncode != 0:
            raise RtlError(f"ngspice exited {proc.returncode}; see vlnggen.out")
        errs = [l for l in log.splitlines() if l.startswith("%Error")]
        if errs:
            raise RtlError(f"Verilator: {errs[0]}")
        return rep, judge_build(run_dir, rtl[0].name[:-2], log, pins, rep)
    except (RtlError, kit.KitError, OSError) as e:
        rep["error"] = str(e)
        return rep, None


def step_cosim(block, **_opts):
    bbuild = kit.block_build(block)
    out = kit.fresh_dir(bbuild / "cosim")
    rep, built = run_cosim(block, out)
    if built is not None:
        dest = bbuild / f"{rep['top']}.so"
        # a new file moved into place: a library rewritten in place under a running ngspice that
        # has it loaded crashes that run (seen: signal 11 with no message)
        tmp = dest.with_name(dest.name + ".new")
        shutil.copyfile(built, tmp)
        os.replace(tmp, dest)
        rep.update(so=_shown(dest), so_sha256=kit.sha256(dest), passed=True)
    else:
        stale = bbuild / f"{rep['top']}.so" if rep["top"] else None
        if stale is not None and stale.exists():
            stale.unlink()
    (out / "cosim.json").write_text(json.dumps(rep, indent=1) + "\n")
    if rep["passed"]:
        print(f"COSIM {block}: built {rep['so']} (ports {rep['ports']['inputs']} -> "
              f"{rep['ports']['outputs']})")
        return 0
    print(f"COSIM {block}: FAIL: {rep.get('error')}", file=sys.stderr)
    return 1


def step(block, part=None, **opts):
    """`python3 -m oxstep rtl|cosim`: part names which of the two steps runs."""
    parts = {"rtl": step_rtl, "cosim": step_cosim}
    if part not in parts:
        print(f"oxstep.rtl: unknown part {part!r}", file=sys.stderr)
        return 1
    return parts[part](block, **opts)
