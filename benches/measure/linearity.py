"""Endpoint-fit nonlinearity of mu from the steered currents"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty  # noqa: E402


def read(path):
    return duty.read_table(path, "temperature and two currents", columns=3, rows=3).T


def read_sweep(folder):
    """Temperature and both currents of the two sweeps out from 27 C, in rising temperature"""
    cold = read(Path(folder) / "linearity_cold.txt")
    hot = read(Path(folder) / "linearity_hot.txt")
    if cold[0, 0] != hot[0, 0] or np.any(np.diff(cold[0]) >= 0) or np.any(np.diff(hot[0]) <= 0):
        raise duty.MeasureError("the sweeps do not run down and up from one temperature")
    return np.hstack((cold[:, :0:-1], hot))


def on_grid(temperature, step=5.0):
    """Mask of the sweep points at whole multiples of step, which must cover the sweep's span"""
    kept = np.isclose(np.remainder(temperature + step / 2, step) - step / 2, 0.0, atol=1e-6)
    expected = int(round((temperature[-1] - temperature[0]) / step)) + 1
    if np.count_nonzero(kept) != expected:
        raise duty.MeasureError(f"the sweep holds {np.count_nonzero(kept)} points on its {step} C grid, not {expected}")
    return kept


def endpoint_inl(temperature, mu):
    """Signed departure at each point from the line through both end points, in C"""
    if np.any(np.diff(temperature) <= 0):
        raise duty.MeasureError("temperatures must rise")
    span = mu[-1] - mu[0]
    if span == 0:
        raise duty.MeasureError("mu does not move with temperature")
    fitted = temperature[0] + (mu - mu[0]) * (temperature[-1] - temperature[0]) / span
    return fitted - temperature


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    temperature, ptat, vbe = read_sweep(args.folder)
    kept = on_grid(temperature)
    temperature, ptat, vbe = temperature[kept], np.abs(ptat[kept]), np.abs(vbe[kept])
    mu = ptat / (ptat + vbe)
    inl = endpoint_inl(temperature, mu)
    print(f"mu_cold = {mu[0]:.6f}")
    print(f"mu_hot = {mu[-1]:.6f}")
    print(f"inl_c = {float(np.max(np.abs(inl))):.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main)
