"""Counter reading against the edge-time duty cycle"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402

PERIODS = 2


def read(path):
    return duty.read_table(path, "time, DOUT, mu, valid and error columns", columns=5, rows=10).T


def compare(time, dout, mu, valid, error, threshold, periods=PERIODS):
    """Counter mu at its first valid pulse, edge-time mu over the periods it counted, error flag

    The counted periods end at the last rising edge of DOUT before the valid pulse.
    """
    pulses = np.nonzero((valid[1:] > 0.5) & (valid[:-1] <= 0.5))[0]
    if len(pulses) == 0:
        raise duty.MeasureError("the counter never gave a valid reading")
    pulse = time[pulses[0] + 1]
    after = np.nonzero(time > pulse)[0]
    counter = mu[after[min(2, len(after) - 1)]]
    rising, falling = duty.edges(time, dout, threshold)
    rising = rising[rising < pulse]
    if len(rising) < periods + 1:
        raise duty.MeasureError(f"only {len(rising)} rising edges before the valid pulse")
    start = rising[-periods - 1]
    edge_mu, period = duty.duty(time, dout, threshold, start=start - 1e-12, periods=periods)
    return counter, edge_mu, period, float(np.max(error[time > pulse - 1e-6]))
