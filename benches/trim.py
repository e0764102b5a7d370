"""Trimmed reading error at -40 and 125 C"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator  # noqa: E402
from benches.measure import duty  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
READOUT = oscillator.ROOT / "benches/readout.txt"
CORE_PATH = "xdut.xbias.xcore"


def probe_unit(netlist):
    """Area-factor probe of the first npn13G2 unit of wt_core in the netlist given

    An extracted core names its units in its own way, so the name is read from the netlist.
    Dummy units, with every terminal on one net, are passed over.
    """
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "wt_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1].lower() == "x" and "npn13g2" in (word.lower() for word in words[5:6]) \
                and len(set(word.lower() for word in words[1:5])) > 1:
            return f"@q.{CORE_PATH}.{words[0].lower()}.qnpn13g2[area]"
    raise oscillator.BenchError(f"{netlist} holds no npn13G2 unit in a wt_core subcircuit")


def body(temperatures, draw, vth=1.0):
    lines = [oscillator.circuit(vth=vth), ".control", "set wr_singlescale"]
    for temperature in temperatures:
        label = f"t{temperature:+.0f}".replace("+", "p").replace("-", "m")
        lines += [f"set temp = {temperature}", *oscillator.transient_lines(label), f"print {draw}", "reset"]
    return "\n".join(lines + [".endc"])


def draws(log):
    """The sampled area factor of one npn13G2 unit, once for each run"""
    return [float(value) for value in re.findall(r"qnpn13g2\[area\]\s*=\s*(\S+)", log, re.I)]


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    vth = float(os.environ.get("SIGNOFF_VTH", "1.0"))
    slope, intercept = duty.load_readout(READOUT)
    # Run all three temperatures in one session so that a mismatch sample keeps its draw
    draw = probe_unit(netlist)
    print(f"mismatch probe {draw}")
    log = oscillator.run(args.folder, oscillator.deck(header, netlist, body(TEMPERATURES, draw, vth), "trim bench"), "trim")

    found = draws(log)
    if len(found) != len(TEMPERATURES):
        raise oscillator.BenchError(f"expected {len(TEMPERATURES)} mismatch draws in the log, found {len(found)}")
    if max(found) != min(found):
        raise oscillator.BenchError(f"the mismatch draw changed between temperatures: {found}")
    print(f"draw_area = {found[0]:.6f}")

    mu = {}
    for temperature in TEMPERATURES:
        label = f"t{temperature:+.0f}".replace("+", "p").replace("-", "m")
        mu[temperature], period = oscillator.dout_duty(args.folder, label, vddd)
        print(f"mu_{label} = {mu[temperature]:.6f}")
        print(f"period_{label}_us = {period * 1e6:.4f}")
        print(f"untrimmed_{label}_c = {duty.reading(mu[temperature], slope, intercept) - temperature:.4f}")
        print(f"idd_{label}_ua = {oscillator.supply_current(args.folder, label, vddd) * 1e6:.2f}")
    errors = duty.trimmed_errors(mu, slope, intercept)
    for temperature in (-40.0, 125.0):
        print(f"error_{'m40' if temperature < 0 else '125'}_c = {errors[temperature]:.4f}")
    worst = duty.worst({t: e for t, e in errors.items() if t != 27.0})
    if not math.isfinite(worst):
        raise oscillator.BenchError("the trimmed error is not a number")
    print(f"error_c = {abs(worst):.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
