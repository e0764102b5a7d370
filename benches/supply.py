"""Reading change between 3.0 and 3.6 V supply"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator  # noqa: E402
from benches.measure import duty  # noqa: E402

SUPPLIES = (3.0, 3.6)


def body():
    lines = [".param vsupply=3.0", oscillator.circuit(vdd="{vsupply}"), ".control", "set wr_singlescale"]
    for supply in SUPPLIES:
        lines += [f"alterparam vsupply={supply}", "reset", *oscillator.transient_lines(f"v{supply * 10:.0f}")]
    return "\n".join(lines + [".endc"])


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    slope, intercept = duty.load_readout(oscillator.ROOT / "benches/readout.txt")
    oscillator.run(args.folder, oscillator.deck(header, netlist, body(), "supply bench"), "supply")
    readings = {}
    for supply in SUPPLIES:
        mu, period = oscillator.dout_duty(args.folder, f"v{supply * 10:.0f}", vddd)
        readings[supply] = duty.reading(mu, slope, intercept)
        print(f"mu_v{supply * 10:.0f} = {mu:.6f}")
        print(f"period_v{supply * 10:.0f}_us = {period * 1e6:.4f}")
    print(f"shift_c = {abs(readings[SUPPLIES[1]] - readings[SUPPLIES[0]]):.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
