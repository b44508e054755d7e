"""Measure gm/Id tables of sg13_lv_nmos and sg13_lv_pmos with ngspice (typical corner, 27 C).

Run: python3 blocks/ota/characterize.py  -> writes blocks/ota/device_char.json (committed; sizing.py
reads it). For each device type and channel length: one transistor, W = 5 um with ng = 1 (width per
finger matches the sizing's fingers within a factor of a few), |Vds| = 0.3 V, bulk at its rail,
|Vgs| swept 0.2 .. 0.9 V in 5 mV steps; gm = d(Id)/d(Vgs) and gds = (Id(Vds+10 mV) - Id(Vds)) / 10 mV
from two sweeps. Tabled per gm/Id target: current density Id/W (uA/um), |Vgs|, intrinsic gain gm/gds.
Cgg per width is not measured (sizing.py takes the OTA's input capacitance as an estimate, C_IN_OTA_FF).
"""
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from oxstep import kit, spice  # noqa: E402

LENGTHS_UM = [0.13, 0.3, 0.5, 1.0, 2.0, 3.0, 4.0]
GM_ID_TARGETS = [8, 10, 12, 14, 16, 18, 20, 22]
W_UM = 5.0
VDS = 0.3
DVDS = 0.01

DECK = """* gm/Id characterisation {kind} L={l}u
.lib cornerMOSlv.lib mos_tt
.temp 27
Vdd vdd 0 1.2
Vg g 0 0
Vd1 d1 0 0
Vd2 d2 0 0
{dev1}
{dev2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vg 0.2 0.9 0.005
wrdata sweep.dat i(Vd1) i(Vd2)
echo "RESULT done 1"
.endc
.end
"""


def run(kind, l_um, run_dir):
    if kind == "nmos":
        # gate = g, source 0
        d1 = "Vd1 d1 0 {:.3f}".format(VDS)
        d2 = "Vd2 d2 0 {:.3f}".format(VDS + DVDS)
        dev1 = f"X1 d1 g 0 0 sg13_lv_nmos w={W_UM}u l={l_um}u ng=1"
        dev2 = f"X2 d2 g 0 0 sg13_lv_nmos w={W_UM}u l={l_um}u ng=1"
        deck = DECK.format(kind=kind, l=l_um, dev1=dev1, dev2=dev2)
        deck = deck.replace("Vd1 d1 0 0", d1).replace("Vd2 d2 0 0", d2)
    else:
        # source at vdd; gate at vdd - vsg; drain at vdd - vsd
        dev1 = f"X1 d1 gp vdd vdd sg13_lv_pmos w={W_UM}u l={l_um}u ng=1"
        dev2 = f"X2 d2 gp vdd vdd sg13_lv_pmos w={W_UM}u l={l_um}u ng=1\nEgp gp 0 vdd g 1"
        deck = DECK.format(kind=kind, l=l_um, dev1=dev1, dev2=dev2)
        deck = deck.replace("Vd1 d1 0 0", "Vd1 d1 0 {:.3f}".format(1.2 - VDS))
        deck = deck.replace("Vd2 d2 0 0", "Vd2 d2 0 {:.3f}".format(1.2 - VDS - DVDS))
    spice.run_deck(deck, run_dir, name="char", expect=["done"])
    data = np.loadtxt(Path(run_dir) / "sweep.dat", skiprows=1)
    vgs, i1, i2 = data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 2])
    gm = np.gradient(i1, vgs)
    gds = (i2 - i1) / DVDS
    return vgs, i1, gm, gds


def table(kind, l_um, vgs, i, gm, gds):
    gmid = gm / i
    rows = []
    for t in GM_ID_TARGETS:
        # first crossing from weak towards strong inversion (gm/Id falls with Vgs there)
        idx = np.where((gmid[:-1] >= t) & (gmid[1:] < t))[0]
        if len(idx) == 0:
            continue
        k = idx[-1]
        f = (gmid[k] - t) / (gmid[k] - gmid[k + 1])
        interp = lambda a: float(a[k] + f * (a[k + 1] - a[k]))
        rows.append({"gm_id": t, "id_per_w_ua_um": interp(i) / W_UM * 1e6,
                     "vgs_v": interp(vgs), "gm_gds": interp(gm) / interp(gds)})
    return rows


def main():
    out = {"method": __doc__.strip(), "corner": "mos_tt", "temp_c": 27, "vds_v": VDS,
           "w_um": W_UM, "devices": {}}
    root = kit.build_root() / "ota" / "char"
    for kind in ("nmos", "pmos"):
        out["devices"][kind] = {}
        for l_um in LENGTHS_UM:
            vgs, i, gm, gds = run(kind, l_um, root / f"{kind}_l{l_um}")
            out["devices"][kind][str(l_um)] = table(kind, l_um, vgs, i, gm, gds)
    (HERE / "device_char.json").write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
