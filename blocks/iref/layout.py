"""B1 layout: the layout engine (oxstep.layout) drawn from sizing.devices(), inside a guard ring
(block.yaml guard_ring: the closed substrate-tie ring on vss, specification L3).

Writes build/iref/iref.gds (top cell iref), build/iref/layout/layout.json (bounding box, rows, tracks)
and blocks/iref/iref_layout.png. Run by `make layout BLOCK=iref` (python3 -m oxstep layout)."""
import importlib.util
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import yaml  # noqa: E402

from oxstep import kit, layout  # noqa: E402

BLOCK = "iref"


def load_sizing():
    spec = importlib.util.spec_from_file_location(f"{BLOCK}_sizing", HERE / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main():
    info_yaml = yaml.safe_load((HERE / "block.yaml").read_text())
    pins = info_yaml["pins"]
    devices = load_sizing().devices()
    ly, top, info = layout.build(devices, pins, BLOCK, guard_ring=info_yaml.get("guard_ring") == "vss")
    out = kit.block_build(BLOCK)
    layout.write(ly, top, out / f"{BLOCK}.gds", HERE / f"{BLOCK}_layout.png")
    (out / "layout").mkdir(parents=True, exist_ok=True)
    (out / "layout" / "layout.json").write_text(json.dumps(info, indent=1) + "\n")
    w, h = info["size_um"]
    print(f"layout {BLOCK}: {len(devices)} devices, {w:.2f} x {h:.2f} um, "
          f"tracks lower/upper {info['tracks']['lower']}/{info['tracks']['upper']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
