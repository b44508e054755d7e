"""python3 -m oxstep <step> --block <block> [options]: run one flow step; exit non-zero on a failed gate."""
import argparse
import importlib
import sys

STEPS = {
    "netlist": ("oxstep.netlist", {}),
    "sim": ("oxstep.bench", {"source": "schematic"}),
    "layout": ("oxstep.layout", {}),
    "drc": ("oxstep.drc", {}),
    "guardring": ("oxstep.guardring", {}),
    "capgate": ("oxstep.capgate", {}),
    "lvs": ("oxstep.lvs", {}),
    "pex": ("oxstep.pex", {}),
    "pexsim": ("oxstep.bench", {"source": "extracted"}),
    "check": ("oxstep.check", {}),
    "datasheet": ("oxstep.datasheet", {}),
    "unmet": ("oxstep.unmet", {}),
    # a digital block (block.yaml kind: rtl): its testbench with Icarus, its Verilator library
    "rtl": ("oxstep.rtl", {"part": "rtl"}),
    "cosim": ("oxstep.rtl", {"part": "cosim"}),
}


def list_main(argv):
    """python3 -m oxstep blocks: every block in dependency order; python3 -m oxstep steps B: the
    flow's steps of block B (oxstep.kit.block_steps)."""
    from . import kit
    part = argv[2] if argv[0] == "steps" and len(argv) == 3 else None
    if argv[0] == "steps" and (len(argv) not in (2, 3) or part not in (None, "first", "rest")) \
            or argv[0] == "blocks" and len(argv) != 1:
        print("usage: python3 -m oxstep blocks | python3 -m oxstep steps <block> [first|rest]",
              file=sys.stderr)
        return 2
    try:
        out = kit.blocks_in_order() if argv[0] == "blocks" else kit.block_steps(argv[1])
        if part is not None:
            # first: the steps that make the block's netlist or model (what a block that uses
            # it needs); rest: the others. `make test` runs every block's first steps in order,
            # then the rest of every block at once.
            first = [s for s in out if s in ("netlist", "rtl", "cosim")]
            out = first if part == "first" else [s for s in out if s not in first]
    except kit.KitError as e:
        print(f"oxstep {argv[0]}: FAIL: {e}", file=sys.stderr)
        return 2
    print(" ".join(out))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("blocks", "steps"):
        return list_main(argv)
    ap = argparse.ArgumentParser(prog="oxstep")
    ap.add_argument("step", choices=sorted(STEPS))
    ap.add_argument("--block", required=True, help="a folder under blocks/ (make runs every one)")
    ap.add_argument("--form", choices=["short", "full"], default="short",
                    help="corner set: short (3 corners, CI) or full (45)")
    ap.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    ap.add_argument("--lvs-netlist", default=None)
    ap.add_argument("--lvs-gds", default=None)
    ap.add_argument("--sources", default=None,
                    help="check: comma list of sources (schematic, extracted); default both")
    ap.add_argument("--corners", default=None,
                    help="sim, pexsim, check: comma list of corner names of the form (a narrower "
                         "run: the planted-fault tests; such a check is no sign-off)")
    ap.add_argument("--figures-only", action="store_true",
                    help="check: judge the figures only, not DRC/LVS/PEX (a partial check, not a sign-off)")
    args = ap.parse_args(argv)
    modname, fixed = STEPS[args.step]
    mod = importlib.import_module(modname)
    opts = dict(fixed)
    opts.update(form=args.form, jobs=args.jobs, lvs_netlist=args.lvs_netlist, lvs_gds=args.lvs_gds)
    if args.sources is not None:
        opts["sources"] = args.sources
    if args.figures_only:
        opts["figures_only"] = True
    if args.corners is not None:
        names = [c.strip() for c in args.corners.split(",") if c.strip()]
        if args.step in ("sim", "pexsim"):
            opts["only"] = names
        elif args.step == "check":
            opts["corners"] = names
        else:
            ap.error(f"--corners applies to sim, pexsim and check, not {args.step}")
    rc = mod.step(args.block, **opts)
    return int(rc)


if __name__ == "__main__":
    sys.exit(main())
