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


def label(temperature):
    return f"t{temperature:+.0f}".replace("+", "p").replace("-", "m")


def body(temperatures, draw, vth=1.0):
    lines = [oscillator.circuit(vth=vth), ".control", "set wr_singlescale"]
    for temperature in temperatures:
        lines += [f"set temp = {temperature}", *oscillator.transient_lines(label(temperature)), f"print {draw}", "reset"]
    return "\n".join(lines + [".endc"])


def draws(log):
    """The sampled area factor of one npn13G2 unit, once for each run"""
    return [float(value) for value in re.findall(r"qnpn13g2\[area\]\s*=\s*(\S+)", log, re.I)]


def run_temperatures(folder, header, netlist, temperatures, vth, name):
    """Run the sensor at each temperature in one ngspice session and return the mismatch draw"""
    # One session, so that a mismatch sample keeps its draw at every temperature
    draw = probe_unit(netlist)
    print(f"mismatch probe {draw}")
    log = oscillator.run(folder, oscillator.deck(header, netlist, body(temperatures, draw, vth), f"{name} bench"), name)

    found = draws(log)
    if len(found) != len(temperatures):
        raise oscillator.BenchError(f"expected {len(temperatures)} mismatch draws in the log, found {len(found)}")
    if max(found) != min(found):
        raise oscillator.BenchError(f"the mismatch draw changed between temperatures: {found}")
    print(f"draw_area = {found[0]:.6f}")
    return found[0]


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    vth = float(os.environ.get("SIGNOFF_VTH", "1.0"))
    slope, intercept = duty.load_readout(READOUT)
    run_temperatures(args.folder, header, netlist, TEMPERATURES, vth, "trim")

    mu = {}
    for temperature in TEMPERATURES:
        name = label(temperature)
        mu[temperature], period = oscillator.dout_duty(args.folder, name, vddd)
        print(f"mu_{name} = {mu[temperature]:.6f}")
        print(f"period_{name}_us = {period * 1e6:.4f}")
        print(f"untrimmed_{name}_c = {duty.reading(mu[temperature], slope, intercept) - temperature:.4f}")
        print(f"idd_{name}_ua = {oscillator.supply_current(args.folder, name, vddd) * 1e6:.2f}")
    errors = duty.trimmed_errors(mu, slope, intercept)
    for temperature in (-40.0, 125.0):
        print(f"error_{'m40' if temperature < 0 else '125'}_c = {errors[temperature]:.4f}")
    worst = duty.worst({t: e for t, e in errors.items() if t != 27.0})
    if not math.isfinite(worst):
        raise oscillator.BenchError("the trimmed error is not a number")
    print(f"error_c = {abs(worst):.4f}")

    # Two-point trim in the ratio domain, reading offset at zero
    trims = duty.ratio_trims(mu, slope, intercept)
    print(f"x_gain_lsb = {trims[0]}")
    print(f"x_offset_lsb = {trims[1]}")
    cold = duty.two_point_error(mu[-40.0], -40.0, trims, slope, intercept)
    print(f"two_point_m40_c = {cold:.4f}")
    print(f"two_point_c = {abs(cold):.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
