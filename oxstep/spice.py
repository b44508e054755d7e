"""Run ngspice decks (one thread, one run folder each) and read their results strictly.

A bench reports each value on a line of its own, written by its control script as
    echo "RESULT <name> $&<vector>"
which prints e.g. `RESULT gain_db 6.512e+01`. Anything a bench promises but does not print, a
value that does not parse, a non-zero exit, or an ngspice error line makes the run fail: a
bench that cannot run never yields a pass or a zero.
"""
import math
import re
import subprocess
from pathlib import Path

from . import kit

RESULT_RE = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
# ngspice messages that mean the run is not to be trusted
FATAL_RE = re.compile(r"(^Error|^\s*Error:|Fatal error|timestep too small|"
                      r"doAnalyses: |no such vector|simulation\(s\) aborted|"
                      r"Could not find|can't find|unknown subckt|"
                      r"is not a valid|Unknown model type|"
                      # a d_cosim library that did not load (ngspice goes on with its outputs at 0)
                      r"Cannot open shared library|failed to load simulation binary)",
                      re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """ngspice did not give a trustworthy result."""


def join_continuations(text):
    """The lines of a SPICE/CDL text with each '+' continuation line joined to the one before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_results(text, expect=()):
    """Return {name: float} from RESULT lines; raise SpiceError on a garbled or missing one."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        m = RESULT_RE.match(line)
        if not m:
            raise SpiceError(f"unparsable result line: {line!r}")
        name, val = m.group(1), m.group(2)
        try:
            x = float(val)
        except ValueError:
            raise SpiceError(f"result {name} is not a number: {val!r}") from None
        if not math.isfinite(x):
            raise SpiceError(f"result {name} is not finite: {val!r}")
        if name in out:
            raise SpiceError(f"result {name} printed twice")
        out[name] = x
    missing = [n for n in expect if n not in out]
    if missing:
        raise SpiceError(f"results missing: {', '.join(missing)}")
    return out


def check_log(text):
    m = FATAL_RE.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end())]
        raise SpiceError(f"ngspice reported: {line.strip()!r}")


def run_deck(deck_text, run_dir, name="bench", expect=(), steps_limit=None):
    """Write deck_text to run_dir/<name>.cir, run ngspice in batch mode there, return results.

    The deck must set `set num_threads=1` itself (benches' templates do). The run is limited by
    the simulator's own step counts in the deck, never by wall-clock time.
    """
    run_dir = kit.spice_run_dir(run_dir)
    ngspice = kit.need_tool("ngspice")
    deck = Path(run_dir) / f"{name}.cir"
    deck.write_text(deck_text)
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, env=kit.tool_env(run_dir),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout
    (Path(run_dir) / f"{name}.out").write_text(log)
    if proc.returncode != 0:
        try:
            check_log(log)
            why = ""
        except SpiceError as exc:
            why = f": {exc}"
        raise SpiceError(f"ngspice exited {proc.returncode} on {deck}; see {name}.out{why}")
    check_log(log)
    return parse_results(log, expect)
