"""B4 in ngspice (oxstep.rtl step_cosim, `python3 -m oxstep cosim`): Verilator builds seq.v into a
d_cosim library (once per module, about 13 s) whose ports are block.yaml's pins in order and whose
build used no -march=native; a smoke deck (tests/cases/seq/cosim_smoke.cir.j2) runs the library
between ADC and DAC bridges for 40 clocks at the specification's fclk, and the six outputs at each
clock equal the table computed here from the sine (not from the RTL). A missing library fails the
smoke check (before ngspice and, with that check bypassed, in ngspice's log); a garbled RTL or a
missing Verilator fails the build and leaves no library; the build's judge refuses a missing
library, -march=native, a port list out of order, a vector port and an unknown port line."""
import json
import math
import os
import shutil
from pathlib import Path

import jinja2
import numpy as np
import pytest

from oxstep import kit, rtl, specfile, spice

REPO = Path(__file__).resolve().parent.parent
BLOCK = "seq"
DECK = REPO / "tests" / "cases" / "seq" / "cosim_smoke.cir.j2"
PINS = ["clk", "rst_n", "sel1", "sel2", "sel3", "sel4", "sign", "frame"]
OUTPUTS = ["sel1", "sel2", "sel3", "sel4", "sign", "frame"]
N_CLOCKS = 40
RESET_ASSERT_NS, RESET_RELEASE_NS = 100.0, 400.0


class SmokeError(RuntimeError):
    pass


def expected(n):
    """The six outputs at step n, from sin(2 pi n/16): branch k = round(8/pi asin|sin|) (weight
    sin(k pi/8) = |sin(2 pi n/16)|), sign from the half period that step n opens, frame at n = 0."""
    k = round(8 / math.pi * math.asin(min(1.0, abs(math.sin(2 * math.pi * n / 16)))))
    sign = int(math.sin(2 * math.pi * (n + 0.5) / 16) > 0)
    return [int(k == 1), int(k == 2), int(k == 3), int(k == 4), sign, int(n % 16 == 0)]


def sample_times_ns(period_ns):
    """(time, step) pairs: two with reset in force (held, then released before the first edge),
    then a quarter period after each rising edge m (edges at m * period)."""
    pts = [((RESET_ASSERT_NS + RESET_RELEASE_NS) / 2, 0), ((RESET_RELEASE_NS + period_ns) / 2, 0)]
    return pts + [(m * period_ns + period_ns / 4, m) for m in range(1, N_CLOCKS + 1)]


def read_wrdata(path, names):
    """{name: array} of an ngspice wrdata file (wr_singlescale, wr_vecnames), read strictly."""
    path = Path(path)
    if not path.is_file():
        raise SmokeError(f"no data file {path.name}")
    lines = path.read_text().splitlines()
    head = ["time"] + [f"v({n})" for n in names]
    if not lines or lines[0].split() != head:
        raise SmokeError(f"header {lines[:1]} is not {head}")
    rows = []
    for i, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(head):
            raise SmokeError(f"line {i}: {len(parts)} columns, want {len(head)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise SmokeError(f"line {i}: not numbers: {line!r}") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.diff(data[:, 0]) >= 0) or not np.all(np.isfinite(data)):
        raise SmokeError("time not increasing, values not finite, or fewer than two rows")
    return {n: data[:, j] for j, n in enumerate(["time"] + list(names))}


def run_smoke(so_path, run_dir, check_library=True):
    """Run the smoke deck on a library; [(step, [six output bits])] at the sample times. Each
    output must be clearly low or high (within 10 % of the supply) at each sample."""
    dv = specfile.design_values()
    vdd, period_ns = dv["vdd_v"], 1e9 / dv["fclk_hz"]
    so_path = Path(so_path)
    if check_library and not so_path.is_file():
        raise SmokeError(f"no library {so_path}")
    pts = sample_times_ns(period_ns)
    deck = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        n_clocks=N_CLOCKS, period_ns=period_ns, vdd=vdd, reset_assert_ns=RESET_ASSERT_NS,
        reset_release_ns=RESET_RELEASE_NS, so_path=str(so_path.resolve()), data_file="smoke.dat",
        tstep_ns=5, tstop_ns=pts[-1][0] + period_ns / 4)
    spice.run_deck(deck, run_dir, name="smoke")
    data = read_wrdata(Path(run_dir) / "smoke.dat", ["clk"] + OUTPUTS)
    t = data["time"] * 1e9
    if t[-1] < pts[-1][0]:
        raise SmokeError(f"the run ended at {t[-1]} ns, before the last sample {pts[-1][0]} ns")
    table = []
    for ts, step in pts:
        i = int(np.searchsorted(t, ts))
        bits = []
        for name in OUTPUTS:
            v = data[name][i]
            if abs(v) <= 0.1 * vdd:
                bits.append(0)
            elif abs(v - vdd) <= 0.1 * vdd:
                bits.append(1)
            else:
                raise SmokeError(f"{name} = {v} V at {ts} ns: neither low nor high")
        table.append((step, bits))
    return table


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The library built once from the repository's seq.v, in a build folder of its own."""
    build = tmp_path_factory.mktemp("cosim_build")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OXSTEP_BUILD", str(build))
        mp.delenv("OXSTEP_BLOCKS", raising=False)
        rc = rtl.step_cosim(BLOCK)
    rep = json.loads((build / BLOCK / "cosim" / "cosim.json").read_text())
    return rc, rep, build


def test_cosim_builds_the_library(built):
    rc, rep, build = built
    assert rc == 0, rep.get("error")
    so = build / BLOCK / "seq.so"
    assert rep["passed"] is True and so.is_file()
    assert rep["so"] == str(so.resolve()) and rep["so_sha256"] == kit.sha256(so)
    assert rep["rtl"] == {"blocks/seq/seq.v": kit.sha256(REPO / "blocks" / BLOCK / "seq.v")}
    assert rep["command"] == "ngspice -b /usr/local/share/ngspice/scripts/vlnggen seq.v"
    assert rep["ports"] == {"inputs": PINS[:2], "outputs": PINS[2:], "inouts": []}
    assert rep["march_native"] is False
    assert "Vlng.mk" in rep["flags_checked"]


def test_smoke_deck_follows_the_expected_table(built, tmp_path):
    rc, rep, build = built
    assert rc == 0
    table = run_smoke(build / BLOCK / "seq.so", tmp_path / "run")
    assert len(table) == N_CLOCKS + 2
    bad = [(step, bits, expected(step)) for step, bits in table if bits != expected(step)]
    assert not bad, f"(step, got, want) {OUTPUTS}: {bad[:5]}"
    # the table spans steps 0 to 40: every step of the sequence at least twice
    assert {s % 16 for s, _ in table} == set(range(16))


def test_expected_table_has_one_branch_per_step_and_the_sines_weights():
    for n in range(16):
        e = expected(n)
        k = next((j + 1 for j in range(4) if e[j]), 0)
        assert sum(e[:4]) == (k != 0)
        assert math.sin(k * math.pi / 8) == pytest.approx(abs(math.sin(2 * math.pi * n / 16)))
        assert e[4] == (n < 8) and e[5] == (n == 0)


def test_smoke_fails_without_the_library(tmp_path):
    with pytest.raises(SmokeError, match="no library"):
        run_smoke(tmp_path / "missing.so", tmp_path / "run")


def test_smoke_fails_in_ngspice_when_the_library_does_not_load(tmp_path):
    """With the file check bypassed, ngspice runs on (outputs at 0, exit 0); its log fails it."""
    with pytest.raises(spice.SpiceError, match="Cannot open shared library|failed to load"):
        run_smoke(tmp_path / "missing.so", tmp_path / "run", check_library=False)


# ---------------------------------------------------------------- the build must fail

@pytest.fixture
def copy(tmp_path, monkeypatch):
    shutil.copytree(REPO / "blocks" / BLOCK, tmp_path / "blocks" / BLOCK)
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path / "blocks"))
    monkeypatch.setenv("OXSTEP_BUILD", str(tmp_path / "build"))
    return tmp_path


def test_garbled_rtl_fails_the_build_and_leaves_no_library(copy):
    rtl_file = copy / "blocks" / BLOCK / "seq.v"
    rtl_file.write_text(rtl_file.read_text().replace("endmodule", "endmodul"))
    stale = copy / "build" / BLOCK / "seq.so"
    stale.parent.mkdir(parents=True)
    stale.write_text("an earlier library")
    assert rtl.step_cosim(BLOCK) == 1
    rep = json.loads((copy / "build" / BLOCK / "cosim" / "cosim.json").read_text())
    assert rep["passed"] is False and rep["so"] is None and "Verilator" in rep["error"]
    assert not stale.exists()


def test_missing_verilator_fails_the_build(copy, monkeypatch):
    bin_dir = copy / "bin"
    bin_dir.mkdir()
    for tool in ("ngspice", "make", "g++"):
        os.symlink(kit.need_tool(tool), bin_dir / tool)
    monkeypatch.setenv("PATH", str(bin_dir))
    assert rtl.step_cosim(BLOCK) == 1
    rep = json.loads((copy / "build" / BLOCK / "cosim" / "cosim.json").read_text())
    assert "tool not found on PATH: verilator" in rep["error"]


def test_missing_rtl_fails_the_build(copy):
    (copy / "blocks" / BLOCK / "seq.v").unlink()
    assert rtl.step_cosim(BLOCK) == 1


# ---------------------------------------------------------------- the build's judge

LOG = "c++ -Os -fpic -c -o a.o a.cpp\n"


def fake_build(d, inputs=("clk", "rst_n"), outputs=tuple(PINS[2:]), so=True, mk="CXXFLAGS = -Os\n",
               width=(0, 0)):
    obj = Path(d) / "seq_obj_dir"
    obj.mkdir(parents=True)
    (obj / "Vlng.mk").write_text(mk)
    head = "/* Generated code: do not edit. */\n"
    (obj / "inputs.h").write_text(head + "".join(f"VL_DATA(8,{p},0,0)\n" for p in inputs))
    (obj / "outputs.h").write_text(head + "".join(f"VL_DATA(8,{p},{width[0]},{width[1]})\n"
                                                  for p in outputs))
    (obj / "inouts.h").write_text(head)
    if so:
        (Path(d) / "seq.so").write_text("library")
    return Path(d)


def test_judge_accepts_a_build_as_vlnggen_writes_it(tmp_path):
    rep = {}
    assert rtl.judge_build(fake_build(tmp_path), "seq", LOG, PINS, rep) == tmp_path / "seq.so"
    assert rep["march_native"] is False and rep["ports"]["outputs"] == PINS[2:]


@pytest.mark.parametrize("kw,log,error_has", [
    ({"so": False}, LOG, "wrote no seq.so"),
    ({"mk": "CXXFLAGS = -Os -march=native\n"}, LOG, "march=native"),
    ({}, "c++ -Os -march=native -c -o a.o a.cpp\n", "march=native"),
    ({}, "nothing compiled\n", "no compiler line"),
    ({"outputs": ("sel2", "sel1", "sel3", "sel4", "sign", "frame")}, LOG, "port order"),
    ({"inputs": ("rst_n", "clk")}, LOG, "port order"),
    ({"outputs": tuple(PINS[2:7])}, LOG, "port order"),
    ({"width": (3, 0)}, LOG, "wider than one bit"),
    ({"outputs": ("sel1", "sel2", "sel3", "sel4", "sign", "frame);")}, LOG, "unknown line"),
])
def test_judge_refuses_a_build_not_as_promised(tmp_path, kw, log, error_has):
    with pytest.raises(rtl.RtlError, match=error_has):
        rtl.judge_build(fake_build(tmp_path, **kw), "seq", log, PINS, {})
