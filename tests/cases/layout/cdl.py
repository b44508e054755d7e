"""Write an LVS reference netlist (element letters M/C) from a device list, for the engine's tests."""


def cdl(devices, top, pins):
    lines = [f".subckt {top} {' '.join(pins)}"]
    for d in devices:
        n = d["nets"]
        if d["kind"] in ("nmos", "pmos"):
            model = f"sg13_lv_{d['kind']}"
            lines.append(f"M{d['name']} {n['d']} {n['g']} {n['s']} {n['b']} {model} "
                         f"w={d['w_um']:g}u l={d['l_um']:g}u ng={d.get('ng', 1)} m=1")
        else:
            lines.append(f"C{d['name']} {n['top']} {n['bot']} cap_cmim "
                         f"w={d['w_um']:g}u l={d['l_um']:g}u m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
