"""B4's RTL gate (oxstep.rtl step_rtl, `python3 -m oxstep rtl`): the Icarus testbench passes on
seq.v with its seven checks; the planted wrong sequence fails it for the named check; a garbled RTL,
a missing testbench, RTL file or tool, a block.yaml that is not an RTL block, and a testbench output
with an unknown, blank, repeated or late line, no TB DONE line or TB DONE counts that disagree with
its CHECK lines all fail it (never pass). The reader of the output (parse_tb_output) and the fault
reason rtl_check_fails are also tested on texts and reports written here. Verilator lints seq.v
with -Wall and no warning. Each run is a copy of the block folder with its own build folder."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from oxstep import faults, kit, rtl

REPO = Path(__file__).resolve().parent.parent
BLOCK = "seq"
CHECKS = {"reset_held_at_step0", "sequence_3_periods", "one_select_per_step", "sign_divide_by_16",
          "frame_one_per_16", "async_reset_mid_period", "restart_after_reset"}
PATCH = REPO / "tests" / "cases" / "faults" / "seq" / "wrong_sequence.patch"


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """The block folder copied to tmp_path/blocks/seq, builds under tmp_path/build."""
    shutil.copytree(REPO / "blocks" / BLOCK, tmp_path / "blocks" / BLOCK)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path / "blocks"))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return tmp_path


def report(copy):
    return json.loads((copy / "build" / BLOCK / "rtl" / "rtl.json").read_text())


def tb_file(copy):
    return copy / "blocks" / BLOCK / "tb" / "seq_tb.v"


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def assert_failed(copy, rc, error_has):
    rep = report(copy)
    assert rc == 1
    assert rep["passed"] is False
    assert error_has in rep.get("error", ""), rep.get("error")
    return rep


# ---------------------------------------------------------------- the testbench on the RTL

def test_testbench_passes_on_the_rtl(copy):
    assert rtl.step_rtl(BLOCK) == 0
    rep = report(copy)
    assert rep["passed"] is True and "error" not in rep
    assert rep["block"] == BLOCK and rep["top"] == "seq"
    assert set(rep["checks"]) == CHECKS and set(rep["checks"].values()) == {"pass"}
    assert rep["n_checks"] == len(CHECKS) and rep["n_failed"] == 0
    rtl_path = copy / "blocks" / BLOCK / "seq.v"
    assert rep["rtl"] == {str(rtl_path.resolve()): kit.sha256(rtl_path)}
    assert rep["testbench"] == {str(tb_file(copy).resolve()): kit.sha256(tb_file(copy))}
    out = (copy / "build" / BLOCK / "rtl" / "vvp.out").read_text().splitlines()
    assert out[-1] == "TB DONE 7 0" and len(out) == 8


def test_command_line_step_passes_on_the_repositorys_block(tmp_path):
    env = dict(os.environ, OXSTEP_BUILD=str(tmp_path / "build"))
    env.pop("OXSTEP_BLOCKS", None)
    proc = subprocess.run([sys.executable, "-m", "oxstep", "rtl", "--block", BLOCK], cwd=REPO,
                          env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    assert "RTL seq: 7 checks pass" in proc.stdout
    rep = json.loads((tmp_path / "build" / BLOCK / "rtl" / "rtl.json").read_text())
    assert rep["passed"] is True and list(rep["rtl"]) == ["blocks/seq/seq.v"]


def test_planted_wrong_sequence_fails_for_its_named_check(copy):
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    assert rtl.step_rtl(BLOCK) == 1
    rep = report(copy)
    assert rep["passed"] is False and "error" not in rep
    assert rep["checks"]["sequence_3_periods"].startswith("fail: step 3:")
    assert rep["n_failed"] == sum(v != "pass" for v in rep["checks"].values()) >= 1
    met, note = faults.judge_reason({"rtl_check_fails": "sequence_3_periods"}, rep, {})
    assert met, note
    # a check that still passes on this fault is not its reason
    met, _ = faults.judge_reason({"rtl_check_fails": "frame_one_per_16"}, rep, {})
    assert not met


def test_verilator_lints_the_rtl_with_no_warning():
    proc = subprocess.run([kit.need_tool("verilator"), "--lint-only", "-Wall",
                           str(REPO / "blocks" / BLOCK / "seq.v")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    assert "%Warning" not in proc.stdout and "%Error" not in proc.stdout


# ---------------------------------------------------------------- inputs that must fail

def test_garbled_rtl_fails(copy):
    edit(copy / "blocks" / BLOCK / "seq.v", "endmodule", "endmodul")
    rep = assert_failed(copy, rtl.step_rtl(BLOCK), "iverilog exited")
    assert rep["checks"] == {}


def test_missing_testbench_fails(copy):
    tb_file(copy).unlink()
    assert_failed(copy, rtl.step_rtl(BLOCK), "missing")


def test_missing_rtl_file_fails(copy):
    (copy / "blocks" / BLOCK / "seq.v").unlink()
    assert_failed(copy, rtl.step_rtl(BLOCK), "missing")


def test_missing_tool_fails(copy, monkeypatch):
    empty = copy / "nobin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert_failed(copy, rtl.step_rtl(BLOCK), "tool not found on PATH: iverilog")


def test_block_that_is_not_rtl_fails(copy):
    edit(copy / "blocks" / BLOCK / "block.yaml", "kind: rtl\n", "")
    assert_failed(copy, rtl.step_rtl(BLOCK), "not rtl")


DONE_LINE = '$display("TB DONE %0d %0d", n_checks, n_failed);'


@pytest.mark.parametrize("new,error_has", [
    ('$display("hello"); ' + DONE_LINE, "unknown line 8: 'hello'"),
    ('$display(""); ' + DONE_LINE, "unknown line 8: ''"),
    ("", "no TB DONE line"),
    ('$display("TB DONE %0d %0d", n_checks + 1, n_failed);', "disagrees with the CHECK lines"),
    ('$display("TB DONE %0d %0d", n_checks, n_failed + 1);', "disagrees with the CHECK lines"),
    ('$display("TB DONE %0d %0d", n_checks - 1, n_failed);', "disagrees with the CHECK lines"),
    (DONE_LINE + ' $display("CHECK late PASS");', "after TB DONE"),
    (DONE_LINE + " " + DONE_LINE, "after TB DONE"),
    ('$display("CHECK sequence_3_periods PASS"); n_checks = n_checks + 1; ' + DONE_LINE,
     "printed twice"),
    ('$display("CHECK extra FAIL"); n_checks = n_checks + 1; n_failed = n_failed + 1; ' + DONE_LINE,
     "unknown line 8: 'CHECK extra FAIL'"),
], ids=["unknown_line", "blank_line", "no_tb_done", "checks_count_high", "failed_count_high",
        "checks_count_low", "line_after_done", "done_twice", "check_twice", "fail_without_detail"])
def test_testbench_output_not_as_promised_fails(copy, new, error_has):
    edit(tb_file(copy), DONE_LINE, new)
    rep = assert_failed(copy, rtl.step_rtl(BLOCK), error_has)
    assert rep["n_checks"] is None


# ---------------------------------------------------------------- the output reader

GOOD = "CHECK a PASS\nCHECK b FAIL step 3: wrong\nTB DONE 2 1\n"


def test_reader_reads_checks_and_counts():
    checks, n, nf = rtl.parse_tb_output(GOOD)
    assert checks == {"a": "pass", "b": "fail: step 3: wrong"} and (n, nf) == (2, 1)


@pytest.mark.parametrize("text,error_has", [
    ("", "no TB DONE"),
    ("TB DONE 0 0\n", "no check ran"),
    ("CHECK a PASS\n", "no TB DONE"),
    ("CHECK a PASS \nTB DONE 1 0\n", "unknown line 1"),
    ("CHECK a PASS\nTB DONE 1 0 \n", "unknown line 2"),
    ("CHECK a pass\nTB DONE 1 0\n", "unknown line 1"),
    ("CHECK a PASS\nTB DONE 1 0\n\n", "line 3 after TB DONE"),
    ("CHECK a PASS\r\nTB DONE 1 0\n", "unknown line 1"),
    ("CHECK a FAIL x\nTB DONE 1 0\n", "disagrees"),
    ("CHECK a PASS\nTB DONE 1 1\n", "disagrees"),
    ("CHECK a PASS\nTB DONE 2 0\n", "disagrees"),
    ("CHECK a PASS\nTB DONE 0 0\n", "disagrees"),
    ("TB DONE 1 0\nCHECK a PASS\n", "after TB DONE"),
    ("CHECK a PASS\nCHECK a PASS\nTB DONE 2 0\n", "printed twice"),
    ("VCD info: dumpfile\nCHECK a PASS\nTB DONE 1 0\n", "unknown line 1"),
    ("CHECK a PASS\nseq_tb.v:1: $finish called at 0 (1s)\nTB DONE 1 0\n", "unknown line 2"),
])
def test_reader_refuses_output_not_as_promised(text, error_has):
    with pytest.raises(rtl.RtlError, match=error_has):
        rtl.parse_tb_output(text)


# ---------------------------------------------------------------- the fault reason

def _rep(**kw):
    rep = {"checks": {"a": "pass", "b": "fail: step 3"}, "n_checks": 2, "n_failed": 1,
           "passed": False}
    rep.update(kw)
    return rep


@pytest.mark.parametrize("rep,arg,met", [
    (_rep(), "b", True),
    (_rep(), "a", False),                                   # the named check passed
    (_rep(), "c", False),                                   # no such check
    (_rep(error="vvp exited 1"), "b", False),               # no verdict
    (_rep(n_failed=2), "b", False),                         # counts disagree
    (_rep(n_checks=3), "b", False),
    (_rep(passed=True), "b", False),
    (_rep(checks={}, n_checks=0, n_failed=0), "b", False),
    (None, "b", False),
    ({"passed": False}, "b", False),
])
def test_fault_reason_is_met_only_when_the_named_check_failed(rep, arg, met):
    assert faults.judge_reason({"rtl_check_fails": arg}, rep, {})[0] is met
