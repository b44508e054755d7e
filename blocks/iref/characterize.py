"""Measure the device tables that blocks/iref/sizing.py derives the reference from (ngspice, 27 C,
every MOS corner of cornerMOSlv: mos_tt, mos_ss, mos_ff, mos_sf, mos_fs).

Run: python3 blocks/iref/characterize.py -> writes blocks/iref/device_char.json (committed; the
sizing reads it and never runs a simulator). Per corner and device (the sizes of sizing.TABLED):
  - "core": the core NMOS finger (sizing.CORE_N), drain Vg above its source (MN1 is a diode;
    MN2C holds MN2's drain V_R above vbn, so both see Vds = vbn), bulk at 0, gate swept 0 .. 0.5 V
    in 5 mV steps at source voltages 0 .. 0.16 V in 10 mV steps: Id(Vg, Vs) per finger, for the
    beta-multiplier's loop equation (M2's source sits on the resistor);
  - "gm_gds" devices (cascodes, mirrors, start-up switch): |Vgs| swept 0 .. 0.7 V in 5 mV steps at
    |Vds| and |Vds| + 10 mV (bulk at its rail, source at the rail): Id, gm = dId/dVgs, gds from
    the two sweeps, for the budget's output-conductance and leakage terms;
  - "startup_pullup_a": the start-up pull-up MS1's current (gate at 0 V, drain at 10 mV).
"""
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from oxstep import kit, spice  # noqa: E402

import importlib.util  # noqa: E402

MOS = kit.MOS_CORNERS
CORE_VG = (0.0, 0.5, 0.005)
CORE_VS = (0.0, 0.16, 0.01)
SWEEP_VGS = (0.0, 0.7, 0.005)
DVDS = 0.01


def load_sizing():
    spec = importlib.util.spec_from_file_location("iref_sizing_char", HERE / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


HEAD = """* iref device tables {what} ({mos})
.lib cornerMOSlv.lib {mos}
.temp {temp}
"""


def core_table(mos, dev, run_dir):
    w, l = dev
    deck = HEAD.format(what="core", mos=mos, temp=kit.TEMP_C) + f"""Vg g 0 0
Vs s 0 0
Ed d s g 0 1
Vd d dd 0
X1 dd g s 0 sg13_lv_nmos w={w}u l={l}u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vg {CORE_VG[0]} {CORE_VG[1]} {CORE_VG[2]} Vs {CORE_VS[0]} {CORE_VS[1]} {CORE_VS[2]}
wrdata core.dat i(Vd)
echo "RESULT done 1"
.endc
.end
"""
    spice.run_deck(deck, run_dir, name="core", expect=["done"])
    data = np.loadtxt(Path(run_dir) / "core.dat", skiprows=1)
    nvg = int(round((CORE_VG[1] - CORE_VG[0]) / CORE_VG[2])) + 1
    nvs = int(round((CORE_VS[1] - CORE_VS[0]) / CORE_VS[2])) + 1
    if data.shape[0] != nvg * nvs:
        raise RuntimeError(f"core table: {data.shape[0]} points, expected {nvg * nvs}")
    idd = np.abs(data[:, 1]).reshape(nvs, nvg)
    return {"vg_v": [round(x, 4) for x in data[:nvg, 0]],
            "vs_v": [round(CORE_VS[0] + k * CORE_VS[2], 4) for k in range(nvs)],
            "id_a": [[float(f"{x:.4e}") for x in row] for row in idd]}


def gm_gds_table(mos, kind, dev, vds, run_dir):
    w, l = dev
    if kind == "nmos":
        devs = (f"X1 d1 g 0 0 sg13_lv_nmos w={w}u l={l}u ng=1\n"
                f"X2 d2 g 0 0 sg13_lv_nmos w={w}u l={l}u ng=1\n"
                f"Vd1 d1 0 {vds}\nVd2 d2 0 {vds + DVDS}\nVg g 0 0\n")
    else:
        vdd = kit.VDD
        devs = (f"Vdd vdd 0 {vdd}\n"
                f"X1 d1 gp vdd vdd sg13_lv_pmos w={w}u l={l}u ng=1\n"
                f"X2 d2 gp vdd vdd sg13_lv_pmos w={w}u l={l}u ng=1\n"
                f"Vd1 d1 0 {vdd - vds}\nVd2 d2 0 {vdd - vds - DVDS}\n"
                f"Vgp vdd gp 0\n")
    sweep = "Vg" if kind == "nmos" else "Vgp"
    deck = HEAD.format(what=kind, mos=mos, temp=kit.TEMP_C) + devs + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc {sweep} {SWEEP_VGS[0]} {SWEEP_VGS[1]} {SWEEP_VGS[2]}
wrdata sweep.dat i(Vd1) i(Vd2)
echo "RESULT done 1"
.endc
.end
"""
    spice.run_deck(deck, run_dir, name="sweep", expect=["done"])
    data = np.loadtxt(Path(run_dir) / "sweep.dat", skiprows=1)
    vgs, i1, i2 = data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 2])
    gm = np.gradient(i1, vgs)
    gds = (i2 - i1) / DVDS
    return {"vds_v": vds, "vgs_v": [round(x, 4) for x in vgs],
            "id_a": [float(f"{x:.4e}") for x in i1], "gm_s": [float(f"{x:.4e}") for x in gm],
            "gds_s": [float(f"{x:.4e}") for x in gds]}


def pullup_current(mos, dev, run_dir):
    """MS1's current: PMOS (W, L) with source and bulk at vdd, gate at 0 V, drain at 10 mV (st
    while the reference runs)."""
    w, l = dev
    deck = HEAD.format(what="start-up pull-up", mos=mos, temp=kit.TEMP_C) + f"""Vdd vdd 0 {kit.VDD}
Vd d 0 0.01
X1 d 0 vdd vdd sg13_lv_pmos w={w}u l={l}u ng=1
.control
set num_threads=1
op
let i1 = -i(Vd)
echo "RESULT i_a $&i1"
.endc
.end
"""
    return spice.run_deck(deck, run_dir, name="pullup", expect=["i_a"])["i_a"]


def main():
    sz = load_sizing()
    root = kit.build_root() / "iref" / "char"
    out = {"method": __doc__.strip(), "temp_c": kit.TEMP_C, "corners": {}}
    for mos in MOS:
        c = out["corners"][mos] = {"core": core_table(mos, sz.CORE_N, root / mos / "core")}
        for name, (kind, dev, vds) in sz.TABLED.items():
            c[name] = gm_gds_table(mos, kind, dev, vds, root / mos / name)
        c["startup_pullup_a"] = float(f"{abs(pullup_current(mos, sz.START_PULLUP, root / mos / 'pullup')):.4e}")
    out["sizes"] = {"core": list(sz.CORE_N),
                    **{k: {"kind": v[0], "w_um": v[1][0], "l_um": v[1][1], "vds_v": v[2]}
                       for k, v in sz.TABLED.items()}}
    (HERE / "device_char.json").write_text(json.dumps(out, separators=(",", ":")) + "\n")
    print(f"wrote {HERE / 'device_char.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
