"""Loop gain and phase margin from a Tian probe"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402

MeasureError = duty.MeasureError


def read_ac(path):
    """Frequency, i(probe) and v(node) as complex arrays from one wrdata file"""
    table = duty.read_table(path, "6 columns (f, re, im of i and of v)", columns=6, rows=3)
    if not np.allclose(table[:, 0], table[:, 3]):
        raise MeasureError(f"{path}: the two vectors have different frequencies")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def tian_gain(voltage_run, current_run):
    """Loop gain T from the two runs, positive at DC for negative feedback

    The probe source runs from the driver side X to the load side Y with V(X) - V(Y) = 1 in
    the first run, and a unit current is pushed into Y in the second. Middlebrook's double
    injection then gives T from the voltage ratio Tv and the current ratio Ti.
    """
    frequency, _, load_voltage = voltage_run
    other, probe_current, _ = current_run
    if len(frequency) != len(other) or not np.allclose(frequency, other):
        raise MeasureError("the two runs have different frequency points")
    voltage_ratio = -(load_voltage + 1) / load_voltage
    current_ratio = -probe_current / (1 + probe_current)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing, and that frequency"""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1 in the swept range")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * round(phase[0] / (2 * np.pi))
    at_crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + math.degrees(at_crossing), crossing


def main(argv=None):
    args = duty.arguments(__doc__, argv, prefix={"default": ""})
    folder = Path(args.folder)
    print(f"reading Tian probe runs in {folder}")
    frequency, gain = tian_gain(read_ac(folder / f"{args.prefix}voltage.txt"), read_ac(folder / f"{args.prefix}current.txt"))
    phase_margin, crossing = margin(frequency, gain)
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")
    print(f"ugf_khz = {crossing / 1e3:.3f}")
    print(f"pm_deg = {phase_margin:.2f}")
    return 0


if __name__ == "__main__":
    duty.command(main)
