"""Parasitic extraction with Magic and the kit's tech file: build/<b>/<b>.gds -> build/<b>/pex/<b>_pex.spice.

Two Magic runs on a flattened copy of the top cell, each in its own folder under build/<b>/pex/:
  c/   capacitance with coupling (always);
  rc/  the same plus resistance (`extract do resistance`: Magic 8.3.6xx runs extresist inside
       `extract all`), written with `ext2spice extresist on`.
The RC result is used when its run ends cleanly and agrees with the C run (same devices, same
ports, same total capacitance). Otherwise the C result is written for inspection, the report names
the C route and why, and the step FAILS: the specification's L6 asks for parasitic R and C, so a
C-only extraction is never a pass. Magic 8.3.629's resistance extraction (extresist) adds each
coupling capacitor once more to both of its nets as substrate capacitance; the script sets those
rnode capacitances to zero and the total-capacitance comparison with the C run checks the result
(measured here: tests/test_pex.py plants the doubled copy in a copy of this package and sees the
RC result refused).

Gates (each fails the step, none is skipped): missing GDS or tool, a GDS the top cell cannot be read
from, a Magic crash, non-zero exit or missing end marker, an extraction warning of Magic (such as one
label on two unconnected nets), missing or empty .ext/.spice, a declared pin
missing from the extracted ports or connected to no device or resistor, zero devices, a device line
not of its kind's form, device counts by kind differing from the gates, MIM plates and rppd bodies
drawn in the GDS, an extracted rppd whose w and centre-line length fit no drawn body, a MOS body or
rppd substrate on a net that is no pin, no parasitic capacitor, and an extracted netlist that
ngspice cannot load and solve (an operating point at mos_tt, cap_typ, res_typ).

rppd: Magic writes `X.. a b sub rppd w= l=` with l the body's centre-line length and no b; a bent
body is rewritten in the model's terms (stripe l, b, ps measured from the drawn body), which the
model counts as 2/kappa weff + ps per bend where Magic's l counts 2 w + ps (rppd_model_terms; the
report lists each line as Magic wrote it and as written). Magic's extresist also adds the contact
resistance of each terminal (5 Ohm for w = 1 um, measured), which the model's end resistance
already holds (its `postsim` switch is left at 0).

The pins' bias for the operating point comes from the block: `op_bias()` in blocks/<b>/sizing.py
(pins it does not name: the supplies at the kit's VDD and 0 V, any other pin at VDD/2 through
100 kOhm). The step also solves the same operating point on the schematic netlist
build/<b>/<b>.spice when it exists and reports the largest pin-voltage difference (a figure for the
report, not a gate).

Report: build/<b>/pex/pex.json, naming the block, the GDS it read and the netlist it wrote, each
with its SHA-256. Netlist: build/<b>/pex/<b>_pex.spice with `.subckt <b>` and the
declared pin order (a wrapper subckt reorders Magic's ports by name when they differ).
"""
import json
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import jinja2

from . import kit, spice

TEMPLATES = Path(__file__).resolve().parent / "templates"
MAGICRC = ("libs.tech", "magic", "ihp-sg13g2.magicrc")
ROUTE_RC = "magic RC: extresist"
ROUTE_C = "magic C+coupling, no R"
# Device models Magic writes for the layers drawn by the SG13_dev PCells the flow uses, and the
# number of nodes each device line has (rppd: its two ends and the substrate).
MODEL_KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd"}
KINDS = ("nmos", "pmos", "cmim", "rppd")
NODES = {"nmos": 4, "pmos": 4, "cmim": 2, "rppd": 3}
# The RC result must keep the C run's total capacitance within this fraction (plus 1 fF).
CTOTAL_REL_TOL = 0.02
CTOTAL_ABS_TOL = 1e-15
# Bias kinds of the operating-point check: ('v', V) source to ground; ('i', A) current from vdd
# into the pin; ('open',) left unconnected; ('r', ohm, V) through a resistor to a source.
SUPPLY_PINS = {"vdd": kit.VDD, "vss": 0.0}
MID_V = kit.VDD / 2
MID_R = 100e3
# Sum of extracted w*l per kind against the drawn gate (GatPoly AND Activ), MIM and rppd body areas.
AREA_REL_TOL = 0.01
AREA_ABS_TOL_UM2 = 1e-3
# Each extracted rppd's w and centre-line length against a drawn body's: one 5 nm grid step.
RPPD_TOL_UM = 0.005

# GDS layers (layer, datatype) of the kit used for the device count from geometry.
L_ACTIV, L_GATPOLY, L_NWELL, L_MIM, L_THICKOX = (1, 0), (5, 0), (31, 0), (36, 0), (44, 0)
L_NSD, L_PSD, L_SALBLOCK, L_EXTBLOCK, L_POLYRES = (7, 0), (14, 0), (28, 0), (111, 0), (128, 0)


class PexError(RuntimeError):
    """The extraction gate failed."""


# ---------------------------------------------------------------- block and layout facts

def block_info(block):
    """(subckt name, declared pins) from blocks/<b>/block.yaml."""
    try:
        data = kit.block_yaml(block)
    except kit.KitError as e:
        raise PexError(str(e)) from None
    return str(data.get("subckt", block)), list(data["pins"])


def layout_devices(gds, top):
    """Devices drawn in the GDS, counted from geometry with klayout.db (independent of Magic):
    MOS fingers = polygons of GatPoly AND Activ (pmos inside NWell, nmos outside), MIM plates =
    polygons of MIM, rppd bodies = polygons of PolyRes AND pSD AND SalBlock AND EXTBlock NOT nSD
    (as the kit's LVS deck and Magic's tech file derive them; see rppd_body). Returns {'nmos': n,
    'pmos': n, 'cmim': n, 'rppd': n, 'gate_area_um2': {...}, 'mim_area_um2': a,
    'rppd_area_um2': a, 'rppd_bodies': [...]}; PexError when the file cannot be read, has no such
    top cell, or draws ThickGateOx or a poly resistor other than rppd."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # klayout raises RuntimeError with the reader's message
        raise PexError(f"cannot read GDS {gds}: {exc}") from None
    cell = ly.cell(top)
    if cell is None:
        names = sorted(c.name for c in ly.each_cell())
        raise PexError(f"GDS {gds} has no cell {top!r} (cells: {', '.join(names[:20])})")

    def region(ld):
        li = ly.find_layer(*ld)
        if li is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(li)).merged()

    if not region(L_THICKOX).is_empty():
        raise PexError("the layout has ThickGateOx: only low-voltage MOS is expected")
    gates = region(L_GATPOLY) & region(L_ACTIV)
    nwell = region(L_NWELL)
    pgates = gates & nwell
    ngates = gates - nwell
    mim = region(L_MIM)
    polyres = region(L_POLYRES)
    rppd = (polyres & region(L_PSD) & region(L_SALBLOCK) & region(L_EXTBLOCK)) - region(L_NSD)
    if not (polyres - rppd).is_empty():
        raise PexError("the layout has PolyRes outside an rppd body (no pSD, SalBlock or EXTBlock, "
                       "or nSD over it): only rppd is expected")
    heads = region(L_GATPOLY)
    bodies = [rppd_body(poly, heads, ly.dbu) for poly in rppd.each()]
    um2 = ly.dbu ** 2
    return {"nmos": ngates.count(), "pmos": pgates.count(), "cmim": mim.count(),
            "rppd": len(bodies),
            "gate_area_um2": {"nmos": ngates.area() * um2, "pmos": pgates.area() * um2},
            "mim_area_um2": mim.area() * um2, "rppd_area_um2": rppd.area() * um2,
            "rppd_bodies": sorted(bodies, key=lambda b: (b["w"], b["lc"]))}


def rppd_body(poly, heads, dbu):
    """One rppd body (a merged polygon) measured from geometry, in um: w = the length of its two
    terminal edges (shared with GatPoly heads, as the kit's LVS deck finds its ports), lc = area / w
    (the centre-line length of a strip of constant width), b = bends ((corners - 4) / 4 of a
    serpentine), ps = the smallest space between its stripes (notch; 0 when b = 0) and l = the
    stripe length in the model's terms, (lc - b (2 w + ps)) / (b + 1), as the kit's rppd PCell
    draws it. 'error' names what does not fit that form (then w, l, b, ps are None)."""
    import klayout.db as kdb
    body = kdb.Region(poly)
    out = {"lc": None, "w": None, "l": None, "b": None, "ps": None, "error": None,
           "box_um": [round(v * dbu, 4) for v in (poly.bbox().left, poly.bbox().bottom,
                                                   poly.bbox().right, poly.bbox().top)]}
    terms = (body.edges() & (heads.interacting(body) - body).edges()).merged()
    lengths = sorted(e.length() for e in terms.each())
    if len(lengths) != 2 or lengths[0] != lengths[1]:
        out["error"] = f"terminal edges {[round(x * dbu, 4) for x in lengths]} um, not two of one width"
        return out
    w = lengths[0] * dbu
    lc = poly.area() * dbu * dbu / w
    n = poly.num_points()
    if poly.holes() or n % 4:
        out["error"] = f"not a serpentine ({n} corners)"
        return out
    b = (n - 4) // 4
    ps = 0.0
    if b:
        pairs = body.notch_check(round(lc / dbu), False, kdb.Metrics.Projection)
        dists = [ep.distance() for ep in pairs.each()]
        if not dists:
            out["error"] = "bent body without a notch between its stripes"
            return out
        ps = min(dists) * dbu
    out.update({"lc": round(lc, 6), "w": round(w, 6), "b": b, "ps": round(ps, 6),
                "l": round((lc - b * (2 * w + ps)) / (b + 1), 6)})
    return out


# ---------------------------------------------------------------- SPICE reading

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                     re.IGNORECASE)


def spice_number(text):
    """'0.82282f' -> 8.2282e-16; PexError on anything else."""
    m = _NUM_RE.match(text.strip())
    if not m:
        raise PexError(f"not a SPICE number: {text!r}")
    val = float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(val):
        raise PexError(f"not a finite number: {text!r}")
    return val


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].strip()  # ngspice in-line comment (Magic: `$ **FLOATING`)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise PexError("continuation line before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_netlist(text):
    """Read one Magic netlist: {'subckt', 'ports', 'devices': [{name, model, nodes, params}],
    'caps': [(n1, n2, F)], 'res': [(n1, n2, ohm)]}. PexError on anything not understood."""
    sub, ports, devices, caps, res = None, None, [], [], []
    ended = False
    for line in logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if sub is not None:
                raise PexError("more than one .subckt in the extracted netlist")
            sub, ports = tok[1], tok[2:]
        elif head == ".ends":
            ended = True
        elif head == ".end":
            continue
        elif sub is None or ended:
            raise PexError(f"element outside the .subckt: {line!r}")
        elif head.startswith("x"):
            params = {}
            rest = []
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = spice_number(v)
                else:
                    rest.append(t)
            if len(rest) < 2:
                raise PexError(f"device line without nodes and model: {line!r}")
            devices.append({"name": tok[0], "model": rest[-1], "nodes": rest[:-1], "params": params})
        elif head.startswith("c"):
            if len(tok) != 4:
                raise PexError(f"capacitor line not understood: {line!r}")
            caps.append((tok[1], tok[2], spice_number(tok[3])))
        elif head.startswith("r"):
            if len(tok) != 4:
                raise PexError(f"resistor line not understood: {line!r}")
            res.append((tok[1], tok[2], spice_number(tok[3])))
        else:
            raise PexError(f"element not expected in an extracted netlist: {line!r}")
    if sub is None:
        raise PexError("no .subckt in the extracted netlist (the top cell has no ports)")
    if not ended:
        raise PexError("extracted netlist has no .ends")
    return {"subckt": sub, "ports": ports, "devices": devices, "caps": caps, "res": res}


def base_net(node):
    """The layout net of a node: Magic names resistor-network subnodes <net>.t<n> and <net>.n<n>."""
    m = re.match(r"^(.*)\.[tn]\d+$", node)
    return m.group(1) if m else node


def cap_only_nets(net):
    """Nodes tied only to capacitors (no device terminal, no resistor, not a port): the nodes that
    make ngspice's matrix singular without `.option rshunt`."""
    tied = set(net["ports"])
    for d in net["devices"]:
        tied.update(d["nodes"])
    for a, b, _ in net["res"]:
        tied.update((a, b))
    return sorted({n for a, b, _ in net["caps"] for n in (a, b)} - tied)


def body_fails(net, pins):
    """MOS bodies and rppd substrate nodes on a net that is no declared pin (no substrate or well
    tie to a pin)."""
    bad = {}
    for d in net["devices"]:
        kind = MODEL_KIND.get(d["model"])
        if kind in ("nmos", "pmos", "rppd") and len(d["nodes"]) == NODES[kind]:
            body = base_net(d["nodes"][-1])
            if body not in pins:
                what = "rppd substrates" if kind == "rppd" else "MOS bodies"
                bad.setdefault((what, body), []).append(d["name"])
    return [f"{what} on net {b}, which is no pin (no substrate/well tie to a pin): "
            f"{', '.join(names[:5])}{' ...' if len(names) > 5 else ''}"
            for (what, b), names in sorted(bad.items())]


def summarize(net):
    """Counts for the report."""
    by_model = {}
    for d in net["devices"]:
        by_model[d["model"]] = by_model.get(d["model"], 0) + 1
    caps = [c for _, _, c in net["caps"]]
    pos = [c for c in caps if c > 0]
    neg = [c for c in caps if c < 0]
    res = [r for _, _, r in net["res"]]
    return {
        "devices_total": len(net["devices"]),
        "devices_by_model": dict(sorted(by_model.items())),
        "cap_count": len(pos),
        "cap_total_fF": sum(caps) * 1e15,
        "cap_zero_count": sum(1 for c in caps if c == 0),
        "cap_negative_count": len(neg),
        "cap_negative_total_fF": sum(neg) * 1e15,
        "res_count": len(res),
        "res_total_ohm": sum(res),
        "res_max_ohm": max(res) if res else 0.0,
    }


def device_kinds(net):
    """{'nmos': n, 'pmos': n, 'cmim': n, 'rppd': n}; PexError on a model the flow does not draw
    or a device line of another form: the kind's node count, w and l above zero, and for rppd a
    whole b >= 0 and ps >= 0 when given."""
    kinds = dict.fromkeys(KINDS, 0)
    for d in net["devices"]:
        kind = MODEL_KIND.get(d["model"])
        if kind is None:
            raise PexError(f"extracted device {d['name']} is a {d['model']}: not a device of this flow")
        if len(d["nodes"]) != NODES[kind]:
            raise PexError(f"extracted {d['model']} {d['name']} has {len(d['nodes'])} nodes, "
                           f"expected {NODES[kind]}")
        for k in ("w", "l"):
            if not d["params"].get(k, 0) > 0:
                raise PexError(f"extracted {d['model']} {d['name']} has no {k} above zero")
        if kind == "rppd":
            b, ps = d["params"].get("b", 0), d["params"].get("ps", 0)
            if b < 0 or b != int(b) or ps < 0:
                raise PexError(f"extracted rppd {d['name']} has b={b:g} ps={ps:g}: not bends and "
                               f"a stripe space")
        kinds[kind] += 1
    return kinds


def rppd_centreline_um(params):
    """Centre-line length (um) of an rppd line: l when straight, (b + 1) l + b (2 w + ps) when the
    line gives the model's stripe length, bends and stripe space."""
    w, l = params["w"] * 1e6, params["l"] * 1e6
    b, ps = params.get("b", 0), params.get("ps", 0) * 1e6
    return (b + 1) * l + b * (2 * w + ps)


def gate_areas(net):
    """Sum of w*l (um^2) per MOS kind, of the cmim w*l and of the rppd w * centre-line length,
    from the extracted device lines."""
    out = dict.fromkeys(KINDS, 0.0)
    for d in net["devices"]:
        kind = MODEL_KIND.get(d["model"])
        w, l = d["params"].get("w"), d["params"].get("l")
        if w is None or l is None:
            raise PexError(f"extracted device {d['name']} has no w or l")
        if kind == "rppd":
            out[kind] += w * 1e6 * rppd_centreline_um(d["params"])
        else:
            out[kind] += w * l * 1e12
    return out


def match_rppd(net, bodies):
    """Pair each extracted rppd with a drawn body of the same w and centre-line length (within
    RPPD_TOL_UM). Returns ([(device, body)], [failure strings]): a device with no free body, a
    body left over, a body that is not of the PCell's form, or a device that fits bodies of other
    stripe lengths, bends or spaces (which one it is cannot be told) fail."""
    fails, pairs = [], []
    free = list(bodies)
    for b in bodies:
        if b.get("error"):
            fails.append(f"rppd body at {b['box_um']} um: {b['error']}")
    for d in net["devices"]:
        if MODEL_KIND.get(d["model"]) != "rppd":
            continue
        w, lc = d["params"]["w"] * 1e6, rppd_centreline_um(d["params"])
        fit = [b for b in free if not b.get("error")
               and abs(b["w"] - w) <= RPPD_TOL_UM and abs(b["lc"] - lc) <= RPPD_TOL_UM]
        if not fit:
            fails.append(f"extracted rppd {d['name']} (w {w:.4f} um, centre line {lc:.4f} um) fits "
                         f"no drawn rppd body")
            continue
        if len({(b["l"], b["b"], b["ps"]) for b in fit}) > 1:
            fails.append(f"extracted rppd {d['name']} fits drawn bodies of other stripe lengths, "
                         f"bends or spaces")
            continue
        free.remove(fit[0])
        pairs.append((d, fit[0]))
    for b in free:
        if not b.get("error"):
            fails.append(f"drawn rppd body at {b['box_um']} um (w {b['w']} um, centre line "
                         f"{b['lc']} um) has no extracted rppd")
    return pairs, fails


def _um(x):
    return f"{round(x, 5):g}u"


def rppd_model_terms(text, net, bodies):
    """Magic (the kit's `device rsubcircuit rppd ... w=w l=l`) writes a bent rppd as one straight
    strip of its centre-line length, l = (b + 1) l + b (2 w + ps), and no b, which the model reads
    as leff = l; the model's own bend term is 2/kappa weff + ps (resistors_mod.lib, subcircuit
    rppd). Each bent rppd line is rewritten in the model's terms with the stripe length, b and ps
    of its drawn body (match_rppd); straight ones are left as Magic wrote them. Returns (text,
    [{device, magic, written}])."""
    pairs, fails = match_rppd(net, bodies)
    if fails:
        raise PexError("; ".join(fails))
    lines = text.split("\n")
    done = []
    for d, body in pairs:
        if not body["b"]:
            continue
        idx = [i for i, ln in enumerate(lines) if ln.split()[:1] == [d["name"]]]
        if len(idx) != 1:
            raise PexError(f"rppd {d['name']}: {len(idx)} lines start with its name")
        i = idx[0]
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            j += 1
        old = " ".join([lines[i]] + [ln[1:].strip() for ln in lines[i + 1:j]])
        toks = [t for t in old.split() if "=" not in t or t.split("=", 1)[0].lower() not in ("l", "b", "ps")]
        new = " ".join(toks + [f"l={_um(body['l'])}", f"b={body['b']}", f"ps={_um(body['ps'])}"])
        lines[i:j] = [new]
        done.append({"device": d["name"], "magic": old, "written": new})
    return "\n".join(lines), done


# ---------------------------------------------------------------- running Magic

def render(template, **ctx):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(**ctx)


def magic_env(run_dir):
    """tool_env plus a private HOME for Magic (it writes crash backups and reads ~/.magicrc)."""
    env = kit.tool_env(run_dir)
    home = Path(run_dir) / ".home"
    home.mkdir(parents=True, exist_ok=True)
    env["HOME"] = str(home)
    return env


def run_magic(run_dir, gds, top, pins, resistance):
    """One Magic run in run_dir; returns {'netlist': Path, 'log': str, 'seconds': float,
    'markers': {...}}. PexError on a crash, a non-zero exit, a PEX_ERROR line, a missing end
    marker or missing/empty .ext/.spice output."""
    magic = kit.need_tool("magic")
    rc_file = kit.kit_dir().joinpath(*MAGICRC)
    if not rc_file.is_file():
        raise kit.KitError(f"missing {rc_file}")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    top_labels_only(gds, run_dir / "layout.gds", top)
    out = f"{top}_magic.spice"
    route = ROUTE_RC if resistance else ROUTE_C
    script = render("pex_magic.tcl.j2", gds="layout.gds", top=top, pins=pins,
                    resistance=resistance, out=out, route=route)
    (run_dir / "pex.tcl").write_text(script)
    t0 = time.monotonic()
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc_file), "pex.tcl"],
                          cwd=run_dir, env=magic_env(run_dir), stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace")
    seconds = time.monotonic() - t0
    log = proc.stdout
    (run_dir / "magic.log").write_text(log)
    errs = [l for l in log.splitlines() if l.startswith("PEX_ERROR")]
    if proc.returncode < 0:
        raise PexError(f"magic crashed (signal {-proc.returncode}) in {run_dir}; see magic.log")
    if errs:
        raise PexError(f"magic: {errs[0][len('PEX_ERROR:'):].strip()} (exit {proc.returncode})")
    if proc.returncode != 0:
        raise PexError(f"magic exited {proc.returncode} in {run_dir}; see magic.log")
    if "PEX_DONE" not in log.splitlines():
        raise PexError(f"magic did not reach the end of its script in {run_dir}; see magic.log")
    ext = run_dir / f"{top}.ext"
    netlist = run_dir / out
    for path in (ext, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise PexError(f"magic left no or an empty {path.name} in {run_dir}")
    markers = {}
    for line in log.splitlines():
        m = re.match(r"^(PEX_[A-Z_]+): ?(.*)$", line)
        if m:
            markers[m.group(1)] = m.group(2)
    feedback = [m.group(1) for m in re.finditer(r"^Feedback #\d+: (.*)$", log, re.MULTILINE)]
    try:
        nfb = int(markers.get("PEX_FEEDBACK_COUNT", ""))
    except ValueError:
        raise PexError(f"magic printed no extraction warning count in {run_dir}") from None
    if nfb != len(feedback):
        raise PexError(f"magic reported {nfb} extraction warnings but printed {len(feedback)}")
    if feedback:
        raise PexError(f"magic extraction warnings ({nfb}): " + "; ".join(sorted(set(feedback))))
    return {"netlist": netlist, "ext": ext, "log": log, "seconds": seconds, "markers": markers}


def top_labels_only(src, dst, top):
    """Copy the GDS src to dst with every text removed from the cells below `top` (a subcell
    placed twice, such as B3's two OTAs, would label two nets with one pin name; a subcell's
    label on a net that a top-cell label also names would give it two names). Returns the
    number of texts removed."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    topc = ly.cell(top)
    removed = 0
    if topc is not None:
        for c in ly.each_cell():
            if c.cell_index() == topc.cell_index():
                continue
            for li in ly.layer_indexes():
                texts = [s for s in c.shapes(li).each() if s.is_text()]
                for s in texts:
                    c.shapes(li).erase(s)
                removed += len(texts)
    ly.write(str(dst))
    return removed


def substrate_node(ext_path):
    """Name of the substrate node in a Magic .ext file, or None."""
    for line in Path(ext_path).read_text(errors="replace").splitlines():
        if line.startswith("substrate "):
            m = re.match(r'^substrate "([^"]*)"', line)
            if m:
                return m.group(1)
    return None


# ---------------------------------------------------------------- checks on one netlist

def check_netlist(net, pins, layout, want_caps=True):
    """The gates on one extracted netlist; returns a list of failure strings (empty = pass)."""
    fails = []
    missing = [p for p in pins if p not in net["ports"]]
    if missing:
        fails.append(f"declared pins missing from the extracted ports: {', '.join(missing)} "
                     f"(extracted ports: {' '.join(net['ports']) or 'none'})")
    extra = [p for p in net["ports"] if p not in pins]
    if extra:
        fails.append(f"extracted ports that are not declared pins: {', '.join(extra)}")
    if not net["devices"]:
        fails.append("no devices extracted")
        return fails
    try:
        kinds = device_kinds(net)
    except PexError as exc:
        fails.append(str(exc))
        return fails
    drawn = {k: layout[k] for k in KINDS}
    if kinds != drawn:
        fails.append(f"extracted devices {kinds} differ from the layout's gates, MIM plates and "
                     f"rppd bodies {drawn}")
    try:
        areas = gate_areas(net)
    except PexError as exc:
        fails.append(str(exc))
        return fails
    drawn_area = {"nmos": layout["gate_area_um2"]["nmos"], "pmos": layout["gate_area_um2"]["pmos"],
                  "cmim": layout["mim_area_um2"], "rppd": layout["rppd_area_um2"]}
    for kind, want in drawn_area.items():
        if abs(areas[kind] - want) > AREA_REL_TOL * want + AREA_ABS_TOL_UM2:
            fails.append(f"extracted {kind} w*l sum {areas[kind]:.4f} um2 differs from the layout's "
                         f"{want:.4f} um2")
    fails += match_rppd(net, layout["rppd_bodies"])[1]
    if want_caps and not any(c > 0 for _, _, c in net["caps"]):
        fails.append("no parasitic capacitor in the extracted netlist although capacitance was extracted")
    touched = set()
    for d in net["devices"]:
        touched.update(d["nodes"])
    for a, b, _ in net["res"]:
        touched.update((a, b))
    floating = [p for p in pins if p in net["ports"] and p not in touched]
    if floating:
        fails.append(f"pins connected to no device or resistor: {', '.join(floating)}")
    fails += body_fails(net, pins)
    return fails


def compare_runs(c_net, r_net):
    """Failures of the RC netlist against the C netlist of the same layout: ports, devices,
    at least one resistor, and the total capacitance within CTOTAL_REL_TOL (+ CTOTAL_ABS_TOL)."""
    fails = []
    c_sum, r_sum = summarize(c_net), summarize(r_net)
    if r_net["ports"] != c_net["ports"]:
        fails.append(f"ports {r_net['ports']} differ from the C run's {c_net['ports']}")
    if r_sum["devices_by_model"] != c_sum["devices_by_model"]:
        fails.append(f"devices {r_sum['devices_by_model']} differ from the C run's "
                     f"{c_sum['devices_by_model']}")
    if r_sum["res_count"] == 0:
        fails.append("no resistor extracted")
    c_tot, r_tot = c_sum["cap_total_fF"] * 1e-15, r_sum["cap_total_fF"] * 1e-15
    if abs(r_tot - c_tot) > CTOTAL_REL_TOL * abs(c_tot) + CTOTAL_ABS_TOL:
        fails.append(f"total capacitance {r_tot * 1e15:.3f} fF differs from the C run's "
                     f"{c_tot * 1e15:.3f} fF by more than {CTOTAL_REL_TOL:.0%} + "
                     f"{CTOTAL_ABS_TOL * 1e15:g} fF")
    return fails


# ---------------------------------------------------------------- the drop-in netlist

def dropin_text(magic_text, net, subckt, pins, header):
    """The netlist the benches include: Magic's subckt, renamed when a wrapper is needed, and
    `.subckt <subckt> <pins in declared order>`."""
    body = magic_text
    if net["ports"] == list(pins) and net["subckt"] == subckt:
        return header + body
    if sorted(net["ports"]) == sorted(pins) and len(set(pins)) == len(pins):
        # the same port names in another order: the .subckt line is written again in the
        # declared order (a port is bound by its name inside; no wrapper level, so that the
        # benches reach internal nodes as x<inst>.<net> as on the schematic)
        body, n = re.subn(rf"^\.subckt\s+{re.escape(net['subckt'])}\s[^\n]*(\n\+[^\n]*)*",
                          f".subckt {subckt} {' '.join(pins)}\n* Magic's port order: "
                          f"{' '.join(net['ports'])}", body, count=1,
                          flags=re.MULTILINE | re.IGNORECASE)
        if n != 1:
            raise PexError(f"no .subckt {net['subckt']} line to reorder")
        body = re.sub(rf"^(\.ends)\s+{re.escape(net['subckt'])}\s*$", rf"\1 {subckt}", body,
                      flags=re.MULTILINE | re.IGNORECASE)
        return header + body
    core = f"{subckt}_pex_core"
    body = re.sub(rf"^(\.subckt\s+){re.escape(net['subckt'])}(\s)", rf"\g<1>{core}\g<2>", body,
                  count=1, flags=re.MULTILINE | re.IGNORECASE)
    body = re.sub(rf"^(\.ends)\s+{re.escape(net['subckt'])}\s*$", r"\1", body,
                  flags=re.MULTILINE | re.IGNORECASE)
    wrapper = [f".subckt {subckt} {' '.join(pins)}",
               f"* Magic's port order: {' '.join(net['ports'])}",
               f"Xcore {' '.join(net['ports'])} {core}",
               ".ends", ""]
    return header + body + "\n" + "\n".join(wrapper)


# ---------------------------------------------------------------- ngspice load check

def effective_bias(pins, bias=None):
    """{pin: ('v', V) | ('i', A) | ('open',) | ('r', ohm, V)} for every pin: bias as given,
    vdd/vss at kit.VDD/0 V, any other pin VDD/2 through 100 kOhm."""
    bias = dict(bias or {})
    out = {}
    for p in pins:
        kind = bias.get(p)
        if kind is None and p in SUPPLY_PINS:
            kind = ("v", SUPPLY_PINS[p])
        if kind is None:
            kind = ("r", MID_R, MID_V)
        if kind[0] not in ("v", "i", "open", "r"):
            raise ValueError(f"bias kind {kind!r}")
        out[p] = tuple(kind)
    return out


def op_check_deck(netlist_name, subckt, pins, bias=None, options=(), includes=()):
    """A deck that loads the extracted netlist at mos_tt/cap_typ/res_typ and solves one operating point
    with the pins connected as effective_bias() says (currents flow from vdd into the pin).
    options: ngspice option lines of the block (op_options(): e.g. `.option rshunt=1e12` for a
    block whose switched-capacitor nodes have no DC path); includes: netlists of the blocks it
    instantiates (a schematic that calls another block's subcircuit)."""
    eff = effective_bias(pins, bias)
    lines = ["* oxstep.pex operating-point check of the extracted netlist",
             ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".lib cornerRES.lib res_typ",
             *[f".include {i}" for i in includes],
             f".include {netlist_name}", f".temp {kit.TEMP_C}", *options,
             f"Xdut {' '.join(pins)} {subckt}",
             f"Vmid oxmid 0 {MID_V}"]
    for p in pins:
        kind = eff[p]
        if kind[0] == "r":
            lines.append(f"V_{p}_ref oxref_{p} 0 {kind[2]}")
            lines.append(f"R_{p} {p} oxref_{p} {kind[1]}")
        elif kind[0] == "v":
            lines.append(f"V_{p} {p} 0 {kind[1]}")
        elif kind[0] == "i":
            src = "vdd" if "vdd" in pins else "oxmid"
            lines.append(f"I_{p} {src} {p} {kind[1]}")
    lines += [".control", "set num_threads=1", "op"]
    for p in pins:
        lines.append(f'echo "RESULT v_{p} $&v({p})"')
    if "vdd" in pins and eff["vdd"][0] == "v":
        lines.append('echo "RESULT i_vdd $&i(V_vdd)"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def op_check(netlist, subckt, pins, run_dir, bias=None, options=(), includes=()):
    """Run the op check in run_dir; returns the RESULT values; PexError when ngspice fails."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copyfile(netlist, run_dir / Path(netlist).name)
    expect = [f"v_{p}" for p in pins]
    deck = op_check_deck(Path(netlist).name, subckt, pins, bias, options=options,
                         includes=[str(Path(i).resolve()) for i in includes])
    try:
        return spice.run_deck(deck, run_dir, name="opcheck", expect=expect)
    except spice.SpiceError as exc:
        raise PexError(f"ngspice cannot load or solve the extracted netlist: {exc}") from None


# ---------------------------------------------------------------- the whole extraction

def extract(gds, top, pins, run_dir, subckt=None, resistance=True, bias=None, options=()):
    """Extract gds (top cell `top`) in run_dir; write <subckt>_pex.spice there and return the
    report dict, whose 'pass' is False when the R+C route was asked for and did not run (the C
    result is then written for inspection). PexError when a gate fails (no report written here)."""
    subckt = subckt or top
    run_dir = Path(run_dir)
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise PexError(f"missing or empty GDS: {gds}")
    kit.need_tool("magic")
    kit.need_tool("ngspice")
    run_dir.mkdir(parents=True, exist_ok=True)
    layout = layout_devices(gds, top)
    if sum(layout[k] for k in KINDS) == 0:
        raise PexError(f"the layout {gds} draws no MOS gate, no MIM plate and no rppd")

    report = {"block_top": top, "subckt": subckt, "gds": gds.name, "gds_sha256": kit.sha256(gds),
              "declared_pins": list(pins), "layout_devices": layout, "magic_seconds": {}}

    # C with coupling: always, and the fallback.
    c_run = run_magic(run_dir / "c", gds, top, pins, resistance=False)
    report["magic_seconds"]["c"] = round(c_run["seconds"], 2)
    c_text = c_run["netlist"].read_text()
    c_net = parse_netlist(c_text)
    fails = check_netlist(c_net, pins, layout)
    if fails:
        raise PexError("C extraction: " + "; ".join(fails))
    c_text, c_net, report["rppd_model_terms"] = in_model_terms(c_text, c_net, pins, layout)
    c_sum = summarize(c_net)
    report["c_run"] = c_sum
    report["substrate_node"] = substrate_node(c_run["ext"])

    candidates = []  # (route, why, text, net), best first
    c_why = "resistance not asked for"
    if resistance:
        try:
            r_run = run_magic(run_dir / "rc", gds, top, pins, resistance=True)
            report["magic_seconds"]["rc"] = round(r_run["seconds"], 2)
            r_text = r_run["netlist"].read_text()
            r_net = parse_netlist(r_text)
            r_fails = check_netlist(r_net, pins, layout)
            if not r_fails:
                r_text, r_net, _ = in_model_terms(r_text, r_net, pins, layout)
            report["rc_run"] = summarize(r_net)
            report["rc_rnode_cap_zeroed_fF"] = float(r_run["markers"].get("PEX_RNODE_CAP_AF", "nan")) * 1e-3
            r_fails += compare_runs(c_net, r_net)
            if r_fails:
                c_why = "RC result rejected: " + "; ".join(r_fails)
            else:
                candidates.append((ROUTE_RC, "extresist ran; devices, ports and total C agree with "
                                             "the C run", r_text, r_net))
        except PexError as exc:
            c_why = f"resistance extraction failed: {exc}"
            report["rc_error"] = str(exc)
    candidates.append((ROUTE_C, c_why, c_text, c_net))

    out = run_dir / f"{subckt}_pex.spice"
    for route, why, text, net in candidates:
        header = (f"* {subckt}: extracted by oxstep.pex from {gds.name} (top cell {top}), kit {kit.KIT}\n"
                  f"* route: {route} ({why})\n"
                  f"* ports in the declared order: {' '.join(pins)}\n")
        out.write_text(dropin_text(text, net, subckt, pins, header))
        final = parse_netlist_any(out.read_text(), subckt)
        if final != list(pins):
            raise PexError(f"written netlist's .subckt {subckt} ports {final} differ from the "
                           f"declared {pins}")
        try:
            op = op_check(out, subckt, pins, run_dir / "opcheck", bias=bias, options=options)
        except PexError as exc:
            if route == ROUTE_RC:
                report["rc_error"] = str(exc)
                nxt = candidates[-1]
                candidates[-1] = (nxt[0], f"RC netlist failed the ngspice check: {exc}", nxt[2], nxt[3])
                continue
            raise
        break
    chosen_text, chosen_net = text, net
    report["route"] = route
    report["route_reason"] = why
    report["op_check"] = {"corner": "mos_tt-cap_typ-res_typ",
                          "bias": {p: list(v) for p, v in effective_bias(pins, bias).items()},
                          "values": op}
    report["netlist"] = out.name
    report["ports"] = parse_netlist_any(out.read_text(), subckt)
    report["magic_ports"] = chosen_net["ports"]
    report["wrapper"] = chosen_net["ports"] != list(pins) or chosen_net["subckt"] != subckt
    s = summarize(chosen_net)
    report.update({
        "devices_total": s["devices_total"],
        "devices_by_type": s["devices_by_model"],
        "parasitic_cap_count": s["cap_count"],
        "parasitic_cap_total_fF": round(s["cap_total_fF"], 6),
        "parasitic_cap_negative_count": s["cap_negative_count"],
        "parasitic_cap_negative_total_fF": round(s["cap_negative_total_fF"], 6),
        "res_count": s["res_count"],
        "res_total_ohm": round(s["res_total_ohm"], 6),
        "cap_only_nets": cap_only_nets(chosen_net),
        "extracted_area_um2": gate_areas(chosen_net),
    })
    report["netlist_sha256"] = kit.sha256(out)
    if resistance and route != ROUTE_RC:
        report["pass"] = False
        report["fail_reason"] = (f"the R+C route did not run ({why}); a C-only extraction does not "
                                 f"give the parasitic R that L6 asks for")
    else:
        report["pass"] = True
    return report


def in_model_terms(text, net, pins, layout):
    """rppd_model_terms on a checked netlist, then the gates once more on the rewritten one."""
    text, done = rppd_model_terms(text, net, layout["rppd_bodies"])
    if not done:
        return text, net, done
    new = parse_netlist(text)
    fails = check_netlist(new, pins, layout)
    if fails:
        raise PexError("rppd lines rewritten in the model's terms: " + "; ".join(fails))
    return text, new, done


def parse_netlist_any(text, subckt):
    """Port list of `.subckt <subckt>` in a netlist that may hold several subckts."""
    for line in logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == subckt:
            return tok[2:]
    raise PexError(f"no .subckt {subckt} in the written netlist")


def largest_difference(a, b):
    """(key, |a[key] - b[key]|) of the largest absolute difference over the keys both hold;
    (None, None) when they share none."""
    keys = [k for k in a if k in b]
    if not keys:
        return None, None
    worst = max(keys, key=lambda k: abs(a[k] - b[k]))
    return worst, abs(a[worst] - b[worst])


def op_vs_schematic(schematic, subckt, pins, run_dir, extracted, bias, options=(), includes=()):
    """For the report only (no gate): the same operating point on the schematic netlist and the
    largest pin-voltage difference to the extracted one; the reason when it could not run."""
    if not Path(schematic).is_file():
        return {"ran": False, "reason": f"no schematic netlist {Path(schematic).name}"}
    try:
        vals = op_check(schematic, subckt, pins, Path(run_dir) / "opcheck_schematic", bias=bias,
                        options=options, includes=includes)
    except PexError as exc:
        return {"ran": False, "reason": str(exc)}
    worst, dv = largest_difference({k: v for k, v in extracted.items() if k.startswith("v_")},
                                   {k: v for k, v in vals.items() if k.startswith("v_")})
    out = {"ran": True, "values": vals, "max_abs_dv": dv, "max_abs_dv_at": worst}
    if "i_vdd" in vals and "i_vdd" in extracted:
        out["i_vdd_schematic"], out["i_vdd_extracted"] = vals["i_vdd"], extracted["i_vdd"]
    return out


# ---------------------------------------------------------------- the flow step

def block_bias(block):
    """The block's bias for the operating-point check: op_bias() of blocks/<b>/sizing.py, or None
    (every pin then as effective_bias() says)."""
    sizing = kit.load_block_module(block, "sizing", required=False)
    fn = getattr(sizing, "op_bias", None) if sizing else None
    return fn() if fn else None


def block_op_options(block):
    """The block's ngspice option lines for the operating-point check (op_options() of its
    sizing), or none."""
    sizing = kit.load_block_module(block, "sizing", required=False)
    fn = getattr(sizing, "op_options", None) if sizing else None
    return list(fn()) if fn else []


def used_schematics(block):
    """The schematic netlists of the blocks that block.yaml `uses` and that have one (the
    subcircuits a schematic netlist of this block calls)."""
    out = []
    for b in kit.block_yaml(block).get("uses") or []:
        p = kit.block_build(b) / f"{b}.spice"
        if p.is_file():
            out.append(p)
    return out


def step(block, **opts):
    """make pex BLOCK=<block>: 0 when the extraction gate passes (the R+C route ran)."""
    build = kit.block_build(block)
    run_dir = build / "pex"
    report_path = run_dir / "pex.json"
    try:
        subckt, pins = block_info(block)
        gds = build / f"{block}.gds"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        bias = block_bias(block)
        options = block_op_options(block)
        rep = extract(gds, subckt, pins, run_dir, subckt=subckt, bias=bias, options=options)
    except (PexError, kit.KitError) as exc:
        run_dir.mkdir(parents=True, exist_ok=True)
        report_path.write_text(json.dumps({"block": block, "pass": False, "route": None,
                                           "error": str(exc)}, indent=2) + "\n")
        print(f"PEX FAIL {block}: {exc}")
        return 1
    rep["block"] = block
    rep["op_vs_schematic"] = op_vs_schematic(build / f"{block}.spice", subckt, pins, run_dir,
                                             rep["op_check"]["values"], bias, options=options,
                                             includes=used_schematics(block))
    report_path.write_text(json.dumps(rep, indent=2) + "\n")
    print(f"PEX {block}: route {rep['route']} ({rep['route_reason']})")
    print(f"  devices {rep['devices_by_type']}, parasitic C {rep['parasitic_cap_count']} "
          f"({rep['parasitic_cap_total_fF']:.2f} fF), R {rep['res_count']}, "
          f"magic {rep['magic_seconds']} s")
    ovs = rep["op_vs_schematic"]
    if ovs.get("ran"):
        print(f"  op point vs schematic: largest pin difference {ovs['max_abs_dv'] * 1e3:.2f} mV "
              f"({ovs['max_abs_dv_at']})")
    print(f"  netlist {run_dir / rep['netlist']}")
    if not rep["pass"]:
        print(f"PEX FAIL {block}: {rep['fail_reason']}")
        return 1
    return 0
