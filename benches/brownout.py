"""Whole sensor through a supply ramp or dip, DOUT and READY replayed into the counter"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import oscillator  # noqa: E402
from benches.measure import duty, replay  # noqa: E402

ROOT = oscillator.ROOT
SOURCES = ("benches/brownout/wt_replay_tb.sv", "rtl/wt_convert.sv", "rtl/wt_ratio.sv")
# A short conversion keeps the transistor run short, and a 1 GHz clock keeps its quantization
# near 0.06 C at a locked 12.7 us period.
PERIODS = 8
CLOCK_MHZ = 1000
RELEASE = 1e-6
DIP_AT = 300e-6
EDGE = 1e-6
AFTER = 400e-6
BOUND_C = 0.1


def supply(vdd, ramp_us, dip_v, dip_us):
    """The VDD source and the time the run stops"""
    if ramp_us > 0:
        ramp = ramp_us * 1e-6
        return f"VDD VDD 0 PWL(0 0 {ramp:.6e} {vdd})", ramp + AFTER
    if dip_us <= 0:
        raise oscillator.BenchError("set either ramp_us or dip_us and dip_v")
    low_from = DIP_AT + EDGE
    low_to = low_from + dip_us * 1e-6
    points = f"0 0 2u {vdd} {DIP_AT:.6e} {vdd} {low_from:.6e} {dip_v} {low_to:.6e} {dip_v} {low_to + EDGE:.6e} {vdd}"
    return f"VDD VDD 0 PWL({points})", low_to + EDGE + AFTER


def body(source, stop):
    return "\n".join([oscillator.circuit(supply=source), ".control", "set wr_singlescale", "save v(vdd) v(dout) v(ready)",
                      f"tran 10n {stop:.6e} 0 20n", "wrdata brownout.txt v(vdd) v(dout) v(ready)", ".endc"])


def compile_replay(folder):
    vvp = Path(folder) / "wt_replay_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "wt_replay_tb",
               f"-Pwt_replay_tb.PERIODS={PERIODS}", f"-Pwt_replay_tb.CLOCK_MHZ={CLOCK_MHZ}", "-o", str(vvp),
               *(str(ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise oscillator.BenchError(f"iverilog failed (status {done.returncode}):\n{done.stderr.strip()}")
    return vvp


def run_replay(folder, vvp, mode, found):
    path = Path(folder) / f"events_{mode}.txt"
    replay.write_events(path, found)
    print(f"replaying {len(found)} events into the counter, reset {mode}", flush=True)
    done = subprocess.run(["vvp", "-N", str(vvp), f"+replay_events={path.name}"], cwd=folder, capture_output=True,
                          text=True, timeout=1200)
    (Path(folder) / f"replay_{mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise oscillator.BenchError(f"the {mode} replay stopped with status {done.returncode}; see replay_{mode}.log")
    return replay.read_log(done.stdout)


def reference(time, dout, threshold):
    """Edge-time mu of the last four whole periods of the run"""
    rising, _ = duty.edges(time, dout, threshold)
    if len(rising) < 5:
        raise duty.MeasureError("fewer than four whole periods at the end of the run")
    return duty.duty(time, dout, threshold, start=rising[-5] - 1e-12, periods=4)


def main(argv=None):
    args = duty.arguments(__doc__, argv, replay_only={"action": "store_true",
                                                       "help": "replay the run already in the folder"})
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    ramp_us = float(os.environ.get("SIGNOFF_RAMP_US", "0"))
    dip_v = float(os.environ.get("SIGNOFF_DIP_V", "0"))
    dip_us = float(os.environ.get("SIGNOFF_DIP_US", "0"))
    slope, _ = duty.load_readout(ROOT / "benches/readout.txt")
    folder = Path(args.folder)

    # Run the sensor through the supply event
    source, stop = supply(vdd, ramp_us, dip_v, dip_us)
    print(f"supply: {source}", flush=True)
    if not args.replay_only:
        header, netlist = oscillator.environment_files()
        oscillator.run(folder, oscillator.deck(header, netlist, body(source, stop), "sensor through a supply event"),
                       "sensor")
    vvp = compile_replay(folder)
    table = duty.read_table(folder / "brownout.txt", "time, VDD, DOUT and READY columns", columns=4)
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    time, vdd_wave, dout, ready = table[keep].T

    # Show when READY and DOUT move
    ready_rising, ready_falling = duty.edges(time, ready, vddd / 2)
    dout_rising, _ = duty.edges(time, dout, vddd / 2)
    for at in ready_rising:
        print(f"READY rises at {at * 1e6:.2f} us, VDD {np.interp(at, time, vdd_wave):.3f} V")
    for at in ready_falling:
        print(f"READY falls at {at * 1e6:.2f} us, VDD {np.interp(at, time, vdd_wave):.3f} V")
    if len(dout_rising):
        print(f"DOUT first rises at {dout_rising[0] * 1e6:.2f} us, VDD {np.interp(dout_rising[0], time, vdd_wave):.3f} V")
    settled_mu, period = reference(time, dout, vddd / 2)
    print(f"settled_mu = {settled_mu:.6f}")
    print(f"settled_period_us = {period * 1e6:.4f}")

    # Replay with the counter released once, then with the supply supervisor's reset
    # Only the supervised replay is judged, because the datasheet has the supervisor hold rst_n
    # while VDD is out of range. The counter alone cannot see a supply that slews with READY high
    # and every period inside its window, so its readings are printed for information.
    wrong = {}
    for mode in ("alone", "supervised"):
        readings, errors, end = run_replay(folder, vvp, mode, replay.events(mode, time, vdd_wave, dout, ready, vddd,
                                                                             RELEASE))
        print(f"{mode}: {len(readings)} valid readings, {len(errors)} errors set, replay ended at {end * 1e6:.1f} us")
        judged = replay.judge(readings, settled_mu, slope, BOUND_C)
        for at, code, offset, beyond in judged:
            print(f"  valid at {at * 1e6:9.2f} us: mu {code} ({code / 65536:.6f}), off the settled reading by "
                  f"{offset:+.3f} C{'  WRONG' if beyond else ''}")
        wrong[mode] = sum(beyond for *_, beyond in judged)
        print(f"{mode}_valid = {len(readings)}")
        print(f"{mode}_wrong = {wrong[mode]}")
        if judged:
            print(f"{mode}_worst_c = {max(abs(offset) for _, _, offset, _ in judged):.4f}")
        last_event = max(ready_falling.max(initial=0.0), (DIP_AT if dip_us > 0 else ramp_us * 1e-6))
        if not any(at > last_event for at, *_ in judged):
            raise duty.MeasureError(f"{mode}: no valid reading after the supply event")
    if wrong["supervised"]:
        raise duty.MeasureError(f"{wrong['supervised']} supervised readings are more than {BOUND_C} C off the settled "
                                "reading")
    print(f"no supervised reading more than {BOUND_C} C off the settled reading")
    return 0


if __name__ == "__main__":
    duty.command(main, (oscillator.BenchError, KeyError, subprocess.TimeoutExpired))
