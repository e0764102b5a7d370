"""Whole sensor with its counter: untrimmed reading at the corner temperature"""
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator  # noqa: E402
from benches.measure import convert, duty  # noqa: E402

CLOCK_HZ = 500e6
# The counter drops its first conversion after reset, which then spans the settling before
# SETTLE: two periods from the first rising edge after the release end at 45 us or later.
RELEASE = oscillator.SETTLE - 25e-6
VVP = oscillator.ROOT / "build/cosim/wt_convert_cosim.vvp"


def sensor_body():
    return "\n".join([oscillator.circuit(), ".control", "set wr_singlescale",
                      *oscillator.transient_lines("sensor", oscillator.COUNTER_STOP), ".endc"])


def counter_deck(time, dout, ready, vddd, stop, release):
    """Replay of DOUT and READY into the counter, with its reset released once the sensor has settled"""
    dout_points = " ".join(f"{t:.12e} {v:.6e}" for t, v in zip(time, dout))
    ready_points = " ".join(f"{t:.12e} {v:.6e}" for t, v in zip(time, ready))
    return f"""* counter on the recorded DOUT and READY
VDOUT DOUT 0 PWL({dout_points})
VREADY READY 0 PWL({ready_points})
VRST RST_A 0 PWL(0 0 {release:.6e} 0 {release + 2e-9:.6e} {vddd})
ABRIDGE [DOUT READY RST_A] [DOUT_D READY_D RST_N] logic_in
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p
VCTL CTL 0 0
ACLOCK CTL CLK clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{CLOCK_HZ:.6g} {CLOCK_HZ:.6g}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
ACOUNTER [READY_D DOUT_D RST_N CLK] [ERR VALID MU15 MU14 MU13 MU12 MU11 MU10 MU9 MU8 MU7 MU6 MU5 MU4 MU3 MU2 MU1 MU0] counter
.model counter d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay=1p queue_size=1024
AREAD [ERR VALID MU15 MU14 MU13 MU12 MU11 MU10 MU9 MU8 MU7 MU6 MU5 MU4 MU3 MU2 MU1 MU0]
+ [ERR_A VALID_A M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p
BMU MU_A 0 V=(v(M15)*32768 + v(M14)*16384 + v(M13)*8192 + v(M12)*4096 + v(M11)*2048 + v(M10)*1024
+ + v(M9)*512 + v(M8)*256 + v(M7)*128 + v(M6)*64 + v(M5)*32 + v(M4)*16 + v(M3)*8 + v(M2)*4 + v(M1)*2 + v(M0))/65536
.control
set wr_singlescale
save v(dout) v(mu_a) v(valid_a) v(err_a)
tran 10n {stop:.6e} 0 20n
wrdata convert.txt v(dout) v(mu_a) v(valid_a) v(err_a)
.endc
.end
"""


def run_counter(folder, time, dout, ready, vddd, stop, release):
    """Replay DOUT and READY into the counter in folder and return its table

    ready is a voltage array on the time base of dout. The counter discards its first whole
    conversion after reset and after READY rises, so the first valid reading is the second
    conversion that starts after both.
    """
    if len(ready) != len(time) or len(dout) != len(time):
        raise oscillator.BenchError(f"{len(time)} times, {len(dout)} DOUT and {len(ready)} READY values")

    # Copy the counter beside the deck, because ngspice lowercases the path in
    # sim_args and a project below a folder with a capital letter is not found.
    folder = Path(folder)
    shutil.copyfile(VVP, folder / VVP.name)
    oscillator.run(folder, counter_deck(time, dout, ready, vddd, stop, release), "counter")
    return convert.read(folder / "convert.txt")


def sensor_waves(path):
    """Time, DOUT and READY of a sensor run, with repeated time points dropped"""
    table = duty.read_table(path, "time, DOUT, VDD and VDDD current and READY columns", columns=5)
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    time, dout, _, _, ready = table[keep].T
    return time, dout, ready


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    header, netlist = oscillator.environment_files()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    slope, intercept = duty.load_readout(oscillator.ROOT / "benches/readout.txt")
    if not VVP.is_file():
        raise oscillator.BenchError(f"{VVP} is missing: run make cosim")
    folder = Path(args.folder)

    # Record DOUT, then replay it into the counter in a second run
    # The Icarus shim of d_cosim cannot step back in time, and the sensor's run rejects time steps.
    oscillator.run(folder, oscillator.deck(header, netlist, sensor_body(), "convert bench, sensor"), "sensor")
    time, dout, ready = sensor_waves(folder / "sensor.txt")
    table = run_counter(folder, time, dout, ready, vddd, time[-1], RELEASE)

    counter, edge_mu, period, flag = convert.compare(*table, vddd / 2)
    print(f"mu_counter = {counter:.6f}")
    print(f"mu_edges = {edge_mu:.6f}")
    print(f"counts = {round(period * convert.PERIODS * CLOCK_HZ)}")
    print(f"counter_minus_edges_c = {slope * (counter - edge_mu):.4f}")
    if flag > 0.5:
        raise duty.MeasureError("the counter flagged an error around its first reading")
    print(f"reading_c = {slope * counter + intercept:.3f}")
    print(f"error_c = {abs(slope * counter + intercept - temperature):.4f}")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError, KeyError,))
