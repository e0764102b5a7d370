"""Conversion logic on the oscillator model: failed checks and unknown outputs after reset"""
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import duty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ("model/wt_oscillator.sv", "rtl/wt_readout_pkg.sv", "rtl/wt_ratio.sv", "rtl/wt_convert.sv",
         "rtl/wt_thermal.sv", "rtl/wt_digital.sv")
PARAMETERS = ROOT / "model/parameters/tt.txt"
JITTER = ROOT / "model/parameters/tt_jitter.txt"
READOUT = ROOT / "benches/readout.txt"
RUN_SECONDS = 900
# Processes per testbench, each running the power-up case and its share of the others
SHARDS = 3

# Each testbench with its case count
# The counter's testbench runs the model without jitter, because it judges every mu against the
# model's duty cycle within one clock cycle a period. The flags' testbench runs it with the noise
# estimate's jitter.
TESTBENCHES = {
    "wt_logic_tb": 45,
    "wt_flags_tb": 16,
}

CASE = re.compile(r"case (\w+): (pass|FAIL), (\d+) failures, (\d+) checked, (\d+) dropped")
SUMMARY = re.compile(r"summary: (\d+) cases, (\d+) failures, (\d+) reset unknowns in (\d+) clock edges")


def read_log(text, expected=TESTBENCHES["wt_logic_tb"]):
    """Case count, failures and reset unknowns of a whole testbench log

    expected=None leaves the case count to the caller, as for one shard of a testbench.
    """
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
    if expected is not None and cases != expected:
        raise duty.MeasureError(f"{cases} cases ran, {expected} expected")
    if edges == 0:
        raise duty.MeasureError("the reset monitor checked no clock edge")
    return {"cases": cases, "failures": total, "reset_unknowns": unknowns}


def case_names(text):
    """Names of the cases that a testbench log reports"""
    return [match.group(1) for match in (CASE.fullmatch(line) for line in text.splitlines()) if match]


def merge_shards(texts, expected):
    """One testbench's figures from its shards' logs, each case counted once

    Every shard runs the power-up case under a name of its own, so the shards hold one case per
    shard beyond the first more than the testbench has.
    """
    results = [read_log(text, None) for text in texts]
    names = [name for text in texts for name in case_names(text)]
    if len(names) != len(set(names)):
        raise duty.MeasureError("a case ran in more than one shard")
    cases = sum(result["cases"] for result in results)
    if cases != expected + len(results) - 1:
        raise duty.MeasureError(f"{cases} cases ran in {len(results)} shards, {expected + len(results) - 1} expected")
    return {"cases": cases - (len(results) - 1), "failures": sum(result["failures"] for result in results),
            "reset_unknowns": sum(result["reset_unknowns"] for result in results)}


def compile_testbench(folder, name):
    """The testbench, the logic and the model in one vvp file"""
    vvp = folder / f"{name}.vvp"
    sources = [f"benches/logic/{name}.sv", *LOGIC]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "benches/logic"), "-s", name, "-o", str(vvp),
               *(str(ROOT / source) for source in sources)]
    print(f"compiling {name} into {folder}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise duty.MeasureError(f"iverilog did not run: {error}") from None
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.is_file():
        raise duty.MeasureError(f"iverilog failed (status {done.returncode}):\n{done.stderr.strip()}")
    return vvp


def plusargs(name):
    """The model's files, and for the flags the readout line and the jitter"""
    arguments = [f"+wt_parameters={PARAMETERS}"]
    if name == "wt_flags_tb":
        slope, intercept = duty.load_readout(READOUT)
        arguments += [f"+wt_jitter={JITTER}", "+wt_seed=7", f"+readout_slope={slope!r}",
                      f"+readout_intercept={intercept!r}"]
    return arguments


def run_testbench(folder, vvp, name, shard=0, shards=1):
    """Run vvp on one shard, echoing its lines with the testbench's name, and return its whole log"""
    command = ["vvp", "-N", str(vvp), *plusargs(name), f"+shard={shard}", f"+shards={shards}"]
    label = name if shards == 1 else f"{name}.{shard}"
    print(f"running {label} on {PARAMETERS}", flush=True)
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
            print(f"{label}: {line}", end="", flush=True)
        status = process.wait()
    finally:
        timer.cancel()
    log = "".join(lines)
    (folder / f"{label}.log").write_text(log)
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
    if not JITTER.is_file():
        raise duty.MeasureError(f"{JITTER} is missing: make model-jitter writes it")

    # Every shard of both testbenches at once, each testbench judged on its shards' logs
    vvps = {name: compile_testbench(folder, name) for name in TESTBENCHES}
    jobs = [(name, shard) for name in TESTBENCHES for shard in range(SHARDS)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = {job: pool.submit(run_testbench, folder, vvps[job[0]], job[0], job[1], SHARDS) for job in jobs}
        logs = {job: run.result() for job, run in runs.items()}
    totals = {"cases": 0, "failures": 0, "reset_unknowns": 0}
    for name, expected in TESTBENCHES.items():
        result = merge_shards([logs[(name, shard)] for shard in range(SHARDS)], expected)
        print(f"{name}: {result['cases']} cases, {result['failures']} failures, "
              f"{result['reset_unknowns']} reset unknowns")
        for key in totals:
            totals[key] += result[key]
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    duty.command(main)
