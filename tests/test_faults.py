"""The planted faults of the specification (section 6) that exist for B2, each a patch under
tests/cases/faults/ applied to a copy of the repository. Each test asserts that the named check
fails on the copy and, where the specification says 'LVS alone', that DRC and the schematic
figures still pass. Results go to build/faults/<id>.json for the unmet list."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultlib

FIG = ["--sources", "schematic", "--figures-only"]
PLANS = {
    # id: (patch, [(step, extra args, must)])
    "F3": ("F3_outputs_shorted_in_layout.patch",
           [("netlist", [], "setup"), ("layout", [], "setup"), ("lvs", [], "fail")]),
    "F4": ("F4_cmfb_caps_closer_than_mim_spacing.patch",
           [("layout", [], "setup"), ("drc", [], "fail")]),
    "F5": ("F5_input_pair_missized.patch",
           [("netlist", [], "setup"), ("sim", [], "setup"), ("check", FIG, "fail")]),
    "F6": ("F6_net_opened_in_layout.patch",
           [("netlist", [], "setup"), ("layout", [], "setup"), ("lvs", [], "fail")]),
    "F7": ("F7_device_width_one_grid_step_in_layout.patch",
           [("netlist", [], "setup"), ("layout", [], "setup"), ("lvs", [], "fail"),
            ("drc", [], "pass"), ("sim", [], "setup"), ("check", FIG, "pass")]),
    "F8": ("F8_subckt_ports_swapped.patch",
           [("netlist", [], "setup"), ("layout", [], "setup"), ("lvs", [], "fail"),
            ("drc", [], "pass"), ("sim", [], "setup"), ("check", FIG, "pass")]),
}

_RESULTS = {}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Plant every fault once, in parallel (each copy runs its steps one after another)."""
    work = tmp_path_factory.mktemp("faults")
    workers = max(1, min(len(PLANS), (os.cpu_count() or 2) // 2))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {fid: pool.submit(faultlib.plant, fid, patch, plan, work)
                for fid, (patch, plan) in PLANS.items()}
        return {fid: f.result() for fid, f in futs.items()}


@pytest.mark.parametrize("fid", sorted(PLANS))
def test_fault_caught(planted, fid):
    rec = planted[fid]
    bad = [f"{s['step']} must {s['must']} but exited {s['exit']}:\n{s['tail']}"
           for s in rec["steps"] if not s["as_expected"]]
    assert rec["caught"], f"{fid} not caught:\n" + "\n".join(bad)


@pytest.mark.parametrize("fid", sorted(PLANS))
def test_patch_says_it_is_a_test_bug(fid):
    head = (faultlib.FAULTS / PLANS[fid][0]).read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)
