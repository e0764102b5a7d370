"""Counter replay of recorded DOUT and READY edges"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402

# A supervisor for a 3.0 V minimum supply trips a little below it, so that 3.0 V itself runs
SUPERVISOR_V = 2.95
VALID = re.compile(r"valid (\d+\.\d+) (\d+)")
ERROR = re.compile(r"error (\d+\.\d+)")
END = re.compile(r"end (\d+\.\d+)")


def level_events(name, time, voltage, threshold):
    """The starting level and every crossing of threshold, as (time in ns, name, level)"""
    rising, falling = duty.edges(time, voltage, threshold)
    events = [(0.0, name, int(voltage[0] > threshold))]
    events += [(t * 1e9, name, 1) for t in rising] + [(t * 1e9, name, 0) for t in falling]
    return events


def reset_events(mode, time, vdd, release):
    """rst_n of the counter

    alone: released once, at release. supervised: asserted while VDD is under SUPERVISOR_V,
    as the chip's supply supervisor holds it.
    """
    if mode == "alone":
        return [(0.0, "rst_n", 0), (release * 1e9, "rst_n", 1)]
    if mode == "supervised":
        return level_events("rst_n", time, vdd, SUPERVISOR_V)
    raise duty.MeasureError(f"unknown reset mode {mode!r}")


def events(mode, time, vdd, dout, ready, vddd, release):
    """Every event of one replay in time order"""
    for name, wave in (("VDD", vdd), ("DOUT", dout), ("READY", ready)):
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise duty.MeasureError(f"{name} is not a finite wave on the time base")
    found = level_events("dout", time, dout, vddd / 2) + level_events("ready", time, ready, vddd / 2)
    found += reset_events(mode, time, vdd, release)
    return sorted(found, key=lambda event: event[0])


def write_events(path, found):
    Path(path).write_text("".join(f"{at:.3f} {name} {level}\n" for at, name, level in found))


def read_log(text):
    """Valid readings as (time in s, mu code), error times in s, and the time the replay ended"""
    readings, errors, end = [], [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "events" or "$finish called" in line:
            continue
        if words[0] not in ("valid", "error", "end"):
            raise duty.MeasureError(f"unexpected replay line {line!r}")
        match = {"valid": VALID, "error": ERROR, "end": END}[words[0]].fullmatch(line.strip())
        if not match:
            raise duty.MeasureError(f"unreadable replay line {line!r}")
        if words[0] == "valid":
            code = int(match.group(2))
            if code > 65535:
                raise duty.MeasureError(f"mu {code} does not fit 16 bits")
            readings.append((float(match.group(1)) * 1e-9, code))
        elif words[0] == "error":
            errors.append(float(match.group(1)) * 1e-9)
        else:
            end = float(match.group(1)) * 1e-9
    if end is None:
        raise duty.MeasureError("the replay log has no end line, so the replay did not finish")
    return readings, errors, end


def judge(readings, reference_mu, slope, bound_c):
    """Each reading's offset from the settled reading in C, and whether it is beyond bound_c"""
    judged = []
    for at, code in readings:
        offset = slope * (code / 65536.0 - reference_mu)
        judged.append((at, code, offset, abs(offset) > bound_c))
    return judged
