"""Oscillator timing for the model from a block run, and the model's printed points"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402

COLUMNS = ("temperature", "capacitance", "ptat_slope", "ptat_delay", "vbe_slope", "vbe_delay",
           "ptat_reset", "vbe_reset", "dout_rise", "dout_fall")
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+)\s+(\S+))?\s*$", re.M)
# Part of the ramp used for its slope, as shares of the threshold
FIT_LOW, FIT_HIGH = 0.2, 0.8


def read(path):
    """Time, ramp, threshold, comparator output, phase and DOUT from one wrdata table"""
    table = duty.read_table(path, "time and five waveforms", columns=6, rows=100)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise duty.MeasureError(f"{path}: time goes backwards")
    return time, table[:, 1], table[:, 2], table[:, 3], table[:, 4], table[:, 5]


def halves(time, ramp, threshold, comparator, phase, vdd):
    """Each half that ends in a comparator edge: crossing, edge, slope and phase

    The first half, which starts as the control block leaves reset, is left out.
    """
    fired, _ = duty.edges(time, comparator, vdd / 2)
    crossed, _ = duty.edges(time, ramp - threshold, 0.0)
    found = []
    for previous, edge in zip(fired[:-1], fired[1:]):
        before = crossed[(crossed > previous) & (crossed < edge)]
        if len(before) != 1:
            raise duty.MeasureError(f"{len(before)} threshold crossings before the comparator edge at {edge:.6g} s")
        cross = before[0]
        level = np.interp(cross, time, threshold)
        # fit from the last time below the window, to keep the reset's fall out
        low = np.nonzero((time > previous) & (time < cross) & (ramp <= FIT_LOW * level))[0]
        if len(low) == 0:
            raise duty.MeasureError(f"the ramp was not reset before {cross:.6g} s")
        window = (time > time[low[-1]]) & (time < cross) & (ramp < FIT_HIGH * level)
        if np.count_nonzero(window) < 5:
            raise duty.MeasureError(f"too few ramp points for a slope before {cross:.6g} s")
        slope = np.polyfit(time[window], ramp[window], 1)[0]
        if slope <= 0:
            raise duty.MeasureError(f"the ramp does not rise before {cross:.6g} s")
        found.append({"cross": cross, "edge": edge, "slope": slope, "threshold": level,
                      "start": cross - level / slope, "vbe": np.interp(cross, time, phase) > vdd / 2})
    return found


def measure(path, ptat_current, vbe_current, vdd, vddd):
    """Timing row of one temperature from the last whole PTAT and VBE halves"""
    time, ramp, threshold, comparator, phase, dout = read(path)
    found = halves(time, ramp, threshold, comparator, phase, vdd)
    rising, falling = duty.edges(time, dout, vddd / 2)
    row = {}
    for index in range(len(found) - 1):
        half, following = found[index], found[index + 1]
        if half["vbe"] == following["vbe"]:
            raise duty.MeasureError(f"two halves of one phase end at {half['edge']:.6g} and {following['edge']:.6g} s")
        name = "vbe" if half["vbe"] else "ptat"
        toggles = (falling if half["vbe"] else rising)
        toggle = toggles[(toggles > half["edge"]) & (toggles < following["edge"])]
        if len(toggle) != 1:
            raise duty.MeasureError(f"{len(toggle)} DOUT edges after the comparator edge at {half['edge']:.6g} s")
        current = vbe_current if half["vbe"] else ptat_current
        # the reset after this edge opens the following phase
        row.update({f"{name}_slope": half["slope"], f"{name}_delay": half["edge"] - half["cross"],
                    f"{'vbe' if following['vbe'] else 'ptat'}_reset": following["start"] - half["edge"],
                    f"{name}_capacitance": current / half["slope"],
                    "dout_fall" if half["vbe"] else "dout_rise": toggle[0] - half["edge"]})
    missing = {"ptat_slope", "vbe_slope", "ptat_reset", "vbe_reset"} - row.keys()
    if missing:
        raise duty.MeasureError(f"{path}: too few whole halves for {', '.join(sorted(missing))}")
    row["capacitance"] = (row.pop("ptat_capacitance") + row.pop("vbe_capacitance")) / 2
    return row


def read_point_list(log):
    """[(temperature, {mu, duty, period})] in the order of the model run's point lines, failing on an error point"""
    points = []
    for match in POINT.finditer(log):
        temperature = float(match.group(1))
        if match.group(2) == "error":
            raise duty.MeasureError(f"the counter flagged an error at {temperature} C")
        if match.group(3) is None:
            raise duty.MeasureError(f"unreadable point line at {temperature} C")
        points.append((temperature, {"mu": int(match.group(2)), "duty": float(match.group(3)),
                                     "period": float(match.group(4))}))
    return points


def read_points(log):
    """{temperature: {mu, duty, period}} from the model run's point lines, failing on an error point"""
    return dict(read_point_list(log))
