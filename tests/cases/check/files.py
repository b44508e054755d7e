"""Stand-ins for the demo block's own files (test inputs, not a layout or a circuit): the reports
and results under outputs/demo name these contents' SHA-256, as the flow's reports name the files
they judged. write(bdir) puts them where the check looks for them."""
from pathlib import Path

CONTENTS = {
    "demo.gds": b"made-up stand-in for the demo block's GDS (test input)\n",
    "demo.cdl": b"* made-up stand-in for the demo block's LVS netlist (test input)\n"
                b".subckt demo inp inn outp outn vdd vss\n.ends\n",
    "demo.spice": b"* made-up stand-in for the demo block's simulation netlist (test input)\n"
                  b".subckt demo inp inn outp outn vdd vss\n.ends\n",
    "pex/demo_pex.spice": b"* made-up stand-in for the demo block's extracted netlist (test input)\n"
                          b".subckt demo inp inn outp outn vdd vss\n.ends\n",
}


def write(bdir):
    """Write the stand-ins under bdir (build/demo)."""
    for rel, data in CONTENTS.items():
        p = Path(bdir) / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_bytes(data)
    return bdir
