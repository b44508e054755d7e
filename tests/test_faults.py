"""The planted faults of the specification (section 6) that exist for B2, each a patch under
tests/cases/faults/ applied to a copy of the repository. Each test asserts that the named check
fails on the copy and, where the specification says 'LVS alone', that DRC and the schematic
figures still pass. Results go to build/faults/<id>.json for the unmet list."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultlib

FIG = ["--sources", "schematic", "--figures-only"]


def _lvs_mismatch(rep):
    return rep.get("match") is False


def _ports_swapped(rep):
    return rep.get("port_order_ok") is False and rep.get("match") is True


def _mim_spacing(rep):
    return any(rule.startswith("MIM.b") for rule in rep.get("by_rule", {}))


def _figure_miss(rep):
    """A judged miss: at least one MISS verdict, and every problem listed is a miss (no missing
    or unreadable input)."""
    verdicts = [v for f in rep.get("figures", {}).values()
                for per_corner in f.get("verdicts", {}).values() for v in per_corner.values()]
    return "MISS" in verdicts and all(": MISS " in p for p in rep.get("problems", []))


_ = None
PLANS = {
    # id: (patch, [(step, extra args, must, why the failing step must give)])
    "F3": ("F3_outputs_shorted_in_layout.patch",
           [("netlist", [], "setup", _), ("layout", [], "setup", _),
            ("lvs", [], "fail", _lvs_mismatch)]),
    "F4": ("F4_cmfb_caps_closer_than_mim_spacing.patch",
           [("layout", [], "setup", _), ("drc", [], "fail", _mim_spacing)]),
    "F5": ("F5_input_pair_missized.patch",
           [("netlist", [], "setup", _), ("sim", [], "setup", _),
            ("check", FIG, "fail", _figure_miss)]),
    "F6": ("F6_net_opened_in_layout.patch",
           [("netlist", [], "setup", _), ("layout", [], "setup", _),
            ("lvs", [], "fail", _lvs_mismatch)]),
    "F7": ("F7_device_length_one_grid_step_in_layout.patch",
           [("netlist", [], "setup", _), ("layout", [], "setup", _),
            ("lvs", [], "fail", _lvs_mismatch), ("drc", [], "pass", _),
            ("sim", [], "setup", _), ("check", FIG, "pass", _)]),
    # The netlist step writes both forms and then refuses the swapped port order itself; LVS
    # must refuse the CDL it wrote on its own (port-order check), DRC and figures must not.
    "F8": ("F8_subckt_ports_swapped.patch",
           [("netlist", [], "refuses", None), ("layout", [], "setup", _),
            ("lvs", [], "fail", _ports_swapped), ("drc", [], "pass", _),
            ("sim", [], "setup", _), ("check", FIG, "pass", _)]),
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
