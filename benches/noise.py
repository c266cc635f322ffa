import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from copsig import in_band, integrate_density, ktc_variance, read_wrdata, rss
from copsig.noise import BOLTZMANN, kelvin

FS = 512e3
BAND = (10.0, 1e3)
VCAP = 1.125
VG = 0.25
INTEGRATOR2 = Path(__file__).resolve().parent.parent / "cells" / "integrator2.spice"

DECK = """copsig first integrator noise, phi2 network
.include {header}
.include {netlist}
.include {integrator2}

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd 0 ibias vbp vbpc vbn vbnc bias

* the noise input sits on OTA1's + input, behind vg's 1 kohm
vnoise vg_s 0 dc {vg} ac 1
rg vg_s vg 1k
vmid_s vmid_x 0 {vmid}
rmid vmid_x vmid 1k
vrefp_s vrefp_x 0 {vrefp}
rrefp vrefp_x vrefp 1k
vrefn_s vrefn_x 0 {vrefn}
rrefn vrefn_x vrefn 1k
vcap_s vcap_x 0 {vcap}
rcap vcap_x vcap 1k
vin_s vin_x 0 {vmid}
rin vin_x vin 1k

* phi2 with vrefp selected: Cs to vmid, Cr1 to vrefp, right plates on the summing node
xi1 vdd 0 vin vmid vrefp vrefn vg vcap vout1 vout1 sum1 cin2_g cin2_ch
+ 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd
+ vbp vbpc vbn vbnc integrator1

* second integrator as the load, held in reset so that its summing node has a dc path;
* in phi2 its Cin2 gate sits on vcap and vout1 sees only the open input switch
xi2 vdd 0 vout1 vcap vmid vrefp vrefn vg cin2_g cin2_ch vout2 vout2 sum2
+ 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd vdd 0
+ vbp vbpc vbn vbnc integrator2

* bench-only dc path holds vout1 at vcap; open above 1 Hz
vlevel lx vout1 dc {shift}
lhold lx sum1 1e12

* capacitances at this corner, for kT/C
xcaps cs_t 0 cr_t 0 0 mim_array1
vcs cs_t 0 dc 0 ac 1
vcr cr_t 0 dc 0 ac 1
xcaps2 cr2_t 0 0 0 0 0 0 mim_array2
vcr2 cr2_t 0 dc 0 ac 1
xgates gate_f 0 gate_i cin2_chx 0 mos_array1
vgate_f gate_f 0 dc {vcap}
vgate_i gate_i 0 dc {vcap} ac 1
vcin2_chx cin2_chx 0 {vg}

.options klu=0
.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*100e3
let cs = abs(imag(i(vcs)))/w
let cr1 = abs(imag(i(vcr)))/w
let cr2 = abs(imag(i(vcr2)))/w
let cin2 = abs(imag(i(vgate_i)))/w
echo "caps $&cs $&cr1 $&cr2 $&cin2"
op
print v(vout1) v(sum1)
noise v(vout1) vnoise dec 20 1 10meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata input_noise.txt inoise_spectrum
noise v(sum1) vnoise dec 20 100 1g
setplot previous
wrdata summing_noise.txt onoise_spectrum
.endc
.end
"""


def ngspice(deck, directory):
    path = directory / "noise.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory,
                            capture_output=True, text=True)
    (directory / "noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"ngspice failed, see {directory / 'noise.log'}")
    return result.stdout


def caps(log):
    for line in log.splitlines():
        if line.startswith("caps "):
            return [float(value) for value in line.split()[1:]]
    sys.exit("ngspice printed no capacitances")


def deck(header, netlist, vdd):
    return DECK.format(header=header, netlist=netlist, integrator2=INTEGRATOR2, vdd=vdd, vg=VG,
                       vmid=vdd / 2, vrefp=vdd / 2 + 0.5, vrefn=vdd / 2 - 0.5, vcap=VCAP,
                       shift=-(VCAP - VG))


def estimate(directory, log, celsius):
    """Noise terms in volts rms, input-referred, from the files that the deck wrote."""
    cs, cr1, cr2, cin2 = caps(log)
    gain = (cs + cr1) / cs

    # OTA1 in band, 1/f included, through the noise gain of the summing node
    density = read_wrdata(directory / "input_noise.txt", ["inoise_spectrum"], scale="frequency")
    ota_inband = np.sqrt(integrate_density(density["frequency"], density["inoise_spectrum"] ** 2, *BAND)) * gain

    # wideband noise on the summing node, frozen when phi2 opens and folded into the band; taken to 1 GHz, past the switch pole, so it errs high
    summing = read_wrdata(directory / "summing_noise.txt", ["onoise_spectrum"], scale="frequency")
    frozen = integrate_density(summing["frequency"], summing["onoise_spectrum"] ** 2, BAND[1], 1e9)
    ota_folded = np.sqrt(in_band(frozen * gain**2, FS, *BAND))

    # kT/C of every sampling phase
    ktc_cs = np.sqrt(in_band(ktc_variance(cs, celsius), FS, *BAND))
    ktc_cr1 = np.sqrt(in_band(ktc_variance(cr1, celsius, gain=cr1 / cs), FS, *BAND))

    # second integrator, first-order shaped by the first: |1 - 1/z|^2 over the band
    c = 0.5
    charge = 2 * BOLTZMANN * kelvin(celsius) * (cin2 + cr2)
    frequency = np.linspace(*BAND, 2000)
    shaping = np.trapezoid(4 * np.sin(np.pi * frequency / FS) ** 2, frequency) / (FS / 2)
    second = np.sqrt(charge * shaping) * cr1 / (c * cr2 * cs)

    terms = {"cs_pf": cs * 1e12, "cr1_pf": cr1 * 1e12}
    for name, value in (("ota_inband", ota_inband), ("ota_folded", ota_folded), ("ktc_cs", ktc_cs),
                        ("ktc_cr1", ktc_cr1), ("second_integrator", second)):
        terms[name] = value
    terms["inband"] = rss([ota_inband, ota_folded, ktc_cs, ktc_cr1, second])
    return terms


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    log = ngspice(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd), directory)
    terms = estimate(directory, log, celsius)
    print(f"cs_pf = {terms['cs_pf']:.4f}")
    print(f"cr1_pf = {terms['cr1_pf']:.4f}")
    for name in ("ota_inband", "ota_folded", "ktc_cs", "ktc_cr1", "second_integrator", "inband"):
        print(f"{name}_uv = {terms[name] * 1e6:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
