"""Reading noise estimated from the small-signal noise spectra"""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import duty  # noqa: E402

# Assumptions of the estimate
# Each phase charges the drawn 3.6 pF from the reset level to the threshold at a constant
# current, and the dead times are left out of the period. The PTAT and VBE currents come from
# different mirror units and are taken as uncorrelated. The comparator's noise bandwidth is
# that of its own gain at the trip point, so its input noise is weighted by that gain's shape
# up to 1 GHz. Every reset leaves an independent kT/C on the ramp.
BOLTZMANN = 1.380649e-23
RAMP_FARAD = 3.6e-12
# periods in one conversion, the default of wt_convert
PERIODS = 64
# Flicker noise is integrated from 1 Hz. Wander slower than one second is drift between
# readings, not noise within one.
LOWEST_HZ = 1.0
SPOT_HZ = 1e3
# Points per comb lobe, and the comb lobes integrated point by point before the weight is
# replaced by its mean
POINTS_PER_LOBE = 20
EXACT_LOBES = 200


def read_spectrum(path, columns):
    """Frequency and the density columns of one wrdata file, checked"""
    table = duty.read_table(path, f"{columns} columns starting with frequency", columns=columns, rows=10)
    frequency = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise duty.MeasureError(f"{path}: frequencies must be positive and rise, and every value finite")
    if frequency[0] > LOWEST_HZ * (1 + 1e-9):
        raise duty.MeasureError(f"{path}: starts at {frequency[0]:.3g} Hz, above {LOWEST_HZ:g} Hz")
    return frequency, table[:, 1:]


def read_operating(path):
    """Steered currents, threshold and the comparator servo's gain and time constant"""
    table = duty.read_table(path, "the operating point's 6 columns", columns=6, rows=1)
    ptat, vbe, threshold, servo_gain, servo_tau = table[0, 1:]
    if min(ptat, vbe, threshold) <= 0 or servo_gain < 0 or servo_tau <= 0 or not np.all(np.isfinite(table)):
        raise duty.MeasureError(f"{path}: currents, threshold and servo time constant must be positive")
    return {"ptat": ptat, "vbe": vbe, "threshold": threshold, "servo_gain": servo_gain, "servo_tau": servo_tau}


def interpolate(frequency, power, at):
    """Power density at the frequencies given, straight between points on log-log axes"""
    at = np.asarray(at, dtype=float)
    if np.min(at) < frequency[0] * (1 - 1e-9) or np.max(at) > frequency[-1] * (1 + 1e-9):
        raise duty.MeasureError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                                f"not {np.min(at):.3g} to {np.max(at):.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(power)))


def power_law_integral(frequency, power):
    """Integral of a density that is a power law between its points, from LOWEST_HZ on"""
    if frequency[0] < LOWEST_HZ:
        start = interpolate(frequency, power, [LOWEST_HZ])
        above = frequency > LOWEST_HZ
        frequency, power = np.concatenate([[LOWEST_HZ], frequency[above]]), np.concatenate([start, power[above]])
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    parts = power[:-1] * frequency[:-1] * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return float(np.sum(parts))


def comb(frequency, spacing, count):
    """Squared mean of count unit phasors spaced in time by spacing"""
    angle = np.pi * frequency * spacing
    below = np.sin(angle)
    peak = np.abs(below) < 1e-12
    ratio = np.sin(count * angle) / (count * np.where(peak, 1.0, below))
    return np.where(peak, 1.0, ratio ** 2)


def windowed(frequency, power, weight, mean_weight, spacing, count):
    """Integral of power times a weight that repeats with the oscillator period

    The weight is evaluated point by point over the first EXACT_LOBES multiples of 1/spacing,
    and above that it is replaced by its mean over one lobe, because the spectrum changes
    little across one lobe there.
    """
    step = 1 / (POINTS_PER_LOBE * count * spacing)
    switch = min(EXACT_LOBES / spacing, frequency[-1])
    low = np.geomspace(LOWEST_HZ, step, 200) if step > LOWEST_HZ else np.empty(0)
    grid = np.concatenate([low[:-1], np.arange(max(step, LOWEST_HZ), switch, step), [switch]])
    total = np.trapezoid(interpolate(frequency, power, grid) * weight(grid), grid)
    above = frequency > switch
    if np.any(above):
        points = np.concatenate([[switch], frequency[above]])
        total += power_law_integral(points, interpolate(frequency, power, points) * mean_weight(points))
    return float(total)


def averaged_variance(frequency, power, length, spacing, count):
    """Variance of the mean of a noise over count windows of the given length, spacing apart"""
    def weight(f):
        return np.sinc(f * length) ** 2 * comb(f, spacing, count)

    def mean_weight(f):
        return 1 / (2 * count * (np.pi * f * length) ** 2)

    return windowed(frequency, power, weight, mean_weight, spacing, count)


def crossing_difference_variance(frequency, power, gap, spacing, count):
    """Variance of the mean over count periods of e(t + gap) - e(t)

    This is how the comparator's noise at the two crossings of each period enters mu, so its
    slow part, which moves both crossings alike, drops out.
    """
    def weight(f):
        return 4 * np.sin(np.pi * f * gap) ** 2 * comb(f, spacing, count)

    def mean_weight(f):
        return np.full_like(f, 2 / count)

    return windowed(frequency, power, weight, mean_weight, spacing, count)


def open_loop_gain(frequency, closed, servo_gain, servo_tau):
    """The comparator's own gain from its gain inside the threshold servo"""
    servo = servo_gain / (1 + 2j * np.pi * frequency * servo_tau)
    return closed / (1 - closed * servo)


def comparator_shape(frequency, closed, servo_gain, servo_tau):
    """The comparator's squared gain over its low-frequency gain, that gain and its peak

    The shape is clipped at 1. At tt and ss_cold the comparator's gain at the trip point has a
    narrow peak near 30 MHz, from a complex pole pair in the right half-plane that grows with a
    time constant of about 150 ns, while the ramp crosses the comparator's linear range in a
    few ns.
    """
    gain = np.abs(open_loop_gain(frequency, closed, servo_gain, servo_tau))
    low = gain[0]
    if low < 100:
        raise duty.MeasureError(f"the comparator's gain is {low:.3g}, so it was not at its trip point")
    settled = frequency <= 100 * frequency[0]
    if np.ptp(gain[settled]) > 0.1 * low:
        raise duty.MeasureError(f"the comparator's gain moves from {np.min(gain[settled]):.4g} to "
                                f"{np.max(gain[settled]):.4g} below {100 * frequency[0]:.3g} Hz, "
                                f"so the servo was not removed")
    if gain[-1] > 0.1 * low:
        raise duty.MeasureError(f"the comparator's gain is still {gain[-1] / low:.2f} of its low-frequency value "
                                f"at {frequency[-1]:.3g} Hz, so its bandwidth lies beyond the spectrum")
    return np.minimum((gain / low) ** 2, 1.0), low, np.max(gain) / low


def estimate(folder, temperature_c, slope, periods=PERIODS):
    """Every figure of the estimate from the files of one run"""
    folder = Path(folder)
    operating = read_operating(folder / "operating.txt")
    spectra = {}
    for name in ("ptat", "vbe"):
        frequency, columns = read_spectrum(folder / f"{name}_noise.txt", 2)
        spectra[name] = (frequency, (columns[:, 0] / operating[name]) ** 2, columns[:, 0])
    gain_frequency, gain_columns = read_spectrum(folder / "comparator_gain.txt", 3)
    noise_frequency, noise_columns = read_spectrum(folder / "comparator_noise.txt", 3)
    if len(gain_frequency) != len(noise_frequency) or not np.allclose(gain_frequency, noise_frequency, rtol=1e-6):
        raise duty.MeasureError("the comparator's gain and noise runs have different frequency points")
    for values in [columns for _, _, columns in spectra.values()] + [noise_columns[:, 1]]:
        if np.any(values <= 0):
            raise duty.MeasureError("a noise density is zero or negative")

    threshold = operating["threshold"]
    length = {name: RAMP_FARAD * threshold / operating[name] for name in ("ptat", "vbe")}
    spacing = length["ptat"] + length["vbe"]
    mu = length["vbe"] / spacing
    figures = {}

    # current noise over one phase and over a conversion
    conversion = 0.0
    for name, (frequency, relative, density) in spectra.items():
        figures[f"current_noise_{name}_pa_rthz"] = 1e12 * math.sqrt(interpolate(frequency, density ** 2, SPOT_HZ))
        one = averaged_variance(frequency, relative, length[name], spacing, 1)
        figures[f"current_jitter_{name}_ns"] = 1e9 * length[name] * math.sqrt(one)
        conversion += averaged_variance(frequency, relative, length[name], spacing, periods)

    # comparator and reset noise at the crossings
    closed = gain_columns[:, 0] + 1j * gain_columns[:, 1]
    shape, low_gain, peak = comparator_shape(noise_frequency, closed, operating["servo_gain"], operating["servo_tau"])
    input_power = noise_columns[:, 1] ** 2
    weighted = input_power * shape
    comparator = power_law_integral(noise_frequency, weighted)
    reset = BOLTZMANN * (temperature_c + 273.15) / RAMP_FARAD
    figures["comparator_noise_nv_rthz"] = 1e9 * math.sqrt(interpolate(noise_frequency, input_power, SPOT_HZ))
    figures["comparator_gain_db"] = 20 * math.log10(low_gain)
    figures["comparator_peak_db"] = 20 * math.log10(peak)
    figures["comparator_bandwidth_mhz"] = 1e-6 * power_law_integral(noise_frequency, shape)
    figures["comparator_noise_uv"] = 1e6 * math.sqrt(comparator)
    figures["reset_noise_uv"] = 1e6 * math.sqrt(reset)
    for name in ("ptat", "vbe"):
        ramp_slope = threshold / length[name]
        figures[f"edge_jitter_{name}_ns"] = 1e9 * math.sqrt(comparator + reset) / ramp_slope
        figures[f"jitter_{name}_ns"] = math.hypot(figures[f"current_jitter_{name}_ns"], figures[f"edge_jitter_{name}_ns"])

    # mu over one conversion
    edges = crossing_difference_variance(noise_frequency, weighted, length["vbe"], spacing, periods)
    edges += 2 * reset / periods
    sensitivity = mu * (1 - mu)
    current_mu = sensitivity * math.sqrt(conversion)
    edge_mu = sensitivity * math.sqrt(edges) / threshold
    figures["mu_sigma_ppm"] = 1e6 * math.hypot(current_mu, edge_mu)
    figures["mu_sigma_current_c"] = abs(slope) * current_mu
    figures["mu_sigma_edge_c"] = abs(slope) * edge_mu
    figures["mu_sigma_c"] = abs(slope) * math.hypot(current_mu, edge_mu)
    return figures


def main(argv=None):
    args = duty.arguments(__doc__, argv,
                          temperature={"type": float, "default": None, "help": "die temperature in C, SIGNOFF_TEMP by default"},
                          readout={"default": str(ROOT / "benches/readout.txt")})
    temperature = args.temperature
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise duty.MeasureError("give --temperature or set SIGNOFF_TEMP")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    slope, _ = duty.load_readout(args.readout)
    print(f"reading noise spectra in {args.folder} at {temperature:g} C")
    for name, value in estimate(args.folder, temperature, slope).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    duty.command(main)
