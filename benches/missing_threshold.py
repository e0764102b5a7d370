"""Whole sensor with VTH at 0 V, its DOUT replayed into the counter"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import convert, oscillator  # noqa: E402
from benches.measure import duty  # noqa: E402


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    if not convert.VVP.is_file():
        raise oscillator.BenchError(f"{convert.VVP} is missing: run make cosim")
    folder = Path(args.folder)

    # Run the sensor with the threshold held at 0 V
    body = "\n".join([oscillator.circuit(vth=0.0), ".control", "set wr_singlescale",
                      *oscillator.transient_lines("sensor", oscillator.COUNTER_STOP), ".endc"])
    oscillator.run(folder, oscillator.deck(header, netlist, body, "sensor with VTH at 0 V"), "sensor")
    time, dout_wave, ready = convert.sensor_waves(folder / "sensor.txt")
    release = convert.RELEASE

    # Replay DOUT into the counter and look for any valid reading
    table_time, dout, mu, valid, error = convert.run_counter(folder, time, dout_wave, ready, vddd, time[-1], release)
    rising, _ = duty.edges(table_time, dout, vddd / 2)
    after = rising[rising > release]
    pulses = int(np.count_nonzero((valid[1:] > 0.5) & (valid[:-1] <= 0.5)))
    error_set = bool(np.any(error[table_time > release] > 0.5))
    print(f"dout_rises_after_release = {len(after)}")
    if len(after) > 1:
        print(f"dout_period_ns = {np.mean(np.diff(after)) * 1e9:.1f}")
    else:
        print(f"dout_mean_v = {np.mean(dout[table_time > release]):.3f}")
    print(f"valid_pulses = {pulses}")
    print(f"error_set = {int(error_set)}")
    if pulses or not error_set:
        raise duty.MeasureError("the counter gave a reading or no error with VTH missing")
    print("missing threshold: error set, no valid reading")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError,))
