"""wavetherm error budget"""
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from budget import inputs, kit

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
NOMINAL = 27.0
ENDS = (-40.0, 125.0)
LIMIT = 3.0
TWO_POINT = (27.0, 125.0)
TWO_POINT_LIMIT = 0.5
SLEW_LIMIT = 0.25
TRIM_QUANTIZATION = 0.05   # K, each trim reading after averaging


@dataclass(frozen=True)
class Design:
    """Sizes taken from cells/"""
    units: int = 16                  # npn13G2 per group (wt_core)
    ratio: int = 8                   # I_A / I_B (wt_mirror, 16 units against 2)
    r1_segments: int = 10            # wt_core
    r2_segments: int = 28            # wt_core
    segment_squares: float = 21.0    # rppd w=1u l=21u
    k_ptat: float = 1 / 2            # steered PTAT copy over I_B
    k_vbe: float = 1 / 6             # steered VBE copy over I_V
    pair1_area: float = 36 * 36      # um2, op-amp 1 input devices
    load1_area: float = 16.8 * 70    # um2, op-amp loads (wt_opamp_ptat, wt_opamp_vbe)
    load_gm_ratio: float = 0.9       # gm of a load over gm of a pair device, operating point at typical
    pair2_area: float = 8 * 10       # um2, op-amp 2 input devices
    mirror_unit_area: float = 4 * 20 # um2, PMOS mirror unit
    mirror_gm_over_id: float = 5.0   # 1/V, mirror unit, operating point at typical
    vbe_gm_over_id: float = 1.2      # 1/V, degenerated VBE unit, operating point at typical
    dead_s: float = 20e-9            # dead time per half, comparator, reset and hold
    skew_s: float = 1e-9             # DOUT rise delay less fall delay
    ramp_farad: float = 3.6e-12      # cap_cmim w=49u l=49u (wt_ramp)
    vth: float = 1.0                 # V, ramp threshold of the benches
    vth_low: float = 0.8             # V, lowest threshold of the port range
    clock_hz: float = 200e6          # default counter clock
    opamp1_drift: float = 8e-6       # V, op-amp 1 input error change from 27 to 125 C, DC sweep at ff_hot
    slew: float = 3e3                # V/s, supply slew inside 3.0 to 3.6 V
    dy_coupling: float = 30e-15      # F, op-amp 1's DY to G1, XMS gate-drain overlap
    pair1_gm: float = 6.8e-6         # S, op-amp 1 input device, operating point at typical
    node_coupling: float = 20e-15    # F, ceiling from RAMP, IP and IV each to VDD

    @property
    def alpha(self):
        return self.k_ptat / self.k_vbe * self.r2_segments / self.r1_segments


@dataclass(frozen=True)
class Shift:
    """A perturbation of the sensor, each field zero at nominal"""
    is_a: float = 0.0           # relative IS change of group A
    is_b: float = 0.0           # relative IS change of group B
    sheet: float = 0.0          # relative rppd sheet change
    offset1: float = 0.0        # V, op-amp 1 input offset (adds to dVBE)
    offset2: float = 0.0        # V, op-amp 2 input offset (adds to VBE)
    gain: float = 0.0           # relative error of the steered current ratio
    dead: float = 0.0           # s, dead time added to each half
    skew: float = 0.0           # s, added to the high half alone
    series: bool = False        # emitter and base resistance
    beta: bool = False          # finite current gain of the diode-connected units
    leakage: bool = False       # collector-substrate leakage at temperature
    opamp_drift: float = 0.0    # V, op-amp 1 input error change from 27 to 125 C, linear in temperature
    ramp_current: float = 0.0   # A, added to the ramp in both halves
    ptat_current: float = 0.0   # A, added to the steered PTAT current
    vbe_current: float = 0.0    # A, added to the steered VBE current


class Sensor:
    def __init__(self, npn, passives, design=Design(), alpha=None):
        self.npn, self.passives, self.design = npn, passives, design
        self.alpha = design.alpha if alpha is None else alpha
        self.r1 = design.r1_segments * design.segment_squares * passives.rppd_sheet["typ"]

    def thermal_voltage(self, celsius):
        return BOLTZMANN_OVER_Q * (celsius + KELVIN)

    def scaled(self, value, celsius, exponent, gap, emission):
        """VBIC temperature scaling of a saturation current"""
        t, tn = celsius + KELVIN, NOMINAL + KELVIN
        vt = self.thermal_voltage(celsius)
        return value * ((t / tn) ** exponent * math.exp(-gap * (1 - t / tn) / vt)) ** (1 / emission)

    def saturation(self, celsius, relative=0.0):
        """IS(T) of one unit, and its emission coefficient at that temperature"""
        # Scale IS with NF at TNOM and apply TNF to the junction alone, as ngspice's VBIC does.
        # With NF(T) in the scaling as well, the zero-curvature alpha moves from 8.4 to 9.4,
        # away from the transistor sweep.
        npn = self.npn
        nf = npn.emission * (1 + npn.emission_tc * (celsius - NOMINAL))
        return self.scaled(npn.saturation_current * (1 + relative), celsius, npn.is_exponent, npn.gap_ev, npn.emission), nf

    def vbe(self, current, celsius, relative=0.0, shift=Shift()):
        """VBE of one unit carrying current into its diode-connected collector and base"""
        saturation, nf = self.saturation(celsius, relative)
        vt = self.thermal_voltage(celsius)
        collector = current
        if shift.beta:
            npn = self.npn
            junction = nf * vt * math.log(current / saturation)
            base = self.scaled(npn.base_ideal * (1 + relative), celsius, npn.base_ideal_exponent, npn.base_ideal_gap_ev,
                               npn.base_ideal_emission) * math.exp(junction / (npn.base_ideal_emission * vt))
            base += self.scaled(npn.base_nonideal * (1 + relative), celsius, npn.base_nonideal_exponent,
                                npn.base_nonideal_gap_ev, npn.base_nonideal_emission) * math.exp(junction / (npn.base_nonideal_emission * vt))
            collector = current - base
        if shift.leakage:
            t, tn = celsius + KELVIN, NOMINAL + KELVIN
            collector += self.npn.substrate_current * (t / tn) ** 3 * math.exp(-self.npn.substrate_gap_ev * (1 / vt - 1 / self.thermal_voltage(NOMINAL)))
        voltage = nf * vt * math.log(collector / saturation)
        if shift.series:
            voltage += current * (self.npn.emitter_ohm + self.npn.base_ohm * (current - collector) / current)
        return voltage

    def currents(self, celsius, shift=Shift()):
        """Steered PTAT and VBE currents at one temperature"""
        d = self.design
        r1 = self.r1 * (1 + shift.sheet)
        r2 = r1 * d.r2_segments / d.r1_segments
        current_b = 1e-6
        for _ in range(60):
            unit_a, unit_b = d.ratio * current_b / d.units, current_b / d.units
            vbe_a = self.vbe(unit_a, celsius, shift.is_a, shift)
            vbe_b = self.vbe(unit_b, celsius, shift.is_b, shift)
            residual = shift.opamp_drift * (celsius - NOMINAL) / (ENDS[1] - NOMINAL)
            current_b = (vbe_a - vbe_b + shift.offset1 + residual) / r1
        i_ptat = d.k_ptat * current_b * (1 + shift.gain)
        i_vbe = d.k_vbe * (vbe_a + shift.offset2) / r2 * d.k_ptat / d.k_ptat
        i_vbe *= self.alpha / d.alpha
        return i_ptat + shift.ptat_current + shift.ramp_current, i_vbe + shift.vbe_current + shift.ramp_current

    def period(self, celsius, vth=None, shift=Shift()):
        i_ptat, i_vbe = self.currents(celsius, shift)
        charge = self.design.ramp_farad * (self.design.vth if vth is None else vth)
        return charge / i_ptat + charge / i_vbe

    def point(self, celsius, shift=Shift()):
        """Duty cycle at one temperature, DOUT high in the VBE half"""
        i_ptat, i_vbe = self.currents(celsius, shift)
        if not (shift.dead or shift.skew):
            return i_ptat / (i_ptat + i_vbe)
        charge = self.design.ramp_farad * self.design.vth
        ptat_half, vbe_half = charge / i_ptat + shift.dead, charge / i_vbe + shift.dead + shift.skew
        return vbe_half / (ptat_half + vbe_half)


def readout(sensor, temperatures, shift=Shift()):
    """A and B of T = A*mu + B, a least-squares line through the nominal sensor"""
    mu = np.array([sensor.point(t, shift) for t in temperatures])
    slope, intercept = np.polyfit(mu, temperatures, 1)
    return slope, intercept


def trimmed_error(sensor, shift, slope, intercept, at=ENDS):
    """Reading error at each temperature of at, after trimming B at 27 C"""
    reading = lambda t: slope * sensor.point(t, shift) + intercept
    offset = reading(NOMINAL) - NOMINAL
    return [reading(t) - offset - t for t in at]


def ideal_ratio(celsius, slope, intercept):
    """X = t_PTAT / t_VBE that the readout line gives at one temperature"""
    return slope / (celsius - intercept) - 1


def two_point_trims(x_low, x_high, slope, intercept, at=TWO_POINT):
    """x_gain and x_offset that put the measured X of both trim points on the readout line"""
    ideal_low, ideal_high = (ideal_ratio(t, slope, intercept) for t in at)
    gain = (ideal_high - ideal_low) / (x_high - x_low)
    return gain - 1, ideal_low - gain * x_low


def two_point_error(sensor, shift, slope, intercept, at=(ENDS[0],), trim_error=(0.0, 0.0)):
    """Reading error after the ratio-domain trims at 27 and 125 C

    trim_error adds a reading error, in K, to each of the two trim readings, for the weight
    that their quantization carries to the other temperatures.
    """
    def ratio(t, error=0.0):
        mu = sensor.point(t, shift) + error / slope
        return 1 / mu - 1

    x_gain, x_offset = two_point_trims(*(ratio(t, e) for t, e in zip(TWO_POINT, trim_error)), slope, intercept)
    readings = []
    for t in at:
        trimmed = 1 / (1 + x_offset + (1 + x_gain) * ratio(t))
        readings.append(slope * trimmed + intercept - t)
    return readings


def curvature_alpha(npn, passives, design=Design()):
    """alpha at which d2mu/dT2 vanishes at 27 C"""
    def second(alpha):
        sensor = Sensor(npn, passives, design, alpha)
        step = 5.0
        return sensor.point(NOMINAL + step) - 2 * sensor.point(NOMINAL) + sensor.point(NOMINAL - step)
    low, high = 2.0, 30.0
    if second(low) * second(high) > 0:
        raise ValueError("no alpha between 2 and 30 gives zero curvature at 27 C")
    for _ in range(80):
        middle = (low + high) / 2
        if second(low) * second(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


CORNERS = {
    "tt": ("typ", "typ"),
    "ss_cold": ("wcs", "wcs"),
    "ff_hot": ("bcs", "bcs"),
    "ss_cold_res_low": ("wcs", "bcs"),
    "ff_hot_res_high": ("bcs", "wcs"),
}


def sigmas(npn, passives, mos, design=Design()):
    """One-sigma random perturbations from the kit's mismatch parameters"""
    group = npn.area_sigma / math.sqrt(design.units)
    pair1 = mos.pmos_avt / math.sqrt(design.pair1_area) * math.sqrt(2)
    load1 = mos.nmos_avt / math.sqrt(design.load1_area) * math.sqrt(2) * design.load_gm_ratio
    offset1 = math.hypot(pair1, load1)
    offset2 = math.hypot(mos.pmos_avt / math.sqrt(design.pair2_area) * math.sqrt(2),
                         mos.nmos_avt / math.sqrt(design.load1_area) * math.sqrt(2) * design.load_gm_ratio)
    unit = mos.pmos_avt / math.sqrt(design.mirror_unit_area)
    ptat_copy = unit * design.mirror_gm_over_id * math.sqrt(1 + 1 / 2)
    vbe_copy = unit * design.vbe_gm_over_id * math.sqrt(1 + 1 / 6)
    resistors = passives.rppd_sigma * math.sqrt(1 / design.r1_segments + 1 / design.r2_segments)
    return {"group": group, "offset1": offset1, "offset2": offset2,
            "ratio": math.sqrt(ptat_copy ** 2 + vbe_copy ** 2 + resistors ** 2)}


def worst(errors):
    """The error of largest magnitude, sign kept"""
    return max(errors, key=abs)


def corner_design(design, measured, corner):
    """The design with the operating-point ratios and delays measured at one corner"""
    if measured is None or not measured.has(corner):
        return design
    values, _ = measured.corner(corner)
    fields = {"load_gm_ratio": ("load_gm_ratio", 1.0), "unit_gm_over_id": ("mirror_gm_over_id", 1.0),
              "vbe_unit_gm_over_id": ("vbe_gm_over_id", 1.0), "dead_ns": ("dead_s", 1e-9), "skew_ns": ("skew_s", 1e-9)}
    return replace(design, **{field: abs(values[key]) * scale for key, (field, scale) in fields.items() if key in values})


def corner_budget(npn, passives, mos, design, corner, slope, intercept, reference):
    """Every term of the budget at one corner, in K after trim

    A and B come from typical runs, which hold the typical dead time, so every term is taken
    against a sensor with that dead time, and the dead-time term is the change from it.
    """
    hbt, res = CORNERS[corner]
    sensor = Sensor(npn, passives, design)
    sigma = sigmas(npn, passives, mos, design)
    baseline = trimmed_error(sensor, reference, slope, intercept)

    def error(shift):
        shift = replace(shift, dead=shift.dead or reference.dead, skew=shift.skew or reference.skew)
        return [value - base for value, base in zip(trimmed_error(sensor, shift, slope, intercept), baseline)]

    random = {
        "npn13G2 IS mismatch, 2 x 16 units": worst(error(Shift(is_a=-3 * sigma["group"] / math.sqrt(2),
                                                                is_b=3 * sigma["group"] / math.sqrt(2)))),
        "op-amp 1 offset": worst(error(Shift(offset1=3 * sigma["offset1"]))),
        "op-amp 2 offset": worst(error(Shift(offset2=3 * sigma["offset2"]))),
        "mirror, steering and R2/R1 ratios": worst(error(Shift(gain=3 * sigma["ratio"]))),
    }
    corner_shift = Shift(is_a=npn.is_corner[hbt] - 1, is_b=npn.is_corner[hbt] - 1,
                         sheet=passives.rppd_sheet[res] / passives.rppd_sheet["typ"] - 1)
    process = worst(error(corner_shift))
    shortest = min(sensor.period(t, design.vth_low, corner_shift) for t in np.arange(ENDS[0], ENDS[1] + 0.1, 5.0))
    systematic = {
        "dead time per half, change from typical": worst(error(Shift(dead=design.dead_s))),
        "DOUT skew": max(worst(error(Shift(skew=design.skew_s))), worst(error(Shift(skew=-design.skew_s))), key=abs),
        "curvature left after alpha": worst(baseline),
        "finite beta": worst(error(Shift(beta=True))),
        "series resistance": worst(error(Shift(series=True))),
        "hot collector leakage": worst(error(Shift(leakage=True))),
        f"op-amp 1 systematic error, {design.opamp1_drift * 1e6:.0f} uV at 125 C": worst(error(Shift(opamp_drift=design.opamp1_drift))),
        f"counter, period locked to {design.clock_hz / 1e6:.0f} MHz": abs(slope) / (design.clock_hz * shortest),
    }
    random_total = math.sqrt(sum(value ** 2 for value in random.values()))
    total = abs(process) + sum(abs(value) for value in systematic.values()) + random_total
    return {"random": random, "random_total": random_total, "process": process, "systematic": systematic,
            "total": total, "shortest_period": shortest, "design": design,
            "two_point": two_point_budget(sensor, sigma, corner_shift, design, slope, intercept, reference, shortest)}


def two_point_budget(sensor, sigma, corner_shift, design, slope, intercept, reference, shortest):
    """Every term at -40 C after the ratio-domain trims at 27 and 125 C, in K

    Each term is the change from the nominal sensor with the typical dead time, as in the
    offset budget.
    """
    at = (ENDS[0],)

    def error(shift, trim_error=(0.0, 0.0)):
        shift = replace(shift, dead=shift.dead or reference.dead, skew=shift.skew or reference.skew)
        return two_point_error(sensor, shift, slope, intercept, at, trim_error)[0] - baseline

    baseline = 0.0
    baseline = error(Shift())
    random = {
        "npn13G2 IS mismatch, 2 x 16 units": error(Shift(is_a=-3 * sigma["group"] / math.sqrt(2),
                                                         is_b=3 * sigma["group"] / math.sqrt(2))),
        "op-amp 1 offset": error(Shift(offset1=3 * sigma["offset1"])),
        "op-amp 2 offset": error(Shift(offset2=3 * sigma["offset2"])),
        "mirror, steering and R2/R1 ratios": error(Shift(gain=3 * sigma["ratio"])),
    }
    # Each trim reading's quantization, after averaging, at its worst sign
    low = error(Shift(), (TRIM_QUANTIZATION, 0.0))
    high = error(Shift(), (0.0, TRIM_QUANTIZATION))
    systematic = {
        "dead time per half, change from typical": error(Shift(dead=design.dead_s)),
        "curvature left after the two trims": baseline,
        "finite beta": error(Shift(beta=True)),
        "series resistance": error(Shift(series=True)),
        "hot collector leakage": error(Shift(leakage=True)),
    }
    counter = {
        f"trim readings, each within {TRIM_QUANTIZATION} K": abs(low) + abs(high),
        f"the reading itself, locked at {design.clock_hz / 1e6:.0f} MHz": abs(slope) / (design.clock_hz * shortest),
    }
    random_total = math.sqrt(sum(value ** 2 for value in random.values()))
    process = error(corner_shift)
    edge_total = abs(process) + sum(abs(value) for value in systematic.values()) + random_total
    return {"random": random, "random_total": random_total, "process": process, "systematic": systematic,
            "counter": counter, "edge_total": edge_total, "total": edge_total + sum(counter.values()),
            "trim_weights": (low / TRIM_QUANTIZATION, high / TRIM_QUANTIZATION)}


def budget(npn=None, passives=None, mos=None, design=Design(), measured=None):
    npn, passives, mos = npn or kit.npn(), passives or kit.passives(), mos or kit.mos()
    sensor = Sensor(npn, passives, design)
    typical = corner_design(design, measured, "tt")
    reference = Shift(dead=typical.dead_s, skew=typical.skew_s)
    slope, intercept = readout(sensor, np.arange(ENDS[0], ENDS[1] + 0.1, 5.0), reference)
    corners = {corner: corner_budget(npn, passives, mos, corner_design(design, measured, corner), corner, slope,
                                     intercept, reference) for corner in CORNERS}
    return {"alpha_design": design.alpha, "alpha_zero_curvature": curvature_alpha(npn, passives, design),
            "slope": slope, "intercept": intercept, "corners": corners}


def slew_budget(npn=None, passives=None, design=Design()):
    """Reading shift during a supply slew from each coupling path, worst of -40, 27 and 125 C, in K

    The shift is taken against the same sensor without the slew, untrimmed, because a slew comes
    after the trim.
    """
    npn, passives = npn or kit.npn(), passives or kit.passives()
    sensor = Sensor(npn, passives, design)
    slope, _ = readout(sensor, np.arange(ENDS[0], ENDS[1] + 0.1, 5.0))
    injected = design.node_coupling * design.slew
    paths = {
        f"op-amp 1 input, {design.dy_coupling * 1e15:.0f} fF from DY to G1":
            Shift(offset1=design.dy_coupling * design.slew / design.pair1_gm),
        f"RAMP, {design.node_coupling * 1e15:.0f} fF to VDD": Shift(ramp_current=injected),
        f"IP, {design.node_coupling * 1e15:.0f} fF to VDD": Shift(ptat_current=injected),
        f"IV, {design.node_coupling * 1e15:.0f} fF to VDD": Shift(vbe_current=injected),
    }
    at = (ENDS[0], NOMINAL, ENDS[1])
    shifts = {name: max((slope * (sensor.point(t, shift) - sensor.point(t)) for t in at), key=abs)
              for name, shift in paths.items()}
    return {"paths": shifts, "total": sum(abs(value) for value in shifts.values())}


def row(name, values, width=9):
    return f"{name:44s}" + "".join(f"{value:>{width}}" for value in values)


def number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    measured = inputs.load(inputs.DEFAULT) if not argv or "--kit-only" not in argv else None
    result = budget(measured=measured)
    corners = result["corners"]
    names = list(corners)
    transistor = (lambda corner, name: measured.figure(corner, name)) if measured else (lambda corner, name: None)
    print(f"alpha as built {result['alpha_design']:.3f}, zero curvature at 27 C {result['alpha_zero_curvature']:.3f}")
    print(f"reading T = {result['slope']:.1f} * mu {result['intercept']:+.1f} C (model, nominal)")
    if measured:
        print(f"operating-point ratios and delays from {measured.source}")
        for corner in names:
            missing = measured.corner(corner)[1] if measured.has(corner) else list(inputs.REQUIRED)
            if missing:
                print(f"{corner}: design defaults stand in for {', '.join(missing)} ({measured.why(corner)})")
    print("error after the 27 C trim, worse of -40 and 125 C, in K; 'run' lines are transistor figures")
    print(row("", ["tt", "ss_cold", "ff_hot", "ss x-res", "ff x-res"]))
    print("random, 3 sigma")
    for name in corners["tt"]["random"]:
        print(row("  " + name, [number(corners[c]["random"][name]) for c in names]))
    print(row("  random total, root sum of squares", [number(corners[c]["random_total"]) for c in names]))
    print(row("  run: 3 sigma of the mismatch samples", [number(transistor(c, "mismatch_3sigma_c")) for c in names]))
    print("process")
    print(row("  hbt and res corner", [number(corners[c]["process"]) for c in names]))
    print(row("  run: trim bench, no mismatch", [number(transistor(c, "trim_error_c")) for c in names]))
    print("systematic")
    for name in corners["tt"]["systematic"]:
        print(row("  " + name, [number(abs(corners[c]["systematic"][name])) for c in names]))
    print(row("  run: dead time per half, ns", [number(corners[c]["design"].dead_s * 1e9, 1) for c in names]))
    print(row("  shortest period at 0.8 V, us (model)", [number(corners[c]["shortest_period"] * 1e6, 1) for c in names]))
    print("total")
    print(row("  budget", [number(corners[c]["total"]) for c in names]))
    print(row("  run: worst mismatch sample", [number(transistor(c, "mismatch_worst_c")) for c in names]))
    print(row("  verdict against 3 C", ["within" if corners[c]["total"] <= LIMIT else "OVER" for c in names]))

    # Two-point mode
    two = {c: corners[c]["two_point"] for c in names}
    print()
    print(f"error at -40 C after the ratio-domain trims at 27 and 125 C, in K")
    print(row("", ["tt", "ss_cold", "ff_hot", "ss x-res", "ff x-res"]))
    print("random, 3 sigma")
    for name in two["tt"]["random"]:
        print(row("  " + name, [number(abs(two[c]["random"][name])) for c in names]))
    print(row("  random total, root sum of squares", [number(two[c]["random_total"]) for c in names]))
    print(row("  run: worst two-point sample", [number(transistor(c, "two_point_worst_c")) for c in names]))
    print("process")
    print(row("  hbt and res corner", [number(abs(two[c]["process"])) for c in names]))
    print("systematic")
    for name in two["tt"]["systematic"]:
        print(row("  " + name, [number(abs(two[c]["systematic"][name])) for c in names]))
    print(row("  total from DOUT edge times", [number(two[c]["edge_total"]) for c in names]))
    print(row(f"  verdict against {TWO_POINT_LIMIT} C", ["within" if two[c]["edge_total"] <= TWO_POINT_LIMIT else "OVER" for c in names]))
    print("counter")
    for name in two["tt"]["counter"]:
        print(row("  " + name, [number(two[c]["counter"][name]) for c in names]))
    weights = two["tt"]["trim_weights"]
    print(f"  a trim reading's error moves the -40 C reading by {weights[0]:+.2f} (27 C) and {weights[1]:+.2f} (125 C) times itself at tt")
    print(row("  total with the counter's bounds", [number(two[c]["total"]) for c in names]))

    # Supply slew
    slew = slew_budget()
    print()
    print(f"reading shift during a {Design().slew / 1e3:.0f} V/ms supply slew, worst of -40, 27 and 125 C, in K (model, nominal)")
    for name, value in slew["paths"].items():
        print(row("  " + name, [f"{value:+.3f}"]))
    print(row("  total", [f"{slew['total']:.3f}"]))
    print(row(f"  verdict against {SLEW_LIMIT} C", ["within" if slew["total"] <= SLEW_LIMIT else "OVER"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
