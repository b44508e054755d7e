"""Read the OXSTEP specification (the file SPEC_PATH names, beside this repository) into the same
shape as spec/oxstep.yaml, and compare the two.

`parse_text(text)` reads the id tables (B, L, R, S, A, F, P), the limits of R1-R6 and S1-S2, the
corner sections, the CI corners, the supply and temperature, and the measurement conditions of
section 4.1. Every item it looks for must be found, and found with one value only; anything else
raises SpecError. `compare(a, b)` returns the list of differences (empty when equal).
"""
import math
import re
from pathlib import Path

import yaml

from . import kit

SPEC_PATH = kit.REPO.parent / "shared" / "specification.md"
COPY_PATH = kit.REPO / "spec" / "oxstep.yaml"

KINDS = {"B": "block", "L": "layout", "R": "figure", "S": "stretch", "A": "acceptance",
         "F": "fault", "P": "next_phase"}
WORDS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6}
FRACTIONS = {"quarter": 0.25, "third": 1 / 3, "half": 0.5}


class SpecError(ValueError):
    """The specification or its copy is missing, garbled or lacks an item."""


def unit_ascii(u):
    return u.replace("µ", "u").replace("²", "2").replace("°", "").strip()


def parse_limit(limit_text):
    """'at most -50 dB' -> {sense: max, value: -50, unit: dB}. 'within 3 %' and 'within ±15 %'
    (a relative band) -> sense within; 'within 20 µs' (a time bound) -> sense max."""
    m = re.fullmatch(r"(at most|at least|within)\s+(±)?\s*(-?\d+(?:\.\d+)?)\s*(\S+)", limit_text.strip())
    if not m:
        raise SpecError(f"limit not understood: {limit_text!r}")
    word, _pm, num, unit = m.groups()
    unit = unit_ascii(unit)
    value = float(num)
    if value == int(value):
        value = int(value)
    if word == "at most":
        sense = "max"
    elif word == "at least":
        sense = "min"
    elif unit == "%":
        sense = "within"
    elif unit in ("us", "ns", "ms", "s"):
        sense = "max"
    else:
        raise SpecError(f"'within' with unit {unit!r} not understood: {limit_text!r}")
    return {"sense": sense, "value": value, "unit": unit, "text": limit_text.strip()}


def _tables(text):
    """Yield (header cells, rows) of every markdown table."""
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        if lines[i].startswith("|") and i + 1 < len(lines) and re.match(r"^\|[-| ]+\|$", lines[i + 1]):
            header = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows = []
            i += 2
            while i < len(lines) and lines[i].startswith("|"):
                rows.append([c.strip() for c in lines[i].strip().strip("|").split("|")])
                i += 1
            yield header, rows
        else:
            i += 1


def _num(s):
    x = float(s)
    return int(x) if x == int(x) else x


def _find(pattern, flat, what):
    """The one value (tuple of groups) that pattern finds; SpecError if none or several differ."""
    found = re.findall(pattern, flat)
    if not found:
        raise SpecError(f"specification: {what} not found (pattern {pattern!r})")
    if len(set(found)) != 1:
        raise SpecError(f"specification: {what} found with different values: {sorted(set(found))}")
    return found[0]


def parse_text(text):
    ids = {}
    for header, rows in _tables(text):
        if not header or header[0] != "id":
            continue
        for cells in rows:
            if len(cells) != len(header):
                raise SpecError(f"table row with {len(cells)} cells under {header}: {cells}")
            rid = cells[0]
            if not re.fullmatch(r"[BLRSAFP]\d+", rid):
                raise SpecError(f"unknown id form {rid!r}")
            if rid in ids:
                raise SpecError(f"id {rid} appears twice")
            entry = {"kind": KINDS[rid[0]], "text": cells[1]}
            if rid[0] in "RS":
                if len(cells) != 3:
                    raise SpecError(f"{rid}: no limit column")
                entry["limit"] = parse_limit(cells[2])
            if rid[0] == "F":
                if len(cells) != 3:
                    raise SpecError(f"{rid}: no 'caught by' column")
                entry["caught_by"] = cells[2]
            ids[rid] = entry
    if not ids:
        raise SpecError("specification: no id tables found")

    flat = re.sub(r"\s+", " ", text)
    out = {"ids": ids}
    vdd = _num(_find(r"Binding, at (\d+(?:\.\d+)?) V, over the corners", flat, "binding supply"))
    temp = _num(_find(r"Conditions: (\d+) °C", flat, "temperature"))
    corners = {}
    for lib in ("cornerMOSlv", "cornerCAP", "cornerRES"):
        sec = _find(lib + r" \(([a-z_, ]+)\)", flat, f"sections of {lib}")
        corners[lib] = [s.strip() for s in sec.split(",")]
    count = _num(_find(r"\((\d+) in all\)", flat, "corner count"))
    prod = 1
    for v in corners.values():
        prod *= len(v)
    if prod != count:
        raise SpecError(f"specification: {count} corners in all, but the sections give {prod}")
    corners["count"] = count
    out["corners"] = corners
    ci = _find(r"CI runs at least the typical one (\([a-z_, ]+\)) and two extreme ones "
               r"(\([a-z_, ]+\)) and (\([a-z_, ]+\))", flat, "CI corners")
    out["ci_corners"] = [[s.strip() for s in c.strip("()").split(",")] for c in ci]
    for c in out["ci_corners"]:
        if len(c) != 3 or c[0] not in corners["cornerMOSlv"] or c[1] not in corners["cornerCAP"] \
                or c[2] not in corners["cornerRES"]:
            raise SpecError(f"specification: CI corner {c} is not a corner of the sections")
    out["supply"] = {"vdd_v": vdd}
    out["temperature_c"] = temp

    cond = {}
    r1 = ids.get("R1", {}).get("text", "")
    cond["R1"] = {
        "fclk_mhz": _num(_find(r"fclk = (\d+(?:\.\d+)?) MHz", r1, "R1 fclk")),
        "amplitude_v_peak_diff": _num(_find(r"(\d+(?:\.\d+)?) V peak differential", r1, "R1 amplitude")),
        "thd_harmonics": [_num(x) for x in _find(r"over harmonics k = (\d+) … (\d+)", flat, "THD harmonics")],
        "min_output_periods": _num(_find(r"whole number of output periods \(at least (\d+)\)", flat,
                                         "R1 output periods")),
    }
    span = _find(r"at (\w+) Vref settings spanning an? (\w+) of the R1 level up to the R1 level",
                 flat, "R2 Vref settings")
    if span[0] not in WORDS or span[1] not in FRACTIONS:
        raise SpecError(f"specification: R2 settings not understood: {span}")
    cond["R2"] = {"vref_settings": WORDS[span[0]], "vref_span_of_r1_level": [FRACTIONS[span[1]], 1],
                  "tolerance_pct": _num(_find(r"\| ≤ (\d+(?:\.\d+)?) % at every setting", flat,
                                              "R2 tolerance"))}
    sup = [_num(x) for x in _find(r"supplies of (\d+(?:\.\d+)?) V, (\d+(?:\.\d+)?) V and (\d+(?:\.\d+)?) V",
                                  flat, "R3 supplies")]
    rng = [_num(x) for x in _find(r"a (\d+(?:\.\d+)?) V to (\d+(?:\.\d+)?) V supply", flat, "R3 supply range")]
    if [min(sup), max(sup)] != rng:
        raise SpecError(f"specification: R3 supplies {sup} disagree with the range {rng}")
    cond["R3"] = {"supplies_v": sup}
    ramp = _find(r"supply ramps from 0 V to (\d+(?:\.\d+)?) V in (\d+(?:\.\d+)?) µs and in (\d+(?:\.\d+)?) µs",
                 flat, "R4 ramps")
    cond["R4"] = {"ramp_to_v": _num(ramp[0]), "ramps_us": [_num(ramp[1]), _num(ramp[2])],
                  "band_pct": _num(_find(r"within ±(\d+(?:\.\d+)?) % of its final value", flat, "R4 band"))}
    cond["R5"] = {"supply_v": _num(_find(r"average current drawn from the (\d+(?:\.\d+)?) V supply", flat,
                                         "R5 supply"))}
    a2 = ids.get("A2", {}).get("text", "")
    cond["A2"] = {
        "tolerance_pct": _num(_find(r"reproduces the harmonic amplitudes within (\d+) %", a2, "A2 tolerance")),
        "harmonics": [_num(x) for x in _find(r"for every harmonic k checked, k = (\d+) … (\d+)", flat,
                                             "A2 harmonics")],
        "fft_threshold_dbc": _num(_find(r"harmonic that the FFT puts above (-\d+) dBc", flat,
                                        "A2 FFT threshold")),
        "signature_limit_dbc": _num(_find(r"the signature check puts below (-\d+) dBc", flat,
                                          "A2 signature limit")),
    }
    below = _num(_find(r"each harmonic that the FFT puts below (-\d+) dBc", flat, "A2 lower threshold"))
    if below != cond["A2"]["fft_threshold_dbc"]:
        raise SpecError("specification: A2 thresholds above/below differ")
    a3 = ids.get("A3", {}).get("text", "")
    cond["A3"] = {"runs": _num(_find(r"Monte Carlo of (\d+) runs", a3, "A3 runs")),
                  "corner": _find(r"a fixed seed that the report names, at the (typical) corner", flat,
                                  "Monte Carlo corner")}
    out["conditions"] = cond
    for rid in ("R2",):
        lim = ids.get(rid, {}).get("limit", {})
        if lim.get("value") != cond[rid]["tolerance_pct"] or lim.get("unit") != "%":
            raise SpecError(f"specification: {rid} table limit {lim} disagrees with section 4.1 "
                            f"({cond[rid]['tolerance_pct']} %)")
    return out


def parse_spec(path=None):
    path = Path(path) if path else SPEC_PATH
    if not path.is_file():
        raise SpecError(f"specification not found: {path} (the repository expects ../shared/specification.md "
                        "beside it)")
    return parse_text(path.read_text(encoding="utf-8"))


def load_copy(path=None):
    path = Path(path) if path else COPY_PATH
    if not path.is_file():
        raise SpecError(f"project copy not found: {path}")
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not YAML: {e}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: not a mapping")
    data = dict(data)
    data.pop("source", None)
    return data


def _is_num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def compare(a, b, where=""):
    """Differences between two nested structures (dicts, lists, numbers, strings); [] if equal.
    Strings are compared with whitespace runs collapsed; numbers by value."""
    diffs = []
    if isinstance(a, dict) and isinstance(b, dict):
        for k in sorted(set(a) | set(b), key=str):
            w = f"{where}.{k}" if where else str(k)
            if k not in a:
                diffs.append(f"{w}: only in the copy")
            elif k not in b:
                diffs.append(f"{w}: missing from the copy")
            else:
                diffs += compare(a[k], b[k], w)
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            diffs.append(f"{where}: {len(a)} items in the specification, {len(b)} in the copy: {a} vs {b}")
        else:
            for i, (x, y) in enumerate(zip(a, b)):
                diffs += compare(x, y, f"{where}[{i}]")
    elif _is_num(a) and _is_num(b):
        if not (math.isfinite(a) and math.isfinite(b) and a == b):
            diffs.append(f"{where}: specification {a}, copy {b}")
    elif isinstance(a, str) and isinstance(b, str):
        if " ".join(a.split()) != " ".join(b.split()):
            diffs.append(f"{where}: specification {a!r}, copy {b!r}")
    else:
        diffs.append(f"{where}: specification {a!r} ({type(a).__name__}), copy {b!r} ({type(b).__name__})")
    return diffs


def compare_kit(spec, kit_mod=kit):
    """Differences between the parsed specification and oxstep.kit's corners, CI corners, supply."""
    d = []
    c = spec["corners"]
    for lib, attr in (("cornerMOSlv", "MOS_CORNERS"), ("cornerCAP", "CAP_CORNERS"),
                      ("cornerRES", "RES_CORNERS")):
        if list(getattr(kit_mod, attr)) != c[lib]:
            d.append(f"kit.{attr} {list(getattr(kit_mod, attr))} != specification {lib} {c[lib]}")
    if [list(x) for x in kit_mod.SHORT_CORNERS] != spec["ci_corners"]:
        d.append(f"kit.SHORT_CORNERS {kit_mod.SHORT_CORNERS} != specification CI corners {spec['ci_corners']}")
    if len(kit_mod.ALL_CORNERS) != c["count"] or len(set(kit_mod.ALL_CORNERS)) != c["count"]:
        d.append(f"kit.ALL_CORNERS has {len(kit_mod.ALL_CORNERS)} corners, specification {c['count']}")
    if kit_mod.VDD != spec["supply"]["vdd_v"]:
        d.append(f"kit.VDD {kit_mod.VDD} != specification {spec['supply']['vdd_v']}")
    if kit_mod.TEMP_C != spec["temperature_c"]:
        d.append(f"kit.TEMP_C {kit_mod.TEMP_C} != specification {spec['temperature_c']}")
    return d


def spec_ids(copy_path=None):
    """The ids of the project's copy, in file order."""
    return list(load_copy(copy_path)["ids"])


def design_values(path=None):
    """The specification's numbers that a block's sizing and benches use, from the project's copy
    (spec/oxstep.yaml, which tests/test_spec_copy.py holds equal to the specification):
    vdd_v, temp_c, fclk_hz, r1_amplitude_v (peak differential), r2_tolerance (a fraction),
    r3_tolerance (a fraction), r3_supplies_v, r4_max_us (after the ramp's end), r4_ramps_us,
    r4_ramp_to_v, r4_band (a fraction), r5_supply_max_ua."""
    c = load_copy(path)
    try:
        cond = c["conditions"]
        out = {"vdd_v": c["supply"]["vdd_v"], "temp_c": c["temperature_c"],
               "fclk_hz": cond["R1"]["fclk_mhz"] * 1e6,
               "r1_amplitude_v": cond["R1"]["amplitude_v_peak_diff"],
               "r2_tolerance": cond["R2"]["tolerance_pct"] / 100,
               "r3_tolerance": c["ids"]["R3"]["limit"]["value"] / 100,
               "r4_max_us": c["ids"]["R4"]["limit"]["value"],
               "r4_ramp_to_v": cond["R4"]["ramp_to_v"],
               "r4_band": cond["R4"]["band_pct"] / 100,
               "r5_supply_max_ua": c["ids"]["R5"]["limit"]["value"]}
        lists = {"r3_supplies_v": cond["R3"]["supplies_v"], "r4_ramps_us": cond["R4"]["ramps_us"]}
        if c["ids"]["R5"]["limit"]["unit"] != "uA" or c["ids"]["R5"]["limit"]["sense"] != "max":
            raise SpecError("project copy: R5 is not a maximum in uA")
        if c["ids"]["R3"]["limit"]["unit"] != "%" or c["ids"]["R3"]["limit"]["sense"] != "within":
            raise SpecError("project copy: R3 is not a band in %")
        if c["ids"]["R4"]["limit"]["unit"] != "us" or c["ids"]["R4"]["limit"]["sense"] != "max":
            raise SpecError("project copy: R4 is not a maximum in us")
    except (KeyError, TypeError) as e:
        raise SpecError(f"project copy lacks a design value: {e}") from None
    for k, v in out.items():
        if not _is_num(v) or not math.isfinite(v):
            raise SpecError(f"project copy: {k} is not a number: {v!r}")
    for k, v in lists.items():
        if not isinstance(v, list) or not v or not all(_is_num(x) and math.isfinite(x) for x in v):
            raise SpecError(f"project copy: {k} is not a list of numbers: {v!r}")
        out[k] = list(v)
    return out
