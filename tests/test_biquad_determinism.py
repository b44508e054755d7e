"""The same deck gives the same result: B3's tone bench (blocks/biquad/benches/thd.cir.j2, with the
flow's netlists under build/: B3, B2 and B4's d_cosim library) rendered once at the typical corner
and cut to 8 clocks, run three times in run folders of other names and depths, the third with
glibc's MALLOC_PERTURB_ set (fresh heap memory filled with a byte, so that a read of memory that
was never written would differ): the waveform files are byte-identical. A failed run or a missing
netlist fails."""
import os

import pytest

from oxstep import bench, kit, spice
from oxstep.netlist import load_sizing

CLOCKS = 8


@pytest.fixture(scope="module")
def deck():
    block = "biquad"
    sizing = load_sizing(block)
    netlist = bench.netlist_path(block, "schematic")
    used = bench.used_netlists(block, "schematic")
    ctx = bench.corner_context(sizing, kit.TYPICAL, "schematic", netlist, used, form="short")
    ctx["t_stop_us"] = ctx["t_hold_us"] + CLOCKS * ctx["period_ns"] * 1e-3
    return bench.render(block, "thd", ctx)


def _run(deck, run_dir, perturb=None):
    old = os.environ.get("MALLOC_PERTURB_")
    try:
        if perturb is not None:
            os.environ["MALLOC_PERTURB_"] = str(perturb)
        res = spice.run_deck(deck, run_dir, name="thd")
    finally:
        if old is None:
            os.environ.pop("MALLOC_PERTURB_", None)
        else:
            os.environ["MALLOC_PERTURB_"] = old
    return res, (run_dir / "thd.dat").read_bytes()


def test_the_same_deck_gives_byte_identical_waveforms(deck, tmp_path):
    r1, a = _run(deck, tmp_path / "a")
    r2, b = _run(deck, tmp_path / "another_run_folder" / "deeper")
    r3, c = _run(deck, tmp_path / "perturbed", perturb=85)
    assert r1["points"] > 100 * CLOCKS / 2
    assert r1 == r2 == r3
    assert a == b, "the same deck gave another waveform in another folder"
    assert a == c, "the same deck gave another waveform with the heap filled differently"
