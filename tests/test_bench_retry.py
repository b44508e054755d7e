"""oxstep.bench.run_one's retries: only a timestep collapse is run again, with the listed context
overrides in order; any other failure, or the last attempt's collapse, fails; the result names
every attempt."""
import pytest

from oxstep import bench, spice


@pytest.fixture
def decks(monkeypatch):
    seen = []

    def render(block, name, ctx):
        seen.append(ctx.get("tmax_ns"))
        return f"deck {ctx.get('tmax_ns')}"
    monkeypatch.setattr(bench, "render", render)
    return seen


def _runner(monkeypatch, outcomes):
    it = iter(outcomes)

    def run_deck(deck, run_dir, name="bench", **kw):
        o = next(it)
        if isinstance(o, Exception):
            raise o
        return o
    monkeypatch.setattr(spice, "run_deck", run_deck)


COLLAPSE = spice.SpiceError("ngspice reported: 'doAnalyses: TRAN:  Timestep too small; time = 1e-4'")
OTHER = spice.SpiceError("ngspice reported: 'Error: unknown subckt'")
RETRIES = ({"tmax_ns": 15.0}, {"tmax_ns": 25.0})


def test_first_attempt_passes(tmp_path, monkeypatch, decks):
    _runner(monkeypatch, [{"a": 1.0}])
    r = bench.run_one("b", "thd", {"tmax_ns": 20.0}, tmp_path / "thd", RETRIES)
    assert r["results"] == {"a": 1.0} and decks == [20.0] and len(r["attempts"]) == 1


@pytest.mark.parametrize("n_fail", [1, 2])
def test_collapse_is_run_again_in_order(tmp_path, monkeypatch, decks, n_fail):
    _runner(monkeypatch, [COLLAPSE] * n_fail + [{"a": 2.0}])
    r = bench.run_one("b", "thd", {"tmax_ns": 20.0}, tmp_path / "thd", RETRIES)
    assert decks == [20.0, 15.0, 25.0][:n_fail + 1]
    assert r["results"] == {"a": 2.0} and r["run_dir"].endswith(f"thd_retry{n_fail}")
    assert [a["error"] is None for a in r["attempts"]] == [False] * n_fail + [True]


def test_last_collapse_fails(tmp_path, monkeypatch, decks):
    _runner(monkeypatch, [COLLAPSE] * 3)
    with pytest.raises(spice.SpiceError, match="after 2 retries"):
        bench.run_one("b", "thd", {"tmax_ns": 20.0}, tmp_path / "thd", RETRIES)


def test_other_failure_is_not_retried(tmp_path, monkeypatch, decks):
    _runner(monkeypatch, [OTHER, {"a": 1.0}])
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        bench.run_one("b", "thd", {"tmax_ns": 20.0}, tmp_path / "thd", RETRIES)
    assert decks == [20.0]


def test_no_retries_listed(tmp_path, monkeypatch, decks):
    _runner(monkeypatch, [COLLAPSE, {"a": 1.0}])
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        bench.run_one("b", "thd", {"tmax_ns": 20.0}, tmp_path / "thd")
