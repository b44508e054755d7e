"""The SG13G2 kit on this machine: paths, corners and the environment every tool run gets."""
import itertools
import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
REPO = Path(__file__).resolve().parent.parent


def build_root():
    """Where outputs go: $OXSTEP_BUILD if set (tests on a copy), else <repo>/build."""
    env = os.environ.get("OXSTEP_BUILD")
    return Path(env) if env else REPO / "build"


MOS_CORNERS = ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]
CAP_CORNERS = ["cap_typ", "cap_wcs", "cap_bcs"]
RES_CORNERS = ["res_typ", "res_wcs", "res_bcs"]
VDD = 1.2
TEMP_C = 27

# The three corners CI runs (specification 4.1); `make` runs all 45.
SHORT_CORNERS = [("mos_tt", "cap_typ", "res_typ"),
                 ("mos_ss", "cap_wcs", "res_wcs"),
                 ("mos_ff", "cap_bcs", "res_bcs")]
ALL_CORNERS = list(itertools.product(MOS_CORNERS, CAP_CORNERS, RES_CORNERS))


class KitError(RuntimeError):
    """A tool, file or kit path that a step needs is missing."""


TYPICAL = ("mos_tt", "cap_typ", "res_typ")


def corner_name(corner):
    """('mos_tt', 'cap_typ', 'res_typ') -> 'mos_tt-cap_typ-res_typ'."""
    return "-".join(corner)


def parse_corner(name):
    parts = tuple(name.split("-"))
    if len(parts) != 3 or parts[0] not in MOS_CORNERS or parts[1] not in CAP_CORNERS \
            or parts[2] not in RES_CORNERS:
        raise ValueError(f"not a corner name: {name!r}")
    return parts


def corners(form):
    """form 'short' (CI) or 'full' (datasheet)."""
    if form == "short":
        return list(SHORT_CORNERS)
    if form == "full":
        return list(ALL_CORNERS)
    raise ValueError(f"unknown corner form {form!r}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return Path(root)


def kit_dir():
    return pdk_root() / KIT


def klayout_tech():
    return kit_dir() / "libs.tech" / "klayout"


def need_tool(name):
    """Path of a tool on PATH, or KitError: a missing tool fails the step, never skips it."""
    path = shutil.which(name)
    if not path:
        raise KitError(f"tool not found on PATH: {name}")
    return path


def tool_env(run_dir):
    """Environment for ngspice, KLayout and Magic runs in run_dir: this kit, one thread,
    and a private KLayout home so that an empty HOME works and parallel runs do not collide."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    home = Path(run_dir) / ".klayout_home"
    home.mkdir(parents=True, exist_ok=True)
    env["KLAYOUT_HOME"] = str(home)
    # a private temporary folder: the kit's PCell library writes fixed file names there
    tmp = Path(run_dir) / ".tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env["TMPDIR"] = str(tmp)
    env["KLAYOUT_PATH"] = str(klayout_tech())
    return env


def spice_run_dir(run_dir):
    """Make run_dir ready for ngspice: the kit's .spiceinit beside the deck."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise KitError(f"missing {src}")
    shutil.copyfile(src, run_dir / ".spiceinit")
    return run_dir


def read_block_yaml(path):
    """A block's block.yaml as a dict whose `pins` is a non-empty list of names; KitError otherwise."""
    import yaml
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise KitError(f"{path}: not YAML: {e}") from None
    pins = data.get("pins") if isinstance(data, dict) else None
    if not isinstance(pins, list) or not pins or not all(isinstance(p, str) for p in pins):
        raise KitError(f"{path}: no list of pins")
    return data


def blocks_dir():
    """Where the block folders are: $OXSTEP_BLOCKS if set (tests on a copy), else <repo>/blocks."""
    env = os.environ.get("OXSTEP_BLOCKS")
    return Path(env) if env else REPO / "blocks"


def all_blocks(root=None):
    """Names of the block folders (each holds a block.yaml), sorted."""
    root = Path(root) if root else blocks_dir()
    if not root.is_dir():
        raise KitError(f"no blocks folder {root}")
    return sorted(p.name for p in root.iterdir() if (p / "block.yaml").is_file())


ANALOG_STEPS = ("netlist", "sim", "layout", "drc", "guardring", "capgate", "lvs", "pex", "pexsim",
                "check")
RTL_STEPS = ("rtl", "cosim", "check")
SCHEMATIC_STEPS = ("netlist", "sim", "check")
# a block laid out whose extracted benches are not run (block.yaml views: [schematic, layout]):
# its layout gates and extraction run, its figures on the schematic only
LAYOUT_STEPS = ("netlist", "sim", "layout", "drc", "guardring", "capgate", "lvs", "pex", "check")


def block_steps(block, root=None):
    """The flow's steps for a block, in order: an RTL block (kind: rtl) runs its testbench, builds
    its d_cosim model and is checked; a block whose block.yaml says `views: [schematic]` (no
    layout yet: its layout steps are on the unmet list) runs netlist, sim and check; `views:
    [schematic, layout]` (laid out, its extracted benches not run: on the unmet list) runs every
    step but pexsim; every other block runs every step."""
    info = read_block_yaml((Path(root) if root else blocks_dir()) / block / "block.yaml")
    if info.get("kind") == "rtl":
        return RTL_STEPS
    views = info.get("views")
    if views is None:
        return ANALOG_STEPS
    if views == ["schematic"]:
        return SCHEMATIC_STEPS
    if views == ["schematic", "layout"]:
        return LAYOUT_STEPS
    raise KitError(f"{block}/block.yaml: views {views!r} (only [schematic], [schematic, layout] "
                   f"or none)")


def blocks_in_order(root=None):
    """Every block, each after the blocks its block.yaml `uses` (their netlists come first)."""
    names = all_blocks(root)
    uses = {b: list(read_block_yaml((Path(root) if root else blocks_dir()) / b / "block.yaml")
                    .get("uses") or []) for b in names}
    out, seen = [], set()

    def visit(b, stack=()):
        if b in seen:
            return
        if b in stack:
            raise KitError(f"blocks use each other in a loop: {' -> '.join(stack + (b,))}")
        for u in uses.get(b, []):
            if u not in uses:
                raise KitError(f"{b}/block.yaml uses {u!r}, which is no block")
            visit(u, stack + (b,))
        seen.add(b)
        out.append(b)
    for b in names:
        visit(b)
    return out


def block_yaml(block):
    return read_block_yaml(blocks_dir() / block / "block.yaml")


def load_block_module(block, name, required=True):
    """blocks/<block>/<name>.py as a module (a fresh import each call), or None when it does not
    exist and is not required; KitError when it is required and missing."""
    import importlib.util
    import sys
    path = blocks_dir() / block / f"{name}.py"
    if not path.is_file():
        if required:
            raise KitError(f"missing {path}")
        return None
    mod_name = f"oxstep_block_{block}_{name}"
    spec = importlib.util.spec_from_file_location(mod_name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[mod_name] = mod
    spec.loader.exec_module(mod)
    return mod


def sha256(path):
    """SHA-256 of a file's bytes (hex); KitError when the file is missing."""
    import hashlib
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing {path}")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def sha256_or_none(path):
    """SHA-256 of a file, or None when it is missing (a report then names no file)."""
    try:
        return sha256(path)
    except KitError:
        return None


def fresh_dir(path):
    """An empty folder at path (a previous run's files removed)."""
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def block_build(block):
    d = build_root() / block
    d.mkdir(parents=True, exist_ok=True)
    return d
