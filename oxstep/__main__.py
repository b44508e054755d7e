"""python3 -m oxstep <step> --block <block> [options]: run one flow step; exit non-zero on a failed gate."""
import argparse
import importlib
import sys

STEPS = {
    "netlist": ("oxstep.netlist", {}),
    "sim": ("oxstep.bench", {"source": "schematic"}),
    "layout": ("oxstep.layout", {}),
    "drc": ("oxstep.drc", {}),
    "lvs": ("oxstep.lvs", {}),
    "pex": ("oxstep.pex", {}),
    "pexsim": ("oxstep.bench", {"source": "extracted"}),
    "check": ("oxstep.check", {}),
    "datasheet": ("oxstep.datasheet", {}),
    "unmet": ("oxstep.unmet", {}),
}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="oxstep")
    ap.add_argument("step", choices=sorted(STEPS))
    ap.add_argument("--block", default="ota")
    ap.add_argument("--form", choices=["short", "full"], default="short",
                    help="corner set: short (3 corners, CI) or full (45)")
    ap.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    ap.add_argument("--lvs-netlist", default=None)
    ap.add_argument("--lvs-gds", default=None)
    args = ap.parse_args(argv)
    modname, fixed = STEPS[args.step]
    mod = importlib.import_module(modname)
    opts = dict(fixed)
    opts.update(form=args.form, jobs=args.jobs, lvs_netlist=args.lvs_netlist, lvs_gds=args.lvs_gds)
    rc = mod.step(args.block, **opts)
    return int(rc)


if __name__ == "__main__":
    sys.exit(main())
