import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)", re.M)


def run_seconds(run):
    for name, pattern in (("run.log", ANALYSIS), ("command.log", COMMAND)):
        log = run / name
        if log.is_file():
            found = pattern.findall(log.read_text(errors="replace"))
            if found:
                return sum(float(value) for value in found)
    return None


def main(root):
    benches = sorted(path for pattern in ("*/spec/*", "*/faults/*/run/spec/*")
                     for path in Path(root).glob(pattern) if path.is_dir())
    if not benches:
        sys.exit(f"no bench runs under {root}")
    missing = []
    total = 0.0
    print(f"{'bench':<40} {'runs':>5} {'cpu_s':>9} {'longest_s':>10}")
    for bench in benches:
        times = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(run)
            if seconds is None:
                missing.append(str(run))
            else:
                times.append(seconds)
        if times:
            label = str(bench.relative_to(root)).replace("/spec/", "/").replace("/run", "")
            total += sum(times)
            print(f"{label:<40} {len(times):>5} {sum(times):>9.1f} {max(times):>10.1f}")
    print(f"all bench runs: {total / 60:.1f} cpu minutes")
    if missing:
        print("runs with no cpu time in their log:", *missing, sep="\n  ")
        sys.exit(1)


main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
