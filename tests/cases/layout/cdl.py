"""Write an LVS reference netlist (element letters M/C/R) from a device list, for the engine's tests."""
from oxstep import layout


def cdl(devices, top, pins):
    lines = [f".subckt {top} {' '.join(pins)}"]
    for d in devices:
        n = d["nets"]
        if d["kind"] in ("nmos", "pmos"):
            model = f"sg13_lv_{d['kind']}"
            lines.append(f"M{d['name']} {n['d']} {n['g']} {n['s']} {n['b']} {model} "
                         f"w={d['w_um']:g}u l={d['l_um']:g}u ng={d.get('ng', 1)} m=1")
        elif d["kind"] == "rppd":   # the LVS deck's w/l/b/ps (layout.rppd_lvs_params)
            p = layout.rppd_lvs_params(d)
            ps = f" ps={p['ps']:g}u" if p["b"] else ""
            lines.append(f"R{d['name']} {n['a']} {n['b']} {n['sub']} rppd "
                         f"w={p['w']:g}u l={p['l']:g}u{ps} b={p['b']} m=1")
        else:
            lines.append(f"C{d['name']} {n['top']} {n['bot']} cap_cmim "
                         f"w={d['w_um']:g}u l={d['l_um']:g}u m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
