"""Whole-sensor transient runs for the command benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import duty  # noqa: E402

LEAVES = ("wt_core", "wt_opamp_ptat", "wt_opamp_vbe", "wt_mirror", "wt_startup", "wt_steer", "wt_ramp", "wt_comparator", "wt_control")
# Settled reading from 45 us on: on the extracted core the startup bench settles within 0.1 C
# by 25.3, 25.4 and 31.3 us at tt, ss_cold and ff_hot after a slower, 10 us ramp. One period is
# read once it matches the period before it. The stop leaves room for the wait for a rising edge
# and one period of up to 19 us (VTH at 1.1 V, slow and cold).
SETTLE = 45e-6
STOP = 85e-6
# The counter's replay needs its discarded conversion and two more whole periods after its release
COUNTER_STOP = 105e-6
# Written vectors, the only ones saved
VECTORS = "v(dout) i(vdd) i(vddd) v(ready)"
# Largest step, which the ramp phases run at. Steps of 50 to 200 ns moved readings by up to
# 1.7e-4 C, enough to move a trim count, and 400 ns stopped runs with timestep too small.
MAX_STEP = 20e-9
# DOUT levels either side of half of VDDD at every corner (1.08 to 1.32 V), for the early end
DOUT_LOW = 0.2
DOUT_HIGH = 0.9
# Rising edges count from this long after SETTLE, to pass over one under way at SETTLE
EDGE_GUARD = 20e-9
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix.*aborted", re.I | re.M)


class BenchError(RuntimeError):
    pass


def environment_files():
    """Header and netlist that signoff supplies, or the ones a developer names"""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return Path(header), Path(netlist)


def circuit(vdd="{vdd}", vth=1.0, supply=None):
    """The sensor with its bench sources and load

    The run starts from the operating point with the analog supply at 0 V and ramps it in
    2 us. The operating point of the running sensor does not converge reliably, and this
    one always does. The threshold follows 1 us later, as an on-chip reference that comes
    up late would, so the ramp may already sit above it when it arrives. Readings are
    taken from SETTLE on. supply, when given, replaces the VDD source line.
    """
    supply = supply or f"VDD VDD 0 PWL(0 0 2u {vdd})"
    return f"""
.include {ROOT}/cells/wavetherm.spice
{supply}
VDDD VDDD 0 {{vddd}}
VTHS VTHS 0 PWL(0 0 2u 0 3u {vth})
RTH VTHS VTH 10k
XDUT VDD 0 VDDD VTH DOUT READY wavetherm
CSYNC DOUT 0 10f
CREADY READY 0 10f
"""


def deck(header, netlist, body, title):
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def run(folder, text, name, expected=None):
    """Run one deck in folder and return its log, failing on any simulator error

    expected, a compiled pattern, names the error lines that the deck is known to print and that
    are not failures; they are taken out of the log before it is searched for errors.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = ERROR.findall(expected.sub("", log) if expected is not None else log)
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {problems[:2]}; see {name}.log")
    return log


def transient_lines(label, stop=None):
    """Control lines that run one transient and write DOUT, both supply currents and READY as label.txt

    With stop given, the run goes on to stop. Without it, the run ends once the period that
    dout_duty reads from SETTLE has closed, or at STOP if DOUT never gets there.
    """
    if stop is not None:
        return [f"save {VECTORS}", f"tran 10n {stop} 0 {MAX_STEP:g}", f"wrdata {label}.txt {VECTORS}"]

    # Halt at every DOUT level change and count the rising edges after SETTLE
    # A halt on a time puts a breakpoint into the run and moves its time points, and a halt on
    # a level does not. A resume after the run has ended starts it again, so each one checks
    # the time first.
    running = f"time[length(time) - 1] lt {STOP - 1e-9:.6e}"
    return [f"save {VECTORS}", f"stop when v(dout) gt {DOUT_HIGH}", f"tran 10n {STOP} 0 {MAX_STEP:g}",
            "let rises = 0",
            f"while {running}",
            f"if time[length(time) - 1] gt {SETTLE + EDGE_GUARD:.6e}", "let rises = rises + 1", "end",
            "if rises gt 1", "break", "end",
            "delete all", f"stop when v(dout) lt {DOUT_LOW}", "resume",
            f"if {running}", "delete all", f"stop when v(dout) gt {DOUT_HIGH}", "resume", "end",
            "end",
            "delete all", f"wrdata {label}.txt {VECTORS}"]


def dout_duty(folder, label, vddd, start=SETTLE):
    """mu and period of one settled period of a written run"""
    time, voltage = duty.read_wave(Path(folder) / f"{label}.txt")
    return duty.settled_duty(time, voltage, vddd / 2, start=start)


def supply_current(folder, label, vddd, start=SETTLE):
    """Current from VDD and VDDD averaged over the settled period that dout_duty reads"""
    table = duty.read_table(Path(folder) / f"{label}.txt", "time, DOUT, VDD and VDDD current and READY columns",
                            columns=5)
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    time, voltage, analog, logic, _ = table[keep].T
    first, last = duty.settled_period(time, voltage, vddd / 2, start)
    # ngspice gives a source's current into its positive node, so the supply's own is the negative
    return -(duty.mean_between(time, analog, first, last) + duty.mean_between(time, logic, first, last))
