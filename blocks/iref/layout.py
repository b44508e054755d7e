"""B1 layout: the layout engine (oxstep.layout) drawn from sizing.devices(), inside a guard ring
(block.yaml guard_ring: the closed substrate-tie ring on vss, specification L3).

Writes build/iref/iref.gds (top cell iref), build/iref/layout/layout.json (bounding box, rows, tracks)
and blocks/iref/iref_layout.png. Run by `make layout BLOCK=iref` (python3 -m oxstep layout)."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent.parent))

from oxstep import layout  # noqa: E402


def main():
    block, pins, devices, guard_ring = layout.block_inputs(HERE)
    ly, top, info = layout.build(devices, pins, block, guard_ring=guard_ring)
    return layout.write_block(ly, top, info, block, HERE, len(devices))


if __name__ == "__main__":
    sys.exit(main())
