"""LVS with the kit's KLayout deck (pins and device sizes), plus the port-order check.

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=<gds>
        --netlist=<cdl> --topcell=<top> --run_dir=<dir> --run_mode=deep

The runner exits 0 whether or not the netlists match, so the verdict is read from its outputs, all
of which must agree: the deck log (<gds stem>.log) must hold exactly one verdict line and its
completion line; the cross-reference in <gds stem>.lvsdb must pair every circuit, device, net and
pin with status Match and every pin paired with a pin (a pin left on a dangling net is reported
as Match by KLayout; the deck's flag_missing_ports and this check both catch it); a paired device
whose compared parameters differ is a property error. The deck leaves an rppd whose w, l, ps or b
differ unpaired (with its nets and pins) where it pairs a MOS with a mismatch: unpaired devices are
paired again by a second compare of the two netlists with parameters ignored (repair_by_topology),
and a pair whose terminal nets all match and whose parameters differ is a property error too;
neither netlist may hold a black box (a circuit with no devices and no subcircuits, or a log line
naming one). A missing or truncated log or database, or a missing tool, fails.

The deck pairs top-level pins by name, so two swapped ports in the reference netlist's `.subckt`
line would pass; the port-order check compares that line with the block's declared pin order
(blocks/<block>/block.yaml `pins:`).

A block that places another laid-out block (its CDL calls `X... <subckt>` of a block in block.yaml
`uses`) is compared hierarchically: the reference netlist is the block's CDL followed by the CDL
subcircuit of each block it calls, and of each block those call (build/<used>/<used>.cdl, as the
used block's netlist step wrote it; a missing one fails), written to the report folder as
<block>_lvs.cdl; each used subcircuit's `.subckt` line must list its block.yaml pins in order. The
deck's alignment pairs the layout cell of that name with the subcircuit (a layout cell no
subcircuit names is flattened into its parent), so the used block is extracted and compared like
every other device, never as a black box. A used block's pin that the layout leaves open (its net
reaches nothing outside the used cell, so the extracted cell has no pin there) is a reference pin
without a layout partner; it is accepted only when, at every call of that subcircuit in the
reference, the pin's net reaches nothing else (no device, no other subcircuit pin, no pin of the
caller): details 'open_subcircuit_pins'. Any other unpaired pin is a problem.

step(block, lvs_netlist=None, lvs_gds=None): LVS of build/<block>/<block>.gds against
build/<block>/<block>.cdl (with the used blocks' subcircuits, above); writes
build/<block>/lvs/lvs.json {block, top, gds, gds_sha256, netlist, netlist_sha256, used_netlists,
match, port_order_ok, details} and returns 0 only if both pass. With other files
(lvs_gds, lvs_netlist: `make lvs BLOCK=<b> LVS_GDS=... LVS_NETLIST=...`) the report goes to
build/<block>/override/lvs/lvs.json and the block's own verdict is left as it was.
"""
import json
import re
import subprocess
import sys
import time
from pathlib import Path


from . import kit, spice

MATCH_LINE = "Congratulations! Netlists match."
NOMATCH_LINE = "Netlists don't match"
DONE_LINE = re.compile(r"LVS Total Run time [0-9.]+ seconds")


class LvsError(RuntimeError):
    """The LVS could not give a trustworthy verdict."""


def block_pins(block):
    try:
        return kit.block_yaml(block)["pins"]
    except kit.KitError as e:
        raise LvsError(str(e)) from None


def subckt_ports(netlist_text, name):
    """Ports of `.subckt <name>` in a SPICE/CDL text ('+' continuation lines joined); LvsError
    if the line is missing or appears twice. Parameters (a=b) after the ports are dropped."""
    found = []
    for ln in spice.join_continuations(netlist_text):
        toks = ln.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == name.lower():
            found.append([t for t in toks[2:] if "=" not in t])
    if not found:
        raise LvsError(f"no .subckt {name} line in the netlist")
    if len(found) > 1:
        raise LvsError(f".subckt {name} is defined {len(found)} times")
    return found[0]


def port_order(netlist, top, pins):
    """(ok, message): the .subckt line's ports must equal pins, in order."""
    try:
        ports = subckt_ports(Path(netlist).read_text(), top)
    except (LvsError, OSError) as e:
        return False, str(e)
    if ports == list(pins):
        return True, "ports in declared order"
    if sorted(ports) == sorted(pins):
        bad = [f"{i}:{a}!={b}" for i, (a, b) in enumerate(zip(ports, pins)) if a != b]
        return False, f"ports out of declared order at {', '.join(bad)}"
    return False, f"ports {ports} are not the declared pins {list(pins)}"


def port_order_diff(netlist, top, pins):
    """[[position, port in the .subckt line, declared pin], ...] where they differ; None when the
    line cannot be read."""
    try:
        ports = subckt_ports(Path(netlist).read_text(), top)
    except (LvsError, OSError):
        return None
    n = max(len(ports), len(pins))
    ports, want = list(ports) + [None] * (n - len(ports)), list(pins) + [None] * (n - len(pins))
    return [[i, a, b] for i, (a, b) in enumerate(zip(ports, want)) if a != b]


def lvs_dir():
    return kit.klayout_tech() / "tech" / "lvs"


def run_deck(gds, netlist, top, run_dir):
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    kit.fresh_dir(run_dir)
    kit.need_tool("klayout")
    script = lvs_dir() / "run_lvs.py"
    if not script.is_file():
        raise kit.KitError(f"missing {script}")
    for f in (gds, netlist):
        if not f.is_file():
            raise LvsError(f"no input {f}")
    cmd = [sys.executable, str(script), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.monotonic()
    r = subprocess.run(cmd, cwd=str(run_dir), env=kit.tool_env(run_dir),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    dt = time.monotonic() - t0
    (run_dir / "run_lvs.out").write_text(r.stdout)
    return r.returncode, r.stdout, dt


def outputs(gds, run_dir):
    base = Path(gds).name.split(".")[0]   # as run_lvs.py names them
    return Path(run_dir) / f"{base}.log", Path(run_dir) / f"{base}.lvsdb"


def read_verdict(log, lvsdb, top):
    """(match, details) from the deck log and the cross-reference; LvsError if either is
    missing, truncated or undecided."""
    import klayout.db as kdb
    log, lvsdb = Path(log), Path(lvsdb)
    if not log.is_file():
        raise LvsError(f"no LVS log {log.name}")
    text = log.read_text(errors="replace")
    n_ok, n_bad = text.count(MATCH_LINE), text.count(NOMATCH_LINE)
    if n_ok + n_bad != 1:
        raise LvsError(f"LVS log has {n_ok} match and {n_bad} mismatch lines (need exactly one)")
    if not DONE_LINE.search(text):
        raise LvsError("LVS log has no completion line (truncated run)")
    log_match = n_ok == 1
    details = {"log_verdict": "match" if log_match else "mismatch"}
    if re.search(r"black[ -]?box", text, re.IGNORECASE):
        details["black_box"] = "log names a black box"

    if not lvsdb.is_file():
        raise LvsError(f"no LVS database {lvsdb.name}")
    db = kdb.LayoutVsSchematic()
    try:
        db.read(str(lvsdb))
    except Exception as e:  # klayout raises RuntimeError subclasses on a bad file
        raise LvsError(f"LVS database {lvsdb.name} does not read: {e}") from None
    xref, lay, ref = db.xref(), db.netlist(), db.reference
    if xref is None or lay is None or ref is None:
        raise LvsError(f"LVS database {lvsdb.name} lacks a netlist or the cross-reference")
    NX = kdb.NetlistCrossReference
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise LvsError("cross-reference holds no circuit pair")
    tops = [p for p in pairs if p.first() and p.second()
            and p.first().name.lower() == top.lower() and p.second().name.lower() == top.lower()]
    if len(tops) != 1:
        raise LvsError(f"cross-reference does not pair the top cell {top} exactly once")
    problems, prop_errors, prop_devices, unpaired = [], [], [], {"layout": [], "reference": []}
    open_pins = []
    unpaired_devs = []   # (circuit, layout circuit, reference circuit, layout / reference device or None)
    for cp in pairs:
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        if cp.status() != NX.Match:
            problems.append(f"circuit {cname}: {_status(cp.status())}")
        for dp in xref.each_device_pair(cp):
            if dp.status() == NX.Match:
                continue
            da, dbv = dp.first(), dp.second()
            if da is not None and dbv is not None and _differing(da, dbv):
                _property_error(prop_errors, prop_devices, cname, da, dbv, "deck")
            elif da is not None and dbv is not None:
                problems.append(f"{cname}: device {_dev(da)} / {_dev(dbv)} "
                                f"{_status(dp.status())} (same sizes, other connections)")
            else:
                unpaired_devs.append((cname, a.name.lower() if a else None,
                                      b.name.lower() if b else None, da, dbv))
        for np_ in xref.each_net_pair(cp):
            if np_.status() != NX.Match:
                na, nb = np_.first(), np_.second()
                problems.append(f"{cname}: net {na.name if na else '-'} / {nb.name if nb else '-'} "
                                f"{_status(np_.status())}")
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            if pa is None and pb is not None and b is not None and b.name.lower() != top.lower() \
                    and open_in_every_call(ref, b, pb):
                open_pins.append(f"{b.name}:{pb.name()}")
                continue
            if pa is None or pb is None:   # KLayout marks a pin on a dangling net as Match
                problems.append(f"{cname}: unpaired pin {pa.name() if pa else '-'} / "
                                f"{pb.name() if pb else '-'}")
                if pa is not None:
                    unpaired["layout"].append(pa.name())
                if pb is not None:
                    unpaired["reference"].append(pb.name())
            elif pp.status() != NX.Match:
                problems.append(f"{cname}: pin {pa.name() if pa else '-'} / "
                                f"{pb.name() if pb else '-'} {_status(pp.status())}")
    # The deck leaves a resistor whose w, l, ps or b differ unpaired (with its nets and pins)
    # instead of pairing it with a parameter mismatch as it does MOS: pair such devices by
    # topology alone and report those whose compared parameters differ as property errors.
    lay_left = {(ca, a.id()): a for _, ca, _, a, _ in unpaired_devs if a is not None}
    ref_left = {(cb, b.id()): b for _, _, cb, _, b in unpaired_devs if b is not None}
    if lay_left and ref_left:
        try:
            repaired = repair_by_topology(lay, ref)
        except Exception as e:  # klayout raises RuntimeError subclasses
            repaired = {}
            details["repair_error"] = f"topology re-compare failed: {e}"
        for cname, ca, _, a, _ in unpaired_devs:
            rkey = repaired.get((ca, a.id())) if a is not None else None
            if rkey is None or rkey not in ref_left or not _differing(a, ref_left[rkey]):
                continue
            _property_error(prop_errors, prop_devices, cname, a, ref_left[rkey],
                            "topology, parameters ignored")
            del lay_left[(ca, a.id())], ref_left[rkey]
    for cname, ca, cb, a, b in unpaired_devs:
        if (a is not None and (ca, a.id()) in lay_left) or (b is not None and (cb, b.id()) in ref_left):
            problems.append(f"{cname}: unpaired device {_dev(a) if a else '-'} / {_dev(b) if b else '-'}")
    black = []
    details["devices"] = {}
    for nl, side in ((lay, "layout"), (ref, "reference")):
        n_dev = 0
        for c in nl.each_circuit():
            nd = sum(1 for _ in c.each_device())
            ns = sum(1 for _ in c.each_subcircuit())
            n_dev += nd
            if nd == 0 and ns == 0:
                black.append(f"{side} circuit {c.name} has no devices")
        details["devices"][side] = n_dev
        if n_dev == 0:
            black.append(f"{side} netlist has no devices")
    if black:
        details["black_box"] = "; ".join(black)
    details["problems"] = problems[:50]
    details["property_errors"] = prop_errors[:50]
    details["property_error_devices"] = prop_devices[:50]
    details["unpaired_pins"] = {k: sorted(v) for k, v in unpaired.items()}
    details["open_subcircuit_pins"] = sorted(open_pins)
    details["joined_pins"] = joined_pins(lay, top)
    xref_match = not problems and not prop_errors
    details["xref_verdict"] = "match" if xref_match else "mismatch"
    if log_match != xref_match:
        details["disagreement"] = "log and cross-reference disagree"
    match = log_match and xref_match and not black and "black_box" not in details
    return match, details


def open_in_every_call(ref, circuit, pin):
    """True when `circuit` (of the reference netlist `ref`) is called at least once and at every
    call the net on `pin` reaches nothing else: no device terminal, no pin of the caller, and no
    subcircuit pin but this one."""
    calls = 0
    for c in ref.each_circuit():
        for sc in c.each_subcircuit():
            if sc.circuit_ref().name != circuit.name:
                continue
            calls += 1
            net = sc.net_for_pin(pin.id())
            if net is None:
                continue                  # the call leaves it unconnected
            if net.terminal_count() != 0 or net.pin_count() != 0 or net.subcircuit_pin_count() != 1:
                return False
    return calls > 0


def joined_pins(netlist, top):
    """Sorted lists of the top circuit's pin labels that share one layout net (a short between
    pins), e.g. [['outn', 'outp']]: KLayout gives such a net one pin named 'outn,outp'."""
    c = next((x for x in netlist.each_circuit() if x.name.lower() == top.lower()), None)
    if c is None:
        return []
    out = []
    for net in c.each_net():
        names = set()
        for pr in net.each_pin():
            names.update(x.strip() for x in c.pin_by_id(pr.pin_id()).name().split(",") if x.strip())
        if len(names) > 1:
            out.append(sorted(names))
    return sorted(out)


def _status(s):
    import klayout.db as kdb
    NX = kdb.NetlistCrossReference
    for name in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None_"):
        if s == getattr(NX, name):
            return name
    return str(s)


# KLayout's default parameter compare (no tolerance set by the deck): a primary parameter differs
# when |a - b| > 1e-6 x mean(|a|, |b|) (measured with rppd w: 1.2e-6 relative fails, 0.8e-6 passes).
REL_TOL = 1e-6


def _compared(d):
    """Names of the primary parameters of a device's class: those the deck compares."""
    return [pd.name for pd in d.device_class().parameter_definitions() if pd.is_primary]


def _sizes(d):
    """{W, L, ... (upper case)} of a device: its compared parameters (MOS W, L, RFMODE; rppd W, L,
    PS, B, M; um, rounded to 1e-7 um)."""
    return {n.upper(): round(d.parameter(n), 7) for n in _compared(d)}


def _differing(a, b):
    """Upper-case names of the compared parameters of two devices that differ beyond REL_TOL."""
    sa, sb = _sizes(a), _sizes(b)
    out = []
    for n in sorted(set(sa) | set(sb)):
        va, vb = sa.get(n), sb.get(n)
        if va is None or vb is None or abs(va - vb) > REL_TOL * 0.5 * (abs(va) + abs(vb)):
            out.append(n)
    return out


def _property_error(prop_errors, prop_devices, cname, da, dbv, paired_by):
    diff = _differing(da, dbv)
    prop_errors.append(f"{cname}: {_dev(da)} vs {_dev(dbv)}: {', '.join(diff)} differ")
    prop_devices.append({"circuit": cname, "layout": da.expanded_name(),
                         "reference": dbv.expanded_name(), "layout_sizes": _sizes(da),
                         "reference_sizes": _sizes(dbv), "differs": diff, "paired_by": paired_by})


def repair_by_topology(lay, ref):
    """{(circuit, layout device id): (circuit, reference device id)} from a second compare of
    copies of the two netlists with every parameter ignored (connections only; names compared
    case-insensitively as the deck's SPICE reader does): device pairs with status Match whose
    terminal nets are all paired with each other with status Match."""
    import klayout.db as kdb
    a, b = lay.dup(), ref.dup()
    for nl in (a, b):
        nl.case_sensitive = False
        for dc in nl.each_device_class():
            if dc.equal_parameters is not None:
                raise LvsError(f"device class {dc.name} has a parameter compare of its own")
            for pd in dc.parameter_definitions():   # the default compare reads primary ones only
                dc.enable_parameter(pd.name, False)
    xr = kdb.NetlistCrossReference()
    kdb.NetlistComparer().compare(a, b, xr)
    match = kdb.NetlistCrossReference.Match
    out = {}
    for cp in xr.each_circuit_pair():
        ca, cb = cp.first(), cp.second()
        if ca is None or cb is None:
            continue
        # (Circuit.each_net on these copies corrupted the heap here: net names from the pairs)
        pairs = [(np_.first(), np_.second(), np_.status()) for np_ in xr.each_net_pair(cp)]
        names = [n.expanded_name() for n, _, _ in pairs if n is not None]
        if len(names) != len(set(names)):   # two layout nets of one name: not told apart here
            continue
        nets = {}   # layout net name -> reference net name, for net pairs with status Match
        for na, nb, st in pairs:
            if na is not None and nb is not None and st == match:
                nets[na.expanded_name()] = nb.expanded_name()

        def terminal_nets(d):
            return [d.net_for_terminal(td.id()) for td in d.device_class().terminal_definitions()]

        for dp in xr.each_device_pair(cp):
            da, db_ = dp.first(), dp.second()
            if da is None or db_ is None or dp.status() != match:
                continue
            ta, tb = terminal_nets(da), terminal_nets(db_)
            if None in ta or None in tb or len(ta) != len(tb):
                continue
            mapped = [nets.get(n.expanded_name()) for n in ta]
            if None not in mapped and sorted(mapped) == sorted(n.expanded_name() for n in tb):
                out[(ca.name.lower(), da.id())] = (cb.name.lower(), db_.id())
    return out


def _dev(d):
    dc = d.device_class()
    params = [f"{n}={v:g}" for n, v in _sizes(d).items()]
    return f"{dc.name} {d.expanded_name()} ({', '.join(params)})"


def pin_labels_only(src, dst, top, pins):
    """Copy the GDS src to dst with the top cell's texts that name no declared pin removed (the
    subcells' texts kept: a used block's cell names its own pins). Returns the removed texts'
    names, sorted. LvsError when src cannot be read or has no cell `top`."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(src))
    except Exception as exc:
        raise LvsError(f"cannot read {src}: {exc}") from None
    cell = ly.cell(top)
    if cell is None:
        raise LvsError(f"{src} has no cell {top}")
    removed = []
    for li in ly.layer_indexes():
        for sh in [x for x in cell.shapes(li).each() if x.is_text()]:
            if sh.text_string not in pins:
                removed.append(sh.text_string)
                cell.shapes(li).erase(sh)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return sorted(removed)


def run(gds, netlist, top, run_dir, pins):
    """Run and judge; never raises for a failed or broken run (the failure is in the dict)."""
    res = {"gds": str(gds), "netlist": str(netlist), "top": top,
           "deck": "ihp-sg13g2 klayout run_lvs.py --run_mode=deep",
           "match": False, "port_order_ok": False, "runtime_s": None, "passed": False,
           "details": {}}
    ok, msg = port_order(netlist, top, pins)
    res["port_order_ok"] = ok
    res["details"]["port_order"] = msg
    res["details"]["port_order_diff"] = port_order_diff(netlist, top, pins)
    try:
        # the deck makes every label of the top cell a pin: the internal nets' labels (names the
        # extracted netlist keeps for the benches) are left out of the copy it reads
        lvs_gds = Path(run_dir).resolve().parent / "lvs_input" / Path(gds).name
        res["internal_labels_left_out"] = pin_labels_only(gds, lvs_gds, top, pins)
        rc, out, dt = run_deck(lvs_gds, netlist, top, run_dir)
        res["runtime_s"] = round(dt, 1)
        if rc != 0:
            raise LvsError(f"run_lvs.py exited {rc}")
        log, db = outputs(lvs_gds, run_dir)
        match, det = read_verdict(log, db, top)
        res["match"] = match
        res["details"].update(det)
    except (LvsError, kit.KitError, OSError) as e:
        res["details"]["error"] = str(e)
    res["passed"] = bool(res["match"] and res["port_order_ok"])
    return res


def report_dir(block, override):
    """build/<b>/lvs for the block's own files; build/<b>/override/lvs for other files (a run on
    other files never replaces the block's verdict)."""
    out = kit.block_build(block)
    return out / "override" / "lvs" if override else out / "lvs"


def _calls_and_defs(text):
    """({called subckt}, {defined subckt}) of a CDL text, lower case: an X line's last token
    that is no parameter, and each .subckt line's name."""
    calls, defs = set(), set()
    for ln in spice.join_continuations(text):
        toks = ln.split()
        if not toks:
            continue
        if toks[0].lower() == ".subckt" and len(toks) >= 2:
            defs.add(toks[1].lower())
        elif toks[0][:1].upper() == "X":
            plain = [t for t in toks[1:] if "=" not in t]
            if plain:
                calls.add(plain[-1].lower())
    return calls, defs


def used_blocks(block, _seen=None):
    """{subckt (lower case): (block, subckt, pins)} of the blocks that `block` uses (block.yaml
    `uses`, and theirs in turn) and that have a subcircuit."""
    seen = _seen if _seen is not None else set()
    out = {}
    for b in kit.block_yaml(block).get("uses") or []:
        if b in seen:
            continue
        seen.add(b)
        info = kit.block_yaml(b)
        if info.get("subckt"):
            out[info["subckt"].lower()] = (b, info["subckt"], list(info["pins"]))
        out.update(used_blocks(b, seen))
    return out


def compose_netlist(block, netlist, dest):
    """The reference netlist of a block that calls other laid-out blocks: `netlist` followed by
    build/<b>/<b>.cdl of each used block it calls and does not define, and of each block those
    call, written to dest. Returns [{block, netlist, netlist_sha256, port_order_ok, port_order}]
    (empty when it calls none; dest is then a copy of netlist). LvsError when a called used
    block's CDL is missing."""
    text = Path(netlist).read_text()
    uses = used_blocks(block)
    pieces, used = [text], []
    calls, defs = _calls_and_defs(text)
    todo = sorted(c for c in calls - defs if c in uses)
    while todo:
        sub = todo.pop(0)
        b, name, pins = uses[sub]
        f = kit.block_build(b) / f"{b}.cdl"
        if not f.is_file():
            raise LvsError(f"{block} calls {name}: no {f} (run the netlist step of {b})")
        t = f.read_text()
        ok, msg = port_order(f, name, pins)
        used.append({"block": b, "netlist": str(f), "netlist_sha256": kit.sha256(f),
                     "port_order_ok": ok, "port_order": msg})
        pieces.append(t)
        c2, d2 = _calls_and_defs(t)
        defs |= d2 | {sub}
        todo = sorted(set(todo) | {c for c in c2 - defs if c in uses})
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text("".join(p if p.endswith("\n") else p + "\n" for p in pieces))
    return used


def step(block, lvs_netlist=None, lvs_gds=None, **opts):
    out = kit.block_build(block)
    override = bool(lvs_netlist or lvs_gds)
    gds = Path(lvs_gds or out / f"{block}.gds")
    netlist = Path(lvs_netlist or out / f"{block}.cdl")
    lvs_out = report_dir(block, override)
    try:
        pins = block_pins(block)
    except (LvsError, OSError) as e:
        print(f"LVS {block}: FAIL: {e}", file=sys.stderr)
        return 1
    ref = lvs_out / f"{block}_lvs.cdl"
    used, compose_error = [], None
    try:
        if not netlist.is_file():
            raise LvsError(f"no input {netlist}")
        used = compose_netlist(block, netlist, ref)
    except (LvsError, kit.KitError, OSError) as e:
        compose_error = str(e)
        ref.unlink(missing_ok=True)
    if compose_error is None:
        res = run(gds, ref, block, lvs_out / "run", pins)
    else:                          # no reference netlist: the deck is not run
        res = {"gds": str(gds), "netlist": str(netlist), "top": block,
               "deck": "ihp-sg13g2 klayout run_lvs.py --run_mode=deep", "match": False,
               "port_order_ok": port_order(netlist, block, pins)[0], "runtime_s": None,
               "passed": False, "details": {"error": compose_error}}
    res.update(identity(block, block, gds, netlist, override))
    res["reference_netlist"] = str(ref) if compose_error is None else None
    res["used_netlists"] = used
    bad_used = [u for u in used if not u["port_order_ok"]]
    if bad_used:
        res["details"]["used_port_order"] = [f"{u['block']}: {u['port_order']}" for u in bad_used]
        res["passed"] = False
    lvs_out.mkdir(parents=True, exist_ok=True)
    (lvs_out / "lvs.json").write_text(json.dumps(res, indent=1) + "\n")
    where = f" (other files; verdict in {lvs_out}, the block's own verdict untouched)" if override else ""
    if res["passed"]:
        print(f"LVS {block}: match, ports in declared order ({res['runtime_s']} s){where}")
        return 0
    print(f"LVS {block}: FAIL: match={res['match']} port_order_ok={res['port_order_ok']}{where}",
          file=sys.stderr)
    for k in ("error", "port_order", "used_port_order", "black_box", "disagreement"):
        if k in res["details"]:
            print(f"  {k}: {res['details'][k]}", file=sys.stderr)
    for p in res["details"].get("property_errors", [])[:10] + res["details"].get("problems", [])[:10]:
        print(f"  {p}", file=sys.stderr)
    return 1


def identity(block, top, gds, netlist, override):
    """The block and the files a report judged: path and SHA-256 (None when a file is missing)."""
    return {"block": block, "top": top, "override": override, "gds": str(gds),
            "gds_sha256": kit.sha256_or_none(gds), "netlist": str(netlist),
            "netlist_sha256": kit.sha256_or_none(netlist)}
