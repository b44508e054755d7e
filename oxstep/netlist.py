"""Netlist step: blocks/<b>/sizing.py devices() through blocks/<b>/<b>.spice.j2 and <b>.cdl.j2.

Writes build/<b>/<b>.spice (simulation form: kit subcircuits, `X... sg13_lv_nmos w= l= ng=`) and
build/<b>/<b>.cdl (LVS form: element letters `M...`, `C...`). Both `.subckt` lines list the pins of
blocks/<b>/block.yaml in their declared order. A missing template, block file or a sizing error
fails the step.
"""
import importlib.util
import re
import sys
from pathlib import Path

import jinja2
import yaml

from . import kit

FORMS = {"spice": "{b}.spice.j2", "cdl": "{b}.cdl.j2"}
EXT = {"spice": "spice", "cdl": "cdl"}


class NetlistError(RuntimeError):
    pass


def block_dir(block):
    return kit.REPO / "blocks" / block


def block_info(block):
    try:
        return kit.read_block_yaml(block_dir(block) / "block.yaml")
    except kit.KitError as e:
        raise NetlistError(str(e)) from None


def load_sizing(block):
    path = block_dir(block) / "sizing.py"
    if not path.is_file():
        raise NetlistError(f"missing {path}")
    name = f"oxstep_sizing_{block}"
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def check_nets(devices, pins):
    """Every pin used by some device; every device net a string."""
    used = set()
    for d in devices:
        for net in d["nets"].values():
            if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
                raise NetlistError(f"{d['name']}: bad net name {net!r}")
            used.add(net)
    unused = [p for p in pins if p not in used]
    if unused:
        raise NetlistError(f"pins connected to no device: {unused}")


def render(block):
    """Return {'spice': text, 'cdl': text} for a block."""
    info = block_info(block)
    sizing = load_sizing(block)
    try:
        devices = sizing.devices()
    except Exception as exc:  # a sizing error fails the step
        raise NetlistError(f"sizing error: {exc}") from exc
    if not devices:
        raise NetlistError("sizing gave no devices")
    pins = list(info["pins"])
    check_nets(devices, pins)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(block_dir(block))),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    out = {}
    for form, pattern in FORMS.items():
        name = pattern.format(b=block)
        try:
            tmpl = env.get_template(name)
        except jinja2.TemplateNotFound:
            raise NetlistError(f"missing template blocks/{block}/{name}") from None
        out[form] = tmpl.render(block=block, title=info.get("spec_id", block),
                                subckt=info.get("subckt", block), pins=pins, devices=devices)
    return out


def check_port_order(block, out):
    """Each form's .subckt pins must be block.yaml's, in order. Returns a list of problems."""
    info = block_info(block)
    pins = list(info["pins"])
    problems = []
    for form, text in out.items():
        got = subckt_pins(text, info.get("subckt", block))
        if got != pins:
            problems.append(f"{FORMS[form].format(b=block)}: .subckt pins {got} differ from "
                            f"block.yaml {pins}")
    return problems


def subckt_pins(text, subckt):
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == subckt:
            return parts[2:]
    raise NetlistError(f"no .subckt {subckt} line")


def step(block, **opts):
    """Write both forms, then refuse (exit 1) a .subckt port order that differs from block.yaml.
    The files are written first so that LVS's own port-order check can be run on them too."""
    bdir = kit.block_build(block)
    for form in FORMS:
        (bdir / f"{block}.{EXT[form]}").unlink(missing_ok=True)
    try:
        out = render(block)
    except (NetlistError, kit.KitError) as exc:
        print(f"netlist: FAIL {block}: {exc}")
        return 1
    for form, text in out.items():
        (bdir / f"{block}.{EXT[form]}").write_text(text)
    print(f"netlist: wrote {bdir / (block + '.spice')} and {bdir / (block + '.cdl')}")
    try:
        problems = check_port_order(block, out)
    except NetlistError as exc:
        problems = [str(exc)]
    if problems:
        for p in problems:
            print(f"netlist: FAIL {block}: {p}")
        return 1
    return 0
