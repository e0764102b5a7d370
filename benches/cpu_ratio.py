"""CPU time of the trim bench's transients, old run settings against the present ones"""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator, trim  # noqa: E402
from benches.measure import duty  # noqa: E402

# Run settings of commit db3cbfe, the baseline of the ratio
BASELINE_OPTIONS = "reltol=1e-4 method=gear chgtol=1e-16 rshunt=1e12"
BASELINE_SETTLE = 45e-6
BASELINE_STOP = 85e-6
BASELINE_TRAN = f"tran 10n {BASELINE_STOP} 0 20n"
MU_RESOLUTION = 1e-6


def baseline_body(temperatures):
    """The trim bench's session as it ran at the baseline, every vector saved"""
    lines = [oscillator.circuit(), ".control", "set wr_singlescale"]
    for temperature in temperatures:
        name = f"old_{trim.label(temperature)}"
        lines += [f"set temp = {temperature}", BASELINE_TRAN, f"wrdata {name}.txt {oscillator.VECTORS}", "reset"]
    return "\n".join(lines + [".endc"])


def present_body(temperatures):
    """The same session with the run settings of benches/oscillator.py and signoff's options"""
    lines = [oscillator.circuit(), ".control", "set wr_singlescale"]
    for temperature in temperatures:
        lines += [f"set temp = {temperature}", *oscillator.transient_lines(f"new_{trim.label(temperature)}"), "reset"]
    return "\n".join(lines + [".endc"])


def baseline_header(folder, header):
    """The corner's header with the baseline's options in place of signoff's"""
    lines = [line for line in Path(header).read_text().splitlines() if not line.lower().startswith(".option")]
    path = Path(folder) / "baseline_header.spice"
    path.write_text("\n".join(lines + [f".option {BASELINE_OPTIONS}"]) + "\n")
    return path


def timed_run(folder, text, name):
    """CPU seconds of the ngspice child that runs one deck"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    oscillator.run(folder, text, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
        raise oscillator.BenchError("the ratio is taken at the typical corner only")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    folder = Path(args.folder)

    # Run the baseline, then the present settings, one after the other
    old_deck = oscillator.deck(baseline_header(folder, header), netlist, baseline_body(trim.TEMPERATURES),
                               "trim deck, baseline")
    before = timed_run(folder, old_deck, "baseline")
    print(f"cpu_before_s = {before:.1f}", flush=True)
    after = timed_run(folder, oscillator.deck(header, netlist, present_body(trim.TEMPERATURES), "trim deck, present"),
                      "present")
    print(f"cpu_after_s = {after:.1f}", flush=True)

    # Compare mu at each temperature
    worst = 0.0
    for temperature in trim.TEMPERATURES:
        tag = trim.label(temperature)
        old, _ = oscillator.dout_duty(folder, f"old_{tag}", vddd, start=BASELINE_SETTLE)
        new, _ = oscillator.dout_duty(folder, f"new_{tag}", vddd)
        print(f"mu_before_{tag} = {old:.6f}")
        print(f"mu_after_{tag} = {new:.6f}")
        worst = max(worst, abs(new - old))
    if worst >= MU_RESOLUTION:
        raise duty.MeasureError(f"mu moved by {worst:.2e} between the two runs, more than its printed resolution")
    print(f"cpu_ratio = {before / after:.2f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
