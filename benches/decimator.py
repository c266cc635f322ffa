import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "copsig_model.sv"


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{Path(command[0]).name} failed with exit code {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, log):
    found = re.findall(rf"(?m)^{name} = (\S*)\s*$", text)
    if len(found) != 1 or not found[0].isdigit():
        sys.exit(f"no single line '{name} = N' in {log}")
    return int(found[0])


def simulate(name, sources, directory):
    image = directory / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], directory / f"{name}_compile.log")
    log = directory / f"{name}.log"
    text = run(["vvp", "-n", image], log)

    # the testbench stops itself after a fixed number of cycles
    if re.search(r"(?m)^timeout after", text):
        sys.exit(f"{name} timed out, see {log}")
    return text, log


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    decimator = RTL / "sinc3_decimator.sv"
    text, log = simulate("decimator_tb", [RTL / "sinc3_decimator_tb.sv", decimator, MODEL], directory)
    failures = figure(text, "failures", log)
    text, log = simulate("decimator_reset_tb", [RTL / "sinc3_decimator_reset_tb.sv", decimator], directory)
    failures += figure(text, "clear_failures", log)
    unknowns = figure(text, "reset_unknowns", log)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
