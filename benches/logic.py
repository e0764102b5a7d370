"""Conversion logic on the oscillator model: failed checks and unknown outputs after reset"""
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import duty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("benches/logic/wt_logic_tb.sv", "model/wt_oscillator.sv", "rtl/wt_convert.sv", "rtl/wt_ratio.sv")
PARAMETERS = ROOT / "model/parameters/tt.txt"
CASES = 45
RUN_SECONDS = 600

CASE = re.compile(r"case (\w+): (pass|FAIL), (\d+) failures, (\d+) checked, (\d+) dropped")
SUMMARY = re.compile(r"summary: (\d+) cases, (\d+) failures, (\d+) reset unknowns in (\d+) clock edges")


def read_log(text, expected=CASES):
    """Case count, failures and reset unknowns of a whole testbench log"""
    failures = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.fullmatch(line)
        if not match:
            raise duty.MeasureError(f"unreadable case line {line!r}")
        name, verdict, count = match.group(1), match.group(2), int(match.group(3))
        if name in failures:
            raise duty.MeasureError(f"case {name} ran twice")
        if (verdict == "pass") != (count == 0):
            raise duty.MeasureError(f"case {name} says {verdict} with {count} failures")
        failures[name] = count

    # Take the summary only when it agrees with the case lines
    summaries = [line for line in text.splitlines() if line.startswith("summary")]
    if not summaries:
        raise duty.MeasureError("the log has no summary, so the testbench did not finish")
    if len(summaries) > 1:
        raise duty.MeasureError(f"the log has {len(summaries)} summaries")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise duty.MeasureError(f"unreadable summary {summaries[0]!r}")
    cases, total, unknowns, edges = (int(value) for value in match.groups())
    if cases != len(failures) or total != sum(failures.values()):
        raise duty.MeasureError(f"the summary gives {cases} cases and {total} failures, the case lines "
                                f"{len(failures)} and {sum(failures.values())}")
    if cases != expected:
        raise duty.MeasureError(f"{cases} cases ran, {expected} expected")
    if edges == 0:
        raise duty.MeasureError("the reset monitor checked no clock edge")
    return {"cases": cases, "failures": total, "reset_unknowns": unknowns}


def compile_testbench(folder):
    """The testbench, counter and model in one vvp file"""
    vvp = folder / "wt_logic_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "wt_logic_tb", "-o", str(vvp),
               *(str(ROOT / source) for source in SOURCES)]
    print(f"compiling wt_logic_tb into {folder}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise duty.MeasureError(f"iverilog did not run: {error}") from None
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.is_file():
        raise duty.MeasureError(f"iverilog failed (status {done.returncode}):\n{done.stderr.strip()}")
    return vvp


def run_testbench(folder, vvp):
    """Run vvp, echoing its lines, and return its whole log"""
    command = ["vvp", "-N", str(vvp), f"+wt_parameters={PARAMETERS}"]
    print(f"running wt_logic_tb on {PARAMETERS}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise duty.MeasureError(f"vvp did not run: {error}") from None

    # Kill a run that overstays, and fail it below
    overstayed = threading.Event()

    def stop():
        overstayed.set()
        process.kill()

    timer = threading.Timer(RUN_SECONDS, stop)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            print(line, end="", flush=True)
        status = process.wait()
    finally:
        timer.cancel()
    log = "".join(lines)
    (folder / "wt_logic_tb.log").write_text(log)
    if overstayed.is_set():
        raise duty.MeasureError(f"vvp stopped after {RUN_SECONDS} s")
    if status != 0:
        raise duty.MeasureError(f"vvp stopped with status {status}")
    return log


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMETERS.is_file():
        raise duty.MeasureError(f"{PARAMETERS} is missing: make model-parameters writes it")

    result = read_log(run_testbench(folder, compile_testbench(folder)))
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    duty.command(main)
