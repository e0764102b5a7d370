"""Slowest benches of a signoff run, from the times of their run folders' files"""
import sys
from pathlib import Path


def spans(spec):
    """Seconds from the first to the last file written, for each run folder of each bench"""
    found = {}
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
        if times:
            found.setdefault(run.parent.name, []).append(max(times) - min(times))
    return found


def main(folder, count=3):
    spec = Path(folder) / "spec"
    found = spans(spec)
    if not found:
        print(f"error: no bench run folders in {spec}")
        return 1
    ranked = sorted(found.items(), key=lambda item: -sum(item[1]))
    print(f"slowest benches of {folder} (seconds summed over runs, longest run):")
    for bench, seconds in ranked[:count]:
        print(f"  {bench}: {sum(seconds):.0f} s in {len(seconds)} runs, longest {max(seconds):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
