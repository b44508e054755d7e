"""The planted faults of every block (blocks/<b>/faults.yaml, specification section 6), each a patch
under tests/cases/faults/ applied to a copy of the repository. A fault counts as caught only when
its named check exits 1 for the planted reason (oxstep.faults); where the specification says 'LVS
alone', DRC and the schematic figures must still pass. Records go to build/faults/<block>/<id>.json
for the unmet list. A crashing LVS run planted in a copy (tests/cases/faults/lvs_crash.patch) must
leave F3 recorded as not caught."""
import os
import warnings
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultlib
from oxstep import faults, kit

PLANS = {(b, fid): entry for b in kit.all_blocks() for fid, entry in faults.load_list(b).items()}
CRASH = faultlib.REPO / "tests" / "cases" / "faults" / "lvs_crash.patch"


def _workers():
    return max(1, min(len(PLANS), len(os.sched_getaffinity(0))))


@pytest.fixture(scope="module")
def planted(request, tmp_path_factory):
    """Plant every fault whose test is selected (all of them unless -k narrows the run) once, in
    parallel (each copy runs its steps one after another)."""
    chosen = {item.callspec.params["key"] for item in request.session.items
              if "planted" in getattr(item, "fixturenames", ())
              and "key" in getattr(getattr(item, "callspec", None), "params", {})}
    work = tmp_path_factory.mktemp("faults")
    with ThreadPoolExecutor(max_workers=_workers()) as pool:
        futs = {key: pool.submit(faultlib.plant, key[0], key[1], entry, work)
                for key, entry in PLANS.items() if key in chosen}
        return {key: f.result() for key, f in futs.items()}


def test_every_block_fault_list_is_read():
    assert ("ota", "F3") in PLANS and ("iref", "output2_mirror_ratio_halved") in PLANS
    assert len(PLANS) >= 9


@pytest.mark.parametrize("key", sorted(PLANS), ids=lambda k: f"{k[0]}-{k[1]}")
def test_fault_caught_for_its_planted_reason(planted, key):
    """Every fault caught for its planted reason. A fault with known_miss in its list (analysis
    and three attempts) that is not caught is an expected failure, shown on the unmet list, only
    when every other step ran as listed and the named check ran to a verdict in which the
    reason's figures were judged at every corner and pass (faults.known_miss_verdict); a setup
    step that failed, a check without a verdict or report, or a figure not judged fails here. One
    that is caught fails here until its known_miss is removed."""
    rec = planted[key]
    retried = [f"{s['step']} {r['corner']} {r['bench']}: {r['attempts']}"
               for s in rec["steps"] for r in s.get("retries") or []]
    if retried:     # shown in the run's warnings summary and kept in the record, never hidden
        warnings.warn(f"{key}: benches ran again after a timestep collapse: " + "; ".join(retried))
    bad = [f"{s['step']} must {s['must']} but exited {s['exit']}"
           + (f" ({s['reason']['note']})" if "reason" in s else "") + f":\n{s['tail']}"
           for s in rec["steps"] if not s["as_expected"]]
    if PLANS[key].get("known_miss") is not None:
        assert not rec["caught"], f"{key} is caught now: remove its known_miss from the list"
        expected, note = faults.known_miss_verdict(rec, PLANS[key])
        assert expected, (f"{key} is listed as a known miss, but not an expected miss: {note}\n"
                          + "\n".join(bad))
        pytest.xfail(f"{key}: known miss (listed on the unmet list): {note}")
    assert rec["caught"], f"{key} not caught:\n" + "\n".join(bad)
    named = [s for s in rec["steps"] if s["must"] == "fail"]
    assert len(named) == 1 and named[0]["reason"]["met"] is True


@pytest.mark.parametrize("key", sorted(PLANS), ids=lambda k: f"{k[0]}-{k[1]}")
def test_patch_says_it_is_a_test_bug(key):
    head = (faultlib.REPO / PLANS[key]["patch"]).read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def test_crashing_lvs_leaves_the_fault_not_caught(tmp_path):
    """F3 with the LVS run crashing: LVS exits 1 (no verdict), which is not the planted reason."""
    rec = faultlib.plant("ota", "F3", PLANS[("ota", "F3")], tmp_path, extra_patches=[CRASH],
                         record_root=False)
    lvs = [s for s in rec["steps"] if s["step"] == "lvs"][0]
    assert lvs["exit"] == 1
    assert rec["caught"] is False
    assert lvs["reason"]["met"] is False and "did not run to a verdict" in lvs["reason"]["note"]


def test_crash_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in CRASH.read_text().splitlines()[0].lower()


def _list_with(tmp_path, step):
    """The OTA's fault list with its F5's first step replaced by step, in a blocks folder of its
    own (the OTA's and B1's block.yaml)."""
    import shutil
    import yaml
    blocks = tmp_path / "blocks"
    for b in ("ota", "iref"):
        (blocks / b).mkdir(parents=True)
        shutil.copy(faultlib.REPO / "blocks" / b / "block.yaml", blocks / b)
    d = yaml.safe_load((faultlib.REPO / "blocks" / "ota" / "faults.yaml").read_text())
    d["F5"]["steps"][0] = step
    (blocks / "ota" / "faults.yaml").write_text(yaml.safe_dump(d))
    return blocks


def test_a_setup_step_of_a_used_block_is_read(tmp_path):
    step = {"step": "netlist", "block": "iref", "must": "setup"}
    assert faults.load_list("ota", blocks_dir=_list_with(tmp_path, step))["F5"]["steps"][0] == step


@pytest.mark.parametrize("step,msg", [
    ({"step": "netlist", "block": "noblock", "must": "setup"}, "names no block"),
    ({"step": "netlist", "block": 3, "must": "setup"}, "names no block"),
    ({"step": "netlist", "block": "iref", "must": "pass"}, "only be a setup step"),
])
def test_a_bad_step_of_another_block_is_refused(tmp_path, step, msg):
    with pytest.raises(faults.FaultError, match=msg):
        faults.load_list("ota", blocks_dir=_list_with(tmp_path, step))
