"""Every limit a block's datasheet.md prints equals its datasheet.yaml: for each block folder with
both files, the limit column of the figure table, the `limit` row of each per-corner table and the
needs table (limit and need) against each figure's min/max and need (min/max). Each printed number
must be the YAML value as printed to 6 significant digits; the unit must be the YAML unit; a
figure of the YAML missing from the printed tables, or a printed figure the YAML lacks, is a
difference too. The stretch rows' limits are the specification's, not datasheet.yaml's: not
compared here. The markdown is read here on its own (not by oxstep.datasheet's code); a table
that is missing or cannot be read fails.

Planted cases on blocks/ota/datasheet.md (the block with needs): one limit changed in one place,
a need changed, a unit changed, a row left out, a garbled or missing table: each must fail."""
import re
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
BLOCKS = REPO / "blocks"
PAIRS = sorted(d.name for d in BLOCKS.iterdir()
               if (d / "datasheet.md").is_file() and (d / "datasheet.yaml").is_file())
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
UNIT = r"(?: (?P<{0}>\S+))?"


class LimitsError(AssertionError):
    """datasheet.md cannot be read, or its limits differ from datasheet.yaml."""


def cells(line):
    """The cells of a markdown table row; escaped pipes (\\|) stay inside their cell."""
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise LimitsError(f"not a table row: {line!r}")
    return [c.strip() for c in re.split(r"(?<!\\)\|", s[1:-1])]


def section(text, title):
    parts = text.split(f"\n## {title}\n")
    if len(parts) != 2:
        raise LimitsError(f"section '## {title}' missing or repeated")
    return parts[1].split("\n## ")[0]


def table(sect, first_header):
    """(header cells, rows) of the first table in a section whose header starts with first_header."""
    lines = [ln for ln in sect.splitlines() if ln.strip().startswith("|")]
    for i, ln in enumerate(lines):
        head = cells(ln)
        if head and head[0] == first_header:
            if i + 1 >= len(lines) or not re.fullmatch(r"\|(?:---\|)+", lines[i + 1].strip()):
                raise LimitsError(f"table '{first_header}': no separator row")
            rows = [cells(r) for r in lines[i + 2:]]
            for r in rows:
                if len(r) != len(head):
                    raise LimitsError(f"table '{first_header}': row of {len(r)} cells, header of {len(head)}")
            return head, rows
    raise LimitsError(f"no table with header '{first_header}'")


def parse_bound(text):
    """'>= 61.6 dB' -> (61.6, None, 'dB'); '<= 120 uA'; '-20 .. 20 mV'; 'reported (no limit)' ->
    (None, None, None). LimitsError on anything else."""
    if text == "reported (no limit)":
        return None, None, None
    m = re.fullmatch(rf"(?P<op>>=|<=) (?P<v>{NUM}){UNIT.format('u')}", text, re.I)
    if m:
        v = float(m.group("v"))
        return (v, None, m.group("u")) if m.group("op") == ">=" else (None, v, m.group("u"))
    m = re.fullmatch(rf"(?P<lo>{NUM}) \.\. (?P<hi>{NUM}){UNIT.format('u')}", text, re.I)
    if m:
        return float(m.group("lo")), float(m.group("hi")), m.group("u")
    raise LimitsError(f"limit not understood: {text!r}")


def parse_limit_cell(text):
    """A limit cell, with its need when printed: '>= 61.6 dB (need >= 56.2 dB)'. Returns
    (limit, need or None), each (lo, hi, unit)."""
    m = re.fullmatch(r"(?P<lim>.+?) \(need (?P<need>[^()]+)\)", text)
    if m:
        return parse_bound(m.group("lim")), parse_bound(m.group("need"))
    return parse_bound(text), None


def printed_limits(text):
    """[(where, fid, limit, need)] of every limit datasheet.md prints (need: None when the place
    prints none; the needs table's need is always given)."""
    out = []
    head, rows = table(section(text, "Figures"), "id")
    if "limit" not in head:
        raise LimitsError("figure table without a limit column")
    k = head.index("limit")
    if not rows:
        raise LimitsError("figure table without rows")
    for r in rows:
        lim, need = parse_limit_cell(r[k])
        out.append(("Figures", r[0], lim, need))
    per_corner = [t for t in re.findall(r"\n## (Values per corner: \w+)\n", text)]
    for title in per_corner:
        sect = section(text, title)
        if "| corner |" not in sect:
            continue            # a netlist not run (the section says why, no table)
        head, rows = table(sect, "corner")
        lim_rows = [r for r in rows if r[0] == "limit"]
        if len(lim_rows) != 1:
            raise LimitsError(f"{title}: {len(lim_rows)} limit rows")
        for fid, cell in zip(head[1:], lim_rows[0][1:]):
            lim, need = parse_limit_cell(cell)
            out.append((title, fid, lim, need))
    if "\n## Needs beside the limits\n" in text:
        head, rows = table(section(text, "Needs beside the limits"), "id")
        if head[1:3] != ["limit", "need"]:
            raise LimitsError(f"needs table header {head[:3]}")
        for r in rows:
            out.append(("Needs", r[0], parse_bound(r[1]), parse_bound(r[2])))
    return out


def six(v):
    """A YAML number as the datasheet prints it (6 significant digits)."""
    return None if v is None else float(f"{v:.6g}")


def differences(md_text, ds):
    """Every difference between the limits datasheet.md prints and datasheet.yaml."""
    figs = ds["figures"]
    diffs = []
    printed = printed_limits(md_text)
    in_table = {fid for where, fid, _, _ in printed if where == "Figures"}
    for fid in figs:
        if fid not in in_table:
            diffs.append(f"{fid}: in datasheet.yaml, not in the figure table")
    for where, fid, (lo, hi, unit), need in printed:
        e = figs.get(fid)
        if not isinstance(e, dict):
            diffs.append(f"{where}: {fid} printed, not in datasheet.yaml")
            continue
        want = (six(e.get("min")), six(e.get("max")))
        if (lo, hi) != want:
            diffs.append(f"{where}: {fid} limit printed {(lo, hi)}, datasheet.yaml {want}")
        if (lo, hi) != (None, None) and unit != e.get("unit"):
            diffs.append(f"{where}: {fid} unit printed {unit!r}, datasheet.yaml {e.get('unit')!r}")
        yneed = e.get("need")
        if need is None:
            if yneed is not None and where != "Needs":
                diffs.append(f"{where}: {fid} has a need in datasheet.yaml, none printed")
            continue
        if not isinstance(yneed, dict):
            diffs.append(f"{where}: {fid} need printed, none in datasheet.yaml")
            continue
        nlo, nhi, nunit = need
        nwant = (six(yneed.get("min")), six(yneed.get("max")))
        if (nlo, nhi) != nwant:
            diffs.append(f"{where}: {fid} need printed {(nlo, nhi)}, datasheet.yaml {nwant}")
        if nunit != e.get("unit"):
            diffs.append(f"{where}: {fid} need unit printed {nunit!r}, datasheet.yaml {e.get('unit')!r}")
    needs_printed = {fid for where, fid, _, _ in printed if where == "Needs"}
    for fid, e in figs.items():
        if isinstance(e, dict) and e.get("need") is not None and fid not in needs_printed:
            diffs.append(f"{fid}: need in datasheet.yaml, not in the needs table")
    return diffs


def _load(block):
    return ((BLOCKS / block / "datasheet.md").read_text(encoding="utf-8"),
            yaml.safe_load((BLOCKS / block / "datasheet.yaml").read_text(encoding="utf-8")))


def test_there_are_blocks_to_compare():
    assert "ota" in PAIRS and len(PAIRS) >= 2, PAIRS


@pytest.mark.parametrize("block", PAIRS)
def test_printed_limits_equal_datasheet_yaml(block):
    md, ds = _load(block)
    assert differences(md, ds) == []
    assert len(printed_limits(md)) >= len(ds["figures"])


# ----------------------------------------------------------------------- planted cases

OTA_MD = BLOCKS / "ota" / "datasheet.md"


def _ota():
    md = OTA_MD.read_text(encoding="utf-8")
    ds = yaml.safe_load((BLOCKS / "ota" / "datasheet.yaml").read_text(encoding="utf-8"))
    assert "(need >= 56.2 dB)" in md and "\n## Needs beside the limits\n" in md
    return md, ds


def _replace_in(md, title, old, new, count=1):
    """md with old replaced by new (count times) inside one section only."""
    sect = section(md, title)
    assert sect.count(old) >= count, (title, old)
    return md.replace(sect, sect.replace(old, new, count), 1)


@pytest.mark.parametrize("title,fid,old,new", [
    ("Figures", "dc_gain_db", "| >= 61.6 dB (need >= 56.2 dB) |", "| >= 61.5 dB (need >= 56.2 dB) |"),
    ("Figures", "settling_ns", "| <= 302.5 ns |", "| <= 302.6 ns |"),
    ("Figures", "ugf_mhz", "| >= 17.2 MHz (need >= 11.4 MHz) |", "| >= 17.2 MHz (need >= 11.5 MHz) |"),
    ("Figures", "ugf_mhz", "| >= 17.2 MHz (need >= 11.4 MHz) |", "| >= 17.2 MHz |"),
    ("Figures", "slew_v_per_us", "| >= 6.7 V/us |", "| >= 6.7 V/ms |"),
    ("Values per corner: schematic", "cm_error_mv", "| <= 20 mV |", "| <= 21 mV |"),
    ("Values per corner: extracted", "swing_vpk_diff", "| >= 0.5 V |", "| >= 0.4 V |"),
    ("Needs beside the limits", "dc_gain_db", "| >= 61.6 dB | >= 56.2 dB |", "| >= 61.6 dB | >= 56.1 dB |"),
    ("Needs beside the limits", "ugf_mhz", "| >= 17.2 MHz | >= 11.4 MHz |", "| >= 17.3 MHz | >= 11.4 MHz |"),
])
def test_one_changed_limit_is_found(title, fid, old, new):
    """One printed limit (or need, or unit) changed in one place, the rest as written: exactly
    that difference is found."""
    md, ds = _ota()
    assert differences(md, ds) == []
    found = differences(_replace_in(md, title, old, new), ds)
    assert len(found) == 1 and f" {fid} " in found[0], found


def test_a_changed_yaml_limit_is_found():
    """The other side: datasheet.yaml's limit moved, datasheet.md as written."""
    md, ds = _ota()
    ds["figures"]["dc_gain_db"]["min"] = 56.2
    assert any("dc_gain_db limit printed" in f for f in differences(md, ds))
    md, ds = _ota()
    ds["figures"]["ugf_mhz"]["need"]["min"] = 11.6
    assert any("ugf_mhz need printed" in f for f in differences(md, ds))


def test_a_left_out_row_is_found():
    md, ds = _ota()
    row = next(ln for ln in section(md, "Figures").splitlines() if ln.startswith("| settling_ns |"))
    assert any("settling_ns: in datasheet.yaml, not in the figure table" in f
               for f in differences(md.replace(row + "\n", ""), ds))
    row = next(ln for ln in section(md, "Needs beside the limits").splitlines()
               if ln.startswith("| ugf_mhz_iref |"))
    assert any("ugf_mhz_iref: need in datasheet.yaml, not in the needs table" in f
               for f in differences(md.replace(row + "\n", ""), ds))


@pytest.mark.parametrize("garble", [
    lambda md: md.replace("\n## Figures\n", "\n## Figure list\n"),                    # no table
    lambda md: md.replace("| id | figure | limit |", "| id | figure | bound |"),         # no column
    lambda md: md.replace("| >= 61.6 dB (need >= 56.2 dB) |", "| >= 61.6 dB (need >= 56.2 dB) | x |", 1),
    lambda md: md.replace("| <= 302.5 ns |", "| at most 302.5 ns |", 1),                # unparsed
    lambda md: md.replace("| >= 61.6 dB (need >= 56.2 dB) |", "| >= sixty dB |", 1),
    lambda md: md.replace("| limit | ", "| limits | ", 1),                              # no limit row
    lambda md: md.replace("| id | limit | need |", "| id | need | limit |"),            # needs header
    lambda md: "",
    lambda md: md.split("\n## Figures\n")[0],                                           # cut short
])
def test_garbled_or_missing_table_fails(garble):
    md, ds = _ota()
    with pytest.raises(LimitsError):
        differences(garble(md), ds)
