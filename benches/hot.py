"""Whole sensor at 140 and 150 C, trimmed at 27 and 125 C"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator, trim  # noqa: E402
from benches.measure import duty  # noqa: E402

HOT = (140.0, 150.0)
TEMPERATURES = (27.0, 125.0, *HOT)
# Counter's period window and phase time-out
SHORTEST_PERIOD = 6.5e-6
LONGEST_PERIOD = 22e-6
LONGEST_PHASE = 15e-6


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    vth = float(os.environ.get("SIGNOFF_VTH", "1.0"))
    slope, intercept = duty.load_readout(trim.READOUT)
    trim.run_temperatures(args.folder, header, netlist, TEMPERATURES, vth, "hot")

    # Settled period at each temperature
    mu, period = {}, {}
    for temperature in TEMPERATURES:
        name = trim.label(temperature)
        mu[temperature], period[temperature] = oscillator.dout_duty(args.folder, name, vddd)
        print(f"mu_{name} = {mu[temperature]:.6f}")
        print(f"period_{name}_us = {period[temperature] * 1e6:.4f}")

    # Both trims from the readings at 27 and 125 C
    offset = duty.reading(mu[27.0], slope, intercept) - 27.0
    trims = duty.ratio_trims(mu, slope, intercept)
    print(f"offset_trim_c = {offset:.4f}")
    print(f"x_gain_lsb = {trims[0]}")
    print(f"x_offset_lsb = {trims[1]}")

    # Readings and the counter's bounds above 125 C
    for temperature in HOT:
        name = trim.label(temperature)
        high = mu[temperature] * period[temperature]
        low = period[temperature] - high
        untrimmed = duty.reading(mu[temperature], slope, intercept)
        two_point = duty.reading(duty.ratio_trimmed(mu[temperature], trims), slope, intercept)
        print(f"high_{name}_us = {high * 1e6:.4f}")
        print(f"low_{name}_us = {low * 1e6:.4f}")
        print(f"idd_{name}_ua = {oscillator.supply_current(args.folder, name, vddd) * 1e6:.2f}")
        for mode, value in (("untrimmed", untrimmed), ("offset_trim", untrimmed - offset), ("two_point", two_point)):
            print(f"reading_{mode}_{name}_c = {value:.4f}")
            print(f"error_{mode}_{name}_c = {value - temperature:.4f}")
        inside = SHORTEST_PERIOD <= period[temperature] <= LONGEST_PERIOD and max(high, low) <= LONGEST_PHASE
        print(f"inside_bounds_{name} = {int(inside)}")
        print(f"{temperature:.0f} C: period {period[temperature] * 1e6:.2f} us, longer phase {max(high, low) * 1e6:.2f} us, "
              f"{'inside' if inside else 'outside'} the counter's bounds")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
