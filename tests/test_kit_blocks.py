"""oxstep/kit.py block_steps (the flow's steps of each block kind) and blocks_in_order (each block
after the blocks its block.yaml uses), on made-up block folders, and `python3 -m oxstep blocks`
and `steps <block>`."""
import os
import subprocess

import pytest

from oxstep import __main__ as cli
from oxstep import kit


def block(root, name, **fields):
    d = root / name
    d.mkdir(parents=True, exist_ok=True)
    text = "# test input: a made-up block\n" + f"block: {name}\npins: [a, b]\n"
    text += "".join(f"{k}: {v}\n" for k, v in fields.items())
    (d / "block.yaml").write_text(text)


@pytest.mark.parametrize("fields,want", [
    ({}, kit.ANALOG_STEPS),
    ({"views": "[schematic]"}, kit.SCHEMATIC_STEPS),
    ({"views": "[schematic, layout]"}, kit.LAYOUT_STEPS),
    ({"kind": "rtl"}, kit.RTL_STEPS),
    ({"kind": "rtl", "views": "[schematic]"}, kit.RTL_STEPS),
])
def test_block_steps(tmp_path, fields, want):
    block(tmp_path, "blk", **fields)
    assert kit.block_steps("blk", tmp_path) == want


def test_block_steps_values():
    assert kit.ANALOG_STEPS == ("netlist", "sim", "layout", "drc", "guardring", "capgate", "lvs",
                                "pex", "pexsim", "check")
    assert kit.SCHEMATIC_STEPS == ("netlist", "sim", "check")
    assert kit.LAYOUT_STEPS == ("netlist", "sim", "layout", "drc", "guardring", "capgate", "lvs",
                                "pex", "check")
    assert kit.RTL_STEPS == ("rtl", "cosim", "check")


@pytest.mark.parametrize("views", ["[layout, schematic]", "[layout]", "[]", "schematic", "{a: 1}", "1",
                                   "[schematic, layout, extracted]"])
def test_block_steps_unknown_views_is_an_error(tmp_path, views):
    block(tmp_path, "blk", views=views)
    with pytest.raises(kit.KitError):
        kit.block_steps("blk", tmp_path)


def test_block_steps_missing_block_is_an_error(tmp_path):
    with pytest.raises(kit.KitError):
        kit.block_steps("blk", tmp_path)


@pytest.mark.parametrize("names", [("aa", "zz"), ("zz", "aa")])
def test_used_block_comes_first(tmp_path, names):
    """In both name orders: the block that is used comes before its user."""
    user, used = names
    block(tmp_path, user, uses=f"[{used}]")
    block(tmp_path, used)
    assert kit.blocks_in_order(tmp_path) == [used, user]


def test_order_of_a_chain_and_a_shared_use(tmp_path):
    block(tmp_path, "top", uses="[amp, seq]")
    block(tmp_path, "amp", uses="[bias]")
    block(tmp_path, "bias")
    block(tmp_path, "seq", kind="rtl")
    block(tmp_path, "alone")
    order = kit.blocks_in_order(tmp_path)
    assert sorted(order) == ["alone", "amp", "bias", "seq", "top"] and len(order) == 5
    pos = {b: i for i, b in enumerate(order)}
    assert pos["bias"] < pos["amp"] < pos["top"] and pos["seq"] < pos["top"]


@pytest.mark.parametrize("loop", [{"aa": "[aa]"}, {"aa": "[bb]", "bb": "[aa]"},
                                  {"aa": "[bb]", "bb": "[cc]", "cc": "[aa]"}])
def test_loop_is_an_error(tmp_path, loop):
    for b, u in loop.items():
        block(tmp_path, b, uses=u)
    block(tmp_path, "zz")
    with pytest.raises(kit.KitError, match="loop"):
        kit.blocks_in_order(tmp_path)


def test_use_of_a_missing_block_is_an_error(tmp_path):
    block(tmp_path, "aa", uses="[nokit]")
    with pytest.raises(kit.KitError, match="no block"):
        kit.blocks_in_order(tmp_path)
    (tmp_path / "nokit").mkdir()           # a folder without block.yaml is no block
    with pytest.raises(kit.KitError, match="no block"):
        kit.blocks_in_order(tmp_path)


def test_garbled_block_yaml_is_an_error(tmp_path):
    block(tmp_path, "aa")
    (tmp_path / "bb").mkdir()
    (tmp_path / "bb" / "block.yaml").write_text("pins: [a\n")
    with pytest.raises(kit.KitError):
        kit.blocks_in_order(tmp_path)


def test_missing_blocks_folder_is_an_error(tmp_path):
    with pytest.raises(kit.KitError):
        kit.blocks_in_order(tmp_path / "none")


def test_the_repository_blocks():
    """The repository's own blocks: each after those it uses; the steps of each kind."""
    order = kit.blocks_in_order()
    assert sorted(order) == kit.all_blocks()
    for b in order:
        info = kit.block_yaml(b)
        for u in info.get("uses") or []:
            assert order.index(u) < order.index(b), (u, b)
        steps = kit.block_steps(b)
        if info.get("kind") == "rtl":
            assert steps == kit.RTL_STEPS
        elif info.get("views") == ["schematic"]:
            assert steps == kit.SCHEMATIC_STEPS
        elif info.get("views") == ["schematic", "layout"]:
            assert steps == kit.LAYOUT_STEPS
        else:
            assert steps == kit.ANALOG_STEPS


def test_cli_blocks_and_steps(tmp_path, monkeypatch, capsys):
    block(tmp_path, "zz")
    block(tmp_path, "aa", uses="[zz]", views="[schematic]")
    block(tmp_path, "mm", kind="rtl")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path))
    assert cli.main(["blocks"]) == 0
    assert capsys.readouterr().out.split() == ["zz", "aa", "mm"]
    for b, want in (("aa", kit.SCHEMATIC_STEPS), ("mm", kit.RTL_STEPS), ("zz", kit.ANALOG_STEPS)):
        assert cli.main(["steps", b]) == 0
        assert tuple(capsys.readouterr().out.split()) == want
    assert cli.main(["steps"]) == 2
    assert cli.main(["steps", "aa", "zz"]) == 2
    # first: the steps that make a block's netlist or model; rest: the others, in order
    for b, first, rest in (("aa", ("netlist",), ("sim", "check")),
                           ("mm", ("rtl", "cosim"), ("check",)),
                           ("zz", ("netlist",), kit.ANALOG_STEPS[1:])):
        assert cli.main(["steps", b, "first"]) == 0
        assert tuple(capsys.readouterr().out.split()) == first
        assert cli.main(["steps", b, "rest"]) == 0
        assert tuple(capsys.readouterr().out.split()) == rest
    assert cli.main(["steps", "aa", "middle"]) == 2


@pytest.mark.parametrize("argv", [["steps", "nokit"], ["steps", "bad"], ["blocks"]])
def test_cli_fails_cleanly_on_a_broken_block(tmp_path, monkeypatch, capsys, argv):
    block(tmp_path, "bad", views="[layout]")
    block(tmp_path, "aa", uses="[aa]")
    monkeypatch.setenv("OXSTEP_BLOCKS", str(tmp_path))
    assert cli.main(argv) == 2
    out = capsys.readouterr()
    assert out.out == "" and "FAIL" in out.err


def _make_flow(tmp_path, *args):
    env = dict(os.environ, OXSTEP_BLOCKS=str(tmp_path / "blocks"), OXSTEP_BUILD=str(tmp_path / "build"))
    return subprocess.run(["make", "--no-print-directory", "-C", str(kit.REPO), "flow", "FORM=short",
                           "JOBS=1", *args], env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL)


def test_make_flow_fails_when_a_blocks_steps_cannot_be_read(tmp_path):
    """make flow over a block whose steps cannot be read fails (it does not run no step and pass)."""
    block(tmp_path / "blocks", "bad", views="[layout]")
    proc = _make_flow(tmp_path, "BLOCK=bad")
    assert proc.returncode != 0, proc.stdout
    assert "views" in proc.stdout and "===" not in proc.stdout


def test_make_flow_fails_when_the_block_order_cannot_be_read(tmp_path):
    block(tmp_path / "blocks", "aa", uses="[aa]")
    proc = _make_flow(tmp_path)
    assert proc.returncode != 0, proc.stdout
    assert "no blocks" in proc.stdout and "===" not in proc.stdout
