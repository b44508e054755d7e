"""Netlist step: blocks/<b>/sizing.py devices() through blocks/<b>/<b>.spice.j2 and <b>.cdl.j2.

Writes build/<b>/<b>.spice (simulation form: kit subcircuits, `X... sg13_lv_nmos w= l= ng=`) and
build/<b>/<b>.cdl (LVS form: element letters `M...`, `C...`). Both `.subckt` lines list the pins of
blocks/<b>/block.yaml in their declared order. A missing template, block file or a sizing error
fails the step; so does any line of either form that is not one of the kit's devices
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd): no ideal element (E, G, B, V, I, L, an R or C with a
value, a switch, a .model) stays in a block's netlist. The one other element allowed is an instance
of a block that block.yaml `uses` (device kind `block` in the device list), with exactly that
block's declared pins.
"""
import re

import jinja2

from . import kit, spice

FORMS = {"spice": "{b}.spice.j2", "cdl": "{b}.cdl.j2"}
EXT = {"spice": "spice", "cdl": "cdl"}


class NetlistError(RuntimeError):
    pass


def block_dir(block):
    return kit.blocks_dir() / block


def block_info(block):
    try:
        return kit.read_block_yaml(block_dir(block) / "block.yaml")
    except kit.KitError as e:
        raise NetlistError(str(e)) from None


def load_sizing(block):
    try:
        return kit.load_block_module(block, "sizing")
    except kit.KitError as e:
        raise NetlistError(str(e)) from None


# The only elements a block's netlist may hold: the kit's devices (specification section 1).
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
# element letter of each form: kit subcircuit calls (simulation) or element letters (LVS)
DEVICE_LETTERS = {"spice": ("X",), "cdl": ("M", "C", "R")}


def used_instances(block):
    """{subckt: pin count} of the blocks that block.yaml `uses` and that have a subcircuit (the
    instances a netlist of this block may hold)."""
    out = {}
    for b in block_info(block).get("uses") or []:
        info = block_info(b)
        if info.get("subckt") and info.get("pins"):
            out[info["subckt"]] = len(info["pins"])
    return out


def foreign_elements(text, subckt, form, instances=None):
    """Lines of a block netlist that are not a kit device: inside `.subckt <subckt>` every element
    line must start with the form's letter and name one of KIT_DEVICES as its model, or be an `X`
    instance of a subcircuit of `instances` ({subckt: pin count}, the used blocks) with that many
    nets; any other element (E, G, B, V, I, L, an R or C with a value, a call of any other
    subcircuit), any dot line but `.ends`, and anything outside the subcircuit but comments and
    `.end` are returned."""
    instances = instances or {}
    bad, inside, seen = [], False, False
    for line in spice.join_continuations(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            if seen or len(tok) < 2 or tok[1] != subckt:
                bad.append(line)
            inside, seen = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if head == ".end" and not inside:
            continue
        if not inside or head.startswith("."):
            bad.append(line)
            continue
        plain = [t for t in tok[1:] if "=" not in t]
        if tok[0][0].upper() == "X" and plain and plain[-1] in instances \
                and len(plain) - 1 == instances[plain[-1]] and len(plain) == len(tok) - 1:
            continue
        if tok[0][0].upper() not in DEVICE_LETTERS[form] or not plain or plain[-1] not in KIT_DEVICES:
            bad.append(line)
    if not seen:
        bad.append(f"no .subckt {subckt}")
    return bad


# the kit's drawing grid and the smallest devices the blocks draw
GRID_UM = 0.005
MIN_FINGER_W_UM = 0.15       # sg13_lv_nmos/pmos finger width
MIN_L_UM = 0.13
MIN_CMIM_SIDE_UM = 1.14      # MIM.a


def check_devices(devs, error=ValueError, grid_um=GRID_UM, min_finger_w_um=MIN_FINGER_W_UM,
                  min_l_um=MIN_L_UM, min_cmim_side_um=MIN_CMIM_SIDE_UM):
    """A block's device list (its sizing's devices()) against the kit's grid and minimum sizes,
    raising `error` (the block's SizingError) on the first fault: names unique; an instance of
    another block (kind block) with its nets in its pin order; for MOS (nmos, pmos) W, L and the
    finger width W/ng on the grid, the finger width and L not below the minimum, nets d g s b;
    for cmim W and L on the grid and not below MIM.a, nets top bot; any other kind refused."""
    names = set()
    for dv in devs:
        if dv["name"] in names:
            raise error(f"duplicate device name {dv['name']}")
        names.add(dv["name"])
        if dv["kind"] == "block":
            if list(dv["nets"]) != dv["pins"]:
                raise error(f"{dv['name']}: nets must follow the instance's pin order")
            continue
        for key in ("w_um", "l_um"):
            x = dv[key]
            if x <= 0 or abs(x / grid_um - round(x / grid_um)) > 1e-6:
                raise error(f"{dv['name']}: {key}={x} is not on the {grid_um} um grid")
        if dv["kind"] in ("nmos", "pmos"):
            fw = dv["w_um"] / dv["ng"]
            if abs(fw / grid_um - round(fw / grid_um)) > 1e-6:
                raise error(f"{dv['name']}: finger width {fw} not on the {grid_um} um grid")
            if fw < min_finger_w_um - 1e-9:
                raise error(f"{dv['name']}: finger width {fw} < {min_finger_w_um}")
            if dv["l_um"] < min_l_um - 1e-9:
                raise error(f"{dv['name']}: L below {min_l_um} um")
            if set(dv["nets"]) != {"d", "g", "s", "b"}:
                raise error(f"{dv['name']}: MOS nets must be d g s b")
        elif dv["kind"] == "cmim":
            if min(dv["w_um"], dv["l_um"]) < min_cmim_side_um - 1e-9:
                raise error(f"{dv['name']}: cmim side below MIM.a {min_cmim_side_um} um")
            if set(dv["nets"]) != {"top", "bot"}:
                raise error(f"{dv['name']}: cmim nets must be top bot")
        else:
            raise error(f"{dv['name']}: unknown kind {dv['kind']}")
    return True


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
    uses = info.get("uses") or []
    for d in devices:
        if d.get("kind") == "block":
            if d.get("block") not in uses:
                raise NetlistError(f"{d['name']}: an instance of {d.get('block')!r}, which "
                                   f"block.yaml does not use")
            want = list(block_info(d["block"]).get("pins") or [])
            if list(d.get("pins") or []) != want or list(d["nets"]) != want:
                raise NetlistError(f"{d['name']}: pins {d.get('pins')} differ from "
                                   f"blocks/{d['block']}/block.yaml {want}")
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
                                subckt=info.get("subckt", block), pins=pins, devices=devices,
                                parallel_caps=merge_parallel_caps(devices))
    return out


def merge_parallel_caps(devices):
    """The device list with the cmim cells that lie in parallel (same top and bottom nets, same w
    and l) merged into one entry with m = their count, named after the first, in list order:
    for a simulation netlist (`X.. cap_cmim w= l= m=`, one subcircuit instance, its model's
    series resistance and capacitance scaled by m: the same small-signal admittance as m
    instances; measured equal to 6 digits at m = 4, 11 and 28). The LVS form keeps one line per
    drawn cell."""
    out, seen = [], {}
    for d in devices:
        if d.get("kind") != "cmim":
            out.append(d)
            continue
        key = (d["nets"]["top"], d["nets"]["bot"], d["w_um"], d["l_um"])
        if key in seen:
            seen[key]["m"] += 1
            continue
        e = dict(d, m=1)
        seen[key] = e
        out.append(e)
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
    subckt = block_info(block).get("subckt", block)
    try:
        instances = used_instances(block)
    except NetlistError as exc:
        problems.append(str(exc))
        instances = {}
    for form, text in out.items():
        for line in foreign_elements(text, subckt, form, instances):
            problems.append(f"{block}.{EXT[form]}: not a kit device ({', '.join(KIT_DEVICES)}): "
                            f"{line.strip()!r}")
    if problems:
        for p in problems:
            print(f"netlist: FAIL {block}: {p}")
        return 1
    return 0
