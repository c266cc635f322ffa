import os
import resource
import sys

from copsig.wiring import WiringError, read_wiring, wiring_figures


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("wiring: SIGNOFF_NETLIST is not set")
    try:
        figures = wiring_figures(*read_wiring(netlist))
    except (OSError, WiringError) as error:
        sys.exit(f"wiring: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


main()
