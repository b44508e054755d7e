"""B2 layout: the layout engine (oxstep.layout) drawn from sizing.devices().

Writes build/ota/ota.gds (top cell ota), build/ota/layout/layout.json (bounding box, rows, tracks)
and blocks/ota/ota_layout.png. Run by `make layout BLOCK=ota` (python3 -m oxstep layout)."""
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

BLOCK = "ota"


def load_sizing():
    spec = importlib.util.spec_from_file_location(f"{BLOCK}_sizing", HERE / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main():
    pins = yaml.safe_load((HERE / "block.yaml").read_text())["pins"]
    devices = load_sizing().devices()
    ly, top, info = layout.build(devices, pins, BLOCK)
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
