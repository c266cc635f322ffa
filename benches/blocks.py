import subprocess
from pathlib import Path

import numpy as np

import noise
from copsig import (Clock, ideal_loop, phase_ends, read_wrdata, sample, selections,
                    shared_step_errors)

ROOT = Path(__file__).resolve().parent.parent
VG = 0.25
VCAP = 1.125
VR = 0.5
FS = 512e3
GATE_LEVELS = np.round(np.arange(0.85, 1.4001, 0.05), 3)
OUTPUT_LEVELS = np.round(np.arange(0.1, 1.7501, 0.05), 3)
LIMIT_GAIN = 10
CHARGE_INPUTS = (-0.6, 0.0, 0.6)
CHARGE_CYCLES = 16
INSTANCES = 30

# as signoff sets it up for its own runs, but with fifteen digits, because two accepted time
# points of the modulator deck came within ten digits of each other (ff_hot, xin = 0)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
set ngbehavior=hsa
"""

# Cf1 and Cin2 gate-to-channel capacitance at each gate level, their gates on vgate_f and
# vgate_i and their channels through vch_f and vch_i
CV_SWEEP = """foreach level {levels}
  alter vgate_f dc = $level
  alter vgate_i dc = $level
  ac lin 1 100k 100k
  let w = 2 * pi * 100e3
  let cf1 = abs(imag(i(vch_f))) / w
  let cin2 = abs(imag(i(vch_i))) / w
  echo "cv $level $&cf1 $&cin2"
end
"""

NOMINAL = """copsig block parameters: capacitors, OTA gains and output limits
.include {header}
.include {netlist}

vsup vdd 0 {vdd}
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd 0 ibias vbp vbpc vbn vbnc bias

* capacitors: charge at the summing-node plate per volt at the other
xmim1 cs_t cs_b cr_t cr_b 0 mim_array1
vcs cs_b 0 dc 0 ac 1
vcs_far cs_t 0 0
vcr cr_b 0 dc 0 ac 1
vcr_far cr_t 0 0
xmim2 cr2_t cr2_b cf2_t cf2_b cl2_t cl2_b 0 mim_array2
vcr2 cr2_b 0 dc 0 ac 1
vcr2_far cr2_t 0 0
vcf2 cf2_b 0 dc 0 ac 1
vcf2_far cf2_t 0 0
vcl2_t cl2_t 0 0
vcl2_b cl2_b 0 0
xmos gate_f ch_f gate_i ch_i 0 mos_array1
vgate_f gate_f 0 dc {vcap} ac 1
vch_f ch_f_s ch_f 0
vch_f_s ch_f_s 0 {vg}
vgate_i gate_i 0 dc {vcap} ac 1
vch_i ch_i_s ch_i 0
vch_i_s ch_i_s 0 {vg}

* open-loop dc gain, output held at its operating level through a hold open above 1 Hz
vg1 g1 0 dc {vg} ac 1
xota1 vdd 0 g1 n1 o1 vbp vbpc vbn vbnc ota1
vshift1 s1 o1 dc {shift1}
lhold1 s1 n1 1e12
chold1 n1 0 1u
vg2 g2 0 dc {vg} ac 1
xota2 vdd 0 g2 n2 o2 vbp vbpc vbn vbnc ota2
vshift2 s2 o2 dc {shift2}
lhold2 s2 n2 1e12
chold2 n2 0 1u

.options klu=0
.control
op
let o1 = v(o1)
let o2 = v(o2)
echo "param ota1_level $&o1"
echo "param ota2_level $&o2"
ac lin 1 1 1
let a1 = abs(v(o1))
let a2 = abs(v(o2))
echo "param ota1_gain $&a1"
echo "param ota2_gain $&a2"
foreach level {output_levels}
  let shift = {vg} - $level
  alter vshift1 dc = $&shift
  alter vshift2 dc = $&shift
  ac lin 1 1 1
  let a1 = abs(v(o1))
  let a2 = abs(v(o2))
  echo "gain $level $&a1 $&a2"
end
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let cs = abs(imag(i(vcs_far))) / w
let cr1 = abs(imag(i(vcr_far))) / w
let cr2 = abs(imag(i(vcr2_far))) / w
let cf2 = abs(imag(i(vcf2_far))) / w
echo "param cs $&cs"
echo "param cr1 $&cr1"
echo "param cr2 $&cr2"
echo "param cf2 $&cf2"
""" + CV_SWEEP + """.endc
.end
"""

CHARGE = """copsig first integrator charge per cycle at three inputs
.include {header}
.include {netlist}
{core}.include {clocks}
.param tclk={{1/512k}}

* one drawn first integrator with its references, phases and next stage; x in full scale
.subckt charge_cell selp selpb seln selnb x=0
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vmid_src vmid_s 0 {vmid}
rmid vmid_s vmid 1k
vrp_src vrp_s 0 {vrefp}
rrp vrp_s vrefp 1k
vrn_src vrn_s 0 {vrefn}
rrn vrn_s vrefn 1k
vg_src vg_s 0 {vg}
rg vg_s vg 1k
vcap_src vcap_s 0 {vcap}
rcap vcap_s vcap 1k
vin_src vin_s 0 {{{vmid} + 0.5 * x}}
rin vin_s vin 1k
vsum2_src sum2_s 0 {vg}
rsum2 sum2_s sum2 1k
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd 0 ibias vbp vbpc vbn vbnc {bias}

xclocks phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb core_clocks

xi1 vdd 0 vin vmid vrefp vrefn vg vcap vout1 vout1 sum1 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc integrator1

{next_stage}

* wire loads of the select lines, as in copsig
cw_selp selp 0 80f
cw_selpb selpb 0 80f
cw_seln seln 0 80f
cw_selnb selnb 0 80f
.ends charge_cell

{instances}

{selects}

.save {saved}
* tight reltol, because the drift read from vout1 is near 0.1 mV a cycle
.options method=gear reltol=1e-4 klu
.control
tran 2n {stop} 0 50n
set wr_singlescale
set wr_vecnames
wrdata charge.txt {saved}
.endc
.end
"""

# Cin2's switches as the second integrator's cells, or in kit devices for the drawn core alone
NEXT_STAGE = {
    False: """* Cin2's switches of the second integrator
xsg_in vout1 cin2_g phi1d phi1db vdd 0 tg_l
xsg_cap vcap cin2_g phi2d phi2db vdd 0 tg_l
xsrp_vg vg cin2_ch phi1 phi1b vdd 0 tg_m
xsrp_sum cin2_ch sum2 phi2 phi2b vdd 0 tg_m""",
    True: """* Cin2's switches of the second integrator, in kit devices
xnext vdd 0 vout1 vcap vg sum2 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db next_stage""",
}

OTA_MISMATCH = """copsig OTA1 offsets, {count} instances
.include {header}
.include {netlist}

vsup vdd 0 {vdd}
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd 0 ibias vbp vbpc vbn vbnc bias
vgs g 0 {vg}

{instances}

.control
op
{prints}
.endc
.end
"""

COMPARATOR_MISMATCH = """copsig comparator offsets, {count} instances
.include {header}
.include {netlist}

vsup vdd 0 {vdd}
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd 0 ibias vbp vbpc vbn vbnc bias
vmid mid 0 {vmid}

* both latches held in reset through the operating point and released well before the strobe, as
* in copsig. Released from the start, the closed latches gave each operating point to gmin stepping.
vrstb rstb 0 pwl(0 0 5n 0 7n {vdd})

* strobe with 2 ns edges, through 100 ohm at each comparator. The corners along the edge hold
* the time step short while the StrongARM regenerates, as in the comparator bench.
vstrobe strobe 0 pwl({strobe})

* dacdrv's gates held low, because its D pin is an inverter input whatever the latch does
vphi1 phi1_s 0 0
rphi1 phi1_s phi1 100
vphi2d phi2d_s 0 0
rphi2d phi2d_s phi2d 100

{instances}

.options klu
.control
* tight reltol, because at the default the latch resolves inputs of a few mV wrongly
option reltol=1e-4
let half = {vdd} / 2
{search}
.endc
.end
"""

OTA_INSTANCE = """xota_{k} vdd 0 g n_{k} o_{k} vbp vbpc vbn vbnc ota1
vshift_{k} s_{k} o_{k} dc {shift}
lhold_{k} s_{k} n_{k} 1e12
"""

# q loaded as in copsig, by dacdrv with the output buffer on its latch; qb drives nothing there
COMPARATOR_INSTANCE = """vdiff_{k} drive_{k} mid dc 0
rinp_{k} drive_{k} inp_{k} 1k
cinp_{k} inp_{k} 0 5p
rinn_{k} mid inn_{k} 1k
cinn_{k} inn_{k} 0 5p
rstrobe_{k} strobe clk_{k} 100
rrstb_{k} rstb rstb_{k} 100
xcmp_{k} vdd 0 inp_{k} inn_{k} clk_{k} q_{k} qb_{k} vbn rstb_{k} comparator
xdac_{k} vdd 0 q_{k} phi2d phi1 selp_{k} selpb_{k} seln_{k} selnb_{k} rstb_{k} dl_{k} dacdrv
xbuf_{k} dl_{k} 0 0 vdd vdd bit_{k} sky130_fd_sc_hd__buf_2
cbit_{k} bit_{k} 0 20f
cw_selp_{k} selp_{k} 0 80f
cw_selpb_{k} selpb_{k} 0 80f
cw_seln_{k} seln_{k} 0 80f
cw_selnb_{k} selnb_{k} 0 80f
"""

# comparator offsets by successive approximation over +-16 mV, one strobe a step from a fresh operating point
SEARCH_SPAN = 16e-3
SEARCH_STEPS = 6
STROBE_DELAY = 20e-9


class BlockError(RuntimeError):
    pass


def mismatch_header(header, directory):
    """The corner's header with the kit's mismatch switched on."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise BlockError(f"{header} does not set MC_MM_SWITCH=0")
    path = directory / "header_mismatch.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    return path


def nominal_deck(header, netlist, vdd):
    return NOMINAL.format(header=header, netlist=netlist, vdd=vdd, vg=VG, vcap=VCAP,
                          shift1=-(VCAP - VG), shift2=-(vdd / 2 - VG),
                          output_levels=" ".join(f"{level:g}" for level in OUTPUT_LEVELS),
                          levels=" ".join(f"{level:g}" for level in GATE_LEVELS))


def charge_patterns():
    """Reference selections of the ideal loop at each input, one a cycle from cycle 1."""
    x = np.repeat(np.array(CHARGE_INPUTS)[:, None] / 1.25, CHARGE_CYCLES + 1, axis=1)
    return ideal_loop(x, 0.5)[2].astype(int)


def select_sources(index, pattern, vdd):
    """selp and seln high in phi2d of each cycle as the pattern says, each through 100 ohm."""
    clock = Clock(reset_edges=1)
    lines = []
    for name, level in (("selp", 1), ("seln", -1)):
        for suffix, high, low in (("", vdd, 0), ("b", 0, vdd)):
            points = [(0.0, low)]
            for cycle, decision in enumerate(pattern, start=1):
                if decision == level:
                    # phi2d's window, 10.5 ns after the falling clock edge that ends phi1
                    rise = clock.start(cycle) + clock.period / 2 + 10.5e-9
                    fall = rise + 2e-9 + clock.period / 2 - 5e-9
                    points += [(rise, low), (rise + 2e-9, high), (fall, high), (fall + 2e-9, low)]
            pwl = " ".join(f"{time:.6e} {value:g}" for time, value in points)
            node = f"{name}{suffix}_{index}"
            lines.append(f"v{node}_src {node}_s 0 pwl({pwl})")
            lines.append(f"r{node} {node}_s {node} 100")
    return "\n".join(lines)


def charge_deck(header, netlist, vdd, core=False):
    """The charge deck, with core on the kit-device bias and next stage of benches/core1.inc.

    In the block-alone configuration a deck that holds an undrawn cell is
    judged on the schematic only, so there the first integrator must be the
    only cell of the project in the deck.
    """
    patterns = charge_patterns()
    instances = "\n".join(f"xcell_{index} selp_{index} selpb_{index} seln_{index} selnb_{index} charge_cell x={x}"
                          for index, x in enumerate(CHARGE_INPUTS))
    selects = "\n".join(select_sources(index, pattern, vdd) for index, pattern in enumerate(patterns))
    saved = " ".join(["v(xcell_0.phi2)"]
                     + [f"v(sel{polarity}_{index})" for index in range(len(CHARGE_INPUTS)) for polarity in "pn"]
                     + [f"v(xcell_{index}.vout1)" for index in range(len(CHARGE_INPUTS))])
    stop = Clock(reset_edges=1).start(CHARGE_CYCLES + 2)
    return CHARGE.format(header=header, netlist=netlist, clocks=ROOT / "benches" / "core_clocks.inc",
                         core=f".include {ROOT / 'benches' / 'core1.inc'}\n" if core else "",
                         bias="core_bias" if core else "bias", next_stage=NEXT_STAGE[core],
                         vdd=vdd, vmid=vdd / 2,
                         vrefp=vdd / 2 + VR, vrefn=vdd / 2 - VR, vg=VG, vcap=VCAP,
                         instances=instances, selects=selects, saved=saved, stop=f"{stop:.4e}")


def ota_mismatch_deck(header, netlist, vdd, count=INSTANCES):
    instances = "".join(OTA_INSTANCE.format(k=k, shift=-(VCAP - VG)) for k in range(count))
    prints = "\n".join(f'let offset_{k} = v(n_{k}) - v(g)\necho "ota1_offset {k} $&offset_{k}"'
                       for k in range(count))
    return OTA_MISMATCH.format(header=header, netlist=netlist, vdd=vdd, vg=VG, count=count,
                               instances=instances, prints=prints)


def strobe_edge(vdd):
    """Piecewise-linear strobe rising over 2 ns from STROBE_DELAY, a corner every 0.5 ns."""
    points = [(0.0, 0.0), (STROBE_DELAY, 0.0)]
    points += [(STROBE_DELAY + 0.5e-9 * step, vdd * step / 4) for step in range(1, 5)]
    return " ".join(f"{time:.4e} {level:g}" for time, level in points)


def comparator_mismatch_deck(header, netlist, vdd, count=INSTANCES):
    instances = "".join(COMPARATOR_INSTANCE.format(k=k) for k in range(count))
    lines = []
    for k in range(count):
        lines.append(f"set low_{k} = {-SEARCH_SPAN}")
        lines.append(f"set high_{k} = {SEARCH_SPAN}")
    for step in range(SEARCH_STEPS):
        for k in range(count):
            lines.append(f"let trial = ($low_{k} + $high_{k}) / 2")
            lines.append(f"set trial_{k} = $&trial")
            lines.append(f"alter vdiff_{k} dc = $&trial")
        lines.append(f"tran 0.05n {STROBE_DELAY + 15e-9:.4e} 0 0.5n")
        lines.append("let half = v(vdd)[0] / 2")
        for k in range(count):
            # q high: the input is above this comparator's offset
            lines.append(f"let decided = v(q_{k})[length(v(q_{k})) - 1]")
            lines.append(f"if decided > half\n  set high_{k} = $trial_{k}\nelse\n  set low_{k} = $trial_{k}\nend")
    for k in range(count):
        lines.append(f'echo "comparator_offset {k} $low_{k} $high_{k}"')
    return COMPARATOR_MISMATCH.format(header=header, netlist=netlist, vdd=vdd, vmid=vdd / 2,
                                      count=count, strobe=strobe_edge(vdd), instances=instances,
                                      search="\n".join(lines))


def run_ngspice(directory, circuits):
    """All circuits in one ngspice process, each loaded in turn."""
    (directory / ".spiceinit").write_text(SPICEINIT)
    names = []
    for name, text in circuits:
        (directory / f"{name}.cir").write_text(text)
        names.append(f"source {name}.cir")
    control = "copsig block simulations\nr_idle idle 0 1k\n.control\n" + "\n".join(names) + "\nrusage all\n.endc\n.end\n"
    (directory / "blocks.sp").write_text(control)
    result = subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / "blocks.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode}, see {directory / 'blocks.log'}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "failed" in lowered:
            raise BlockError(f"ngspice: {line.strip()}, see {directory / 'blocks.log'}")
    return log


def tagged(log, tag):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith(tag + " ")]
    return rows


def scalar_params(log):
    values = {}
    for name, value in tagged(log, "param"):
        values[name] = float(value)
    return values


def capacitance_curve(log):
    """Cf1 and Cin2 gate-to-channel capacitance at each gate level."""
    rows = np.array([[float(value) for value in row] for row in tagged(log, "cv")])
    if rows.shape != (GATE_LEVELS.size, 3):
        raise BlockError(f"{len(rows)} C(V) points, expected {GATE_LEVELS.size}")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def output_limits(log, operating):
    """Output levels each side of the operating level where the open-loop gain falls to LIMIT_GAIN.

    Down to that gain the integrator still passes most of each step, so the
    loop keeps integrating until close to the rails.
    """
    rows = np.array([[float(value) for value in row] for row in tagged(log, "gain")])
    if rows.shape != (OUTPUT_LEVELS.size, 3):
        raise BlockError(f"{len(rows)} output levels with gains, expected {OUTPUT_LEVELS.size}")
    limits = []
    for column in (1, 2):
        levels, gain = rows[:, 0], rows[:, column]
        start = int(np.argmin(abs(levels - operating[column - 1])))
        if gain[start] < LIMIT_GAIN:
            raise BlockError("open-loop gain is low at the operating level")
        low = high = start
        while low > 0 and gain[low - 1] >= LIMIT_GAIN:
            low -= 1
        while high < levels.size - 1 and gain[high + 1] >= LIMIT_GAIN:
            high += 1
        limits.append((levels[low], levels[high]))
    return limits


def fit_cv(levels, cf1):
    """C(V) = C0 (1 + k1 dv + k2 dv^2) about vcap."""
    dv = levels - VCAP
    k2, k1, c0 = np.polyfit(dv, cf1, 2)
    return c0, k1 / c0, k2 / c0


def cf1_charge(dv, k1, k2):
    return dv + k1 * dv**2 / 2 + k2 * dv**3 / 3


def charge_errors(directory, vdd, k1, k2, gain_in):
    """Charge error per cycle of the first integrator at each input, units of Cr1 Vr."""
    clock = Clock(reset_edges=1)
    count = len(CHARGE_INPUTS)
    names = ["v(xcell_0.phi2)"] + [f"v(sel{polarity}_{index})" for index in range(count) for polarity in "pn"] \
        + [f"v(xcell_{index}.vout1)" for index in range(count)]
    wave = read_wrdata(directory / "charge.txt", names)
    time = wave["time"]

    try:
        ends = phase_ends(time, wave["v(xcell_0.phi2)"], vdd / 2, clock.starts(2, CHARGE_CYCLES + 1),
                          5e-9, clock.period / 4)
    except ValueError as error:
        raise BlockError(f"phi2: {error}")

    outputs, chosen = [], []
    for index in range(count):
        vout1 = sample(time, wave[f"v(xcell_{index}.vout1)"], ends)
        # straighten Cf1's C(V) so that equal charges give equal steps
        outputs.append(VCAP + cf1_charge(vout1 - VCAP, k1, k2))
        chosen.append(selections(time, wave[f"v(selp_{index})"], wave[f"v(seln_{index})"],
                                 clock.starts(1, CHARGE_CYCLES) + 0.75 * clock.period, vdd))
    totals, step = shared_step_errors(outputs, chosen)
    return totals - gain_in * np.array(CHARGE_INPUTS), step


def mismatch_offsets(log, count):
    ota = {int(k): float(value) for k, value in tagged(log, "ota1_offset")}
    bounds = {int(k): (float(low), float(high)) for k, low, high in tagged(log, "comparator_offset")}
    if len(ota) != count or len(bounds) != count:
        raise BlockError(f"{len(ota)} OTA1 and {len(bounds)} comparator offsets, expected {count} each")
    for k, (low, high) in bounds.items():
        # a bound still at its start means the search never crossed the offset
        if high >= SEARCH_SPAN or low <= -SEARCH_SPAN:
            raise BlockError(f"comparator {k} offset lies outside plus and minus {SEARCH_SPAN * 1e3:g} mV")
    comparator = np.array([sum(bounds[k]) / 2 for k in range(count)])
    ota1 = np.array([ota[k] for k in range(count)])

    # copies that share one draw give equal offsets; the comparator's come in 0.5 mV steps
    if np.unique(np.round(ota1, 9)).size != count:
        raise BlockError("OTA1 instances repeat an offset, so they do not each draw their own mismatch")
    if np.unique(comparator).size < 5:
        raise BlockError("comparator instances give fewer than 5 distinct offsets")
    return ota1, comparator


def simulate(directory, header, netlist, vdd, celsius, mismatch=False, with_noise=False):
    """Block parameters of the model at one corner, from one ngspice process."""
    directory = Path(directory)
    circuits = [("nominal", nominal_deck(header, netlist, vdd)),
                ("charge", charge_deck(header, netlist, vdd))]
    if with_noise:
        circuits.append(("noise", noise.deck(header, netlist, vdd)))
    if mismatch:
        varied = mismatch_header(header, directory)
        circuits.append(("ota_mismatch", ota_mismatch_deck(varied, netlist, vdd)))
        circuits.append(("comparator_mismatch", comparator_mismatch_deck(varied, netlist, vdd)))
    log = run_ngspice(directory, circuits)

    values = scalar_params(log)
    missing = {"ota1_gain", "ota2_gain", "cs", "cr1", "cr2", "cf2", "ota1_level", "ota2_level"} - set(values)
    if missing:
        raise BlockError(f"ngspice printed no {', '.join(sorted(missing))}")
    (vout1_low, vout1_high), (vout2_low, vout2_high) = output_limits(log, (VCAP, vdd / 2))
    levels, cf1, cin2 = capacitance_curve(log)
    c0, k1, k2 = fit_cv(levels, cf1)
    cin2_mid = float(np.interp(VCAP, levels, cin2))

    cs, cr1, cr2, cf2 = values["cs"], values["cr1"], values["cr2"], values["cf2"]
    gain_in = cs / cr1
    errors, step = charge_errors(directory, vdd, k1, k2, gain_in)
    slope, offset = np.polyfit(CHARGE_INPUTS, errors, 1)
    params = {
        "GAIN_IN": gain_in,
        "COUPLING": (cin2_mid / c0) * (cr1 / cr2),
        "LEAK1": (cs + cr1) / (values["ota1_gain"] * c0),
        "LEAK2": (cin2_mid + cr2) / (values["ota2_gain"] * cf2),
        "ERROR_OFFSET": offset,
        "ERROR_SLOPE": slope,
        "VCAP": VCAP,
        # as the transient steps vout1, a few percent above Cr1 Vr / Cf1 at 100 kHz
        "STEP1_V": step,
        "CV_K1": k1,
        "CV_K2": k2,
        "VOUT1_LOW": vout1_low,
        "VOUT1_HIGH": vout1_high,
        "VMID": vdd / 2,
        "STEP2_V": cr2 * VR / cf2,
        "VOUT2_LOW": vout2_low,
        "VOUT2_HIGH": vout2_high,
    }

    simulated = {
        "cs_pf": cs * 1e12, "cr1_pf": cr1 * 1e12, "cr2_pf": cr2 * 1e12, "cf2_pf": cf2 * 1e12,
        "cf1_pf": c0 * 1e12, "cin2_pf": cin2_mid * 1e12,
        "ota1_gain_db": 20 * np.log10(values["ota1_gain"]),
        "ota2_gain_db": 20 * np.log10(values["ota2_gain"]),
        "vout1_limit_low_v": vout1_low, "vout1_limit_high_v": vout1_high,
        "vout2_limit_low_v": vout2_low, "vout2_limit_high_v": vout2_high,
    }
    for x, error in zip(CHARGE_INPUTS, errors):
        sign = "m" if x < 0 else "p"
        simulated[f"charge_error_{sign}{abs(x) * 10:02.0f}"] = error
    simulated["step_mv"] = step * 1e3
    simulated["step_small_signal_mv"] = cr1 * VR / c0 * 1e3

    if with_noise:
        terms = noise.estimate(directory, log, celsius)
        inband = terms["inband"]
        simulated["noise_inband_uv"] = inband * 1e6
        # white noise per sample whose 10 Hz to 1 kHz part equals the estimate
        per_sample = inband * np.sqrt(FS / (2 * (noise.BAND[1] - noise.BAND[0])))
        params["NOISE1"] = gain_in * per_sample / VR

    if mismatch:
        ota1, comparator = mismatch_offsets(log, INSTANCES)
        worst_ota = ota1[np.argmax(np.abs(ota1))]
        worst_comparator = comparator[np.argmax(np.abs(comparator))]
        simulated["ota1_offset_worst_mv"] = worst_ota * 1e3
        simulated["ota1_offset_sigma_mv"] = np.std(ota1, ddof=1) * 1e3
        simulated["comparator_offset_worst_mv"] = worst_comparator * 1e3
        simulated["comparator_offset_sigma_mv"] = np.std(comparator, ddof=1) * 1e3
        # an OTA1 offset moves the summing node in phi2 against vg, where the plates sampled
        params["OFFSET1"] = -(cs + cr1) * worst_ota / (cr1 * VR)
        params["OFFSET2"] = -worst_comparator / params["STEP2_V"]
    return params, simulated
