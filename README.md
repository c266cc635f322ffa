# Copsig

Copsig is a second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 at 1.8 V. It is the coulomb-counting front end of a battery-current channel: the input is full scale at plus or minus 0.5 V about mid-rail, the clock is 512 kHz and the oversampling ratio is 256, so the signal band ends at 1 kHz.

The integrators carry the MOS-capacitor technique of Chapter IV, Structural Design (section IV.2.2), of a doctoral thesis on a delta-sigma interface for capacitive sensors, from 5 V to this process. The first integrator's feedback capacitor Cf1 and the second integrator's input capacitor Cin2 are nfet_01v8_lvt gates with their channels on the 0.25 V virtual ground. Both gates see the first integrator's output, so the charge that Cin2 passes on is a fixed fraction (4/40) of the charge stored on Cf1, whatever the gate capacitance does with voltage. The input, reference, second feedback and phi1 load capacitors are cap_mim_m3_1 units.

## Block diagram

```
             vin    vrefp/vrefn (selp, seln)      vcap       vrefp/vrefn
              |        |                           |              |
            [Cs]     [Cr1]    +--[Cf1 MOS]--+    [Cin2 MOS]     [Cr2]    +--[Cf2]--+
              |        |      |             |      |              |      |         |
              +---rp1--+-sum1-+--(-) OTA1 --+-vout1+--- cin2_ch --+-sum2-+-(-) OTA2+-- vout2 --[comparator]-- d -->[buf]--> bit
                                  (+)                                       (+)    |     vs vmid    |
                                   vg                                        vg  [Cl2 on phi1]     |
                                                                                           [dacdrv latch]
   clk, rst --> [clockgen] --> phi1, phi1d, phi2, phi2d, strobe          ibias --> [bias] --> OTA1, OTA2, comparator
```

Every capacitor samples on phi1 and gives its charge on phi2 through a parasitic-insensitive summing node. The comparator decides on phi2's falling edge, an SR latch holds the decision, and a latch in dacdrv that is transparent during phi1 only, inside phi2d's low time, passes it to the reference switches, so the reference selection never changes while phi2d connects them.

## Results

All figures come from one run of `signoff run signoff/copsig.toml` (the sign-off run in .ci/run on a clean clone of commit f848d02, 2026-12-23, verdict SIGNOFF OPEN), on the schematic netlists with estimated wire loads. No layout is drawn yet, so nothing here is extracted. The worst figure over the corners (tt, ss_cold, ss_hot, ff_hot) and inputs is given, with where it occurred.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Weighted-mean error, whole modulator, typical corner | at most 3% FS | 0.64% FS | tt, xin = 0.6 |
| Weighted-mean error, every corner | at most 3% FS | 0.67% FS | ff_hot, xin = 0 |
| Power at typical | at most 320 uW | 282.9 uW | tt, xin = 0.6 |
| Start-up after a 20 us supply ramp | at most 8 cycles | 0 cycles | every corner |
| OTA1 dc loop gain in feedback | at least 60 dB | 66.0 dB | ss_hot |
| OTA1 phase margin | at least 60 deg | 66.3 deg | ff_hot |
| OTA1 unity-gain frequency | at least 5 MHz | 5.41 MHz | ss_hot |
| OTA2 dc loop gain in feedback | at least 60 dB | 60.9 dB | ff_hot |
| OTA2 phase margin | at least 60 deg | 62.0 deg | ff_hot |
| OTA2 unity-gain frequency | at least 5 MHz | 5.23 MHz | ff_hot |
| Comparator offset sigma, 30 mismatch samples | at most 15 mV | 2.93 mV | tt |
| In-band noise, 10 Hz to 1 kHz, estimate | at most 20 uV rms | 13.6 uV rms | ff_hot |
| In-band noise, stretch | at most 12 uV rms | 13.6 uV rms, missed | ff_hot |
| Peak SNDR, model | at least 74 dB | not built | |
| Model against transistors | within 1% FS | not built | |
| Decimator bench, reset test and flow | | not built | |

The project's own rows hold at every corner as well: no wrong comparator decision and no late reference-select edge in any modulator run, vout1 within 1.060 to 1.195 V over cycles 9 to 200, vout1 within 1.021 to 1.282 V through full-scale reversals (steps bench, ss_cold), an OTA1 tail margin of at least 358 mV, a non-overlap gap of at least 8.1 ns, a delayed-phase delay of at least 5.4 ns and a comparator decision within 0.70 ns for 5 mV. The run printed the full table in build/signoff/copsig/spec/table.md. Items not met or not built are listed in signoff/pending.

In that run signoff took 1977 s (33 min) on 8 cores and the benches 244 CPU minutes. The longest bench run was the modulator at ss_cold with xin = 0, 1162 s of ngspice analysis time. An earlier whole run of the same circuits on the same day took 35 min 53 s. CI prints the CPU time of every bench from the run's logs.

![Modulator at tt, xin = 0.6](doc/modulator_tt.png)

The figures in doc/ are drawn by tools/plot_datasheet.py from that run's modulator and noise outputs.

## Tools

The project needs these on the machine. `.ci/run` installs the Python packages and checks for the rest.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, one thread a run |
| xschem | netlists the leaf cells from cells/*.sch into build/ |
| sky130A PDK at $PDK_ROOT | device models, standard cells and xschem symbols |
| Python 3.11 with numpy and pytest | the measurement package in python/copsig and its tests |

## Use

| Command | What it does |
|---|---|
| `make` | netlists the cells and runs the modulator at tt with xin = 0.6, printing its figures |
| `make check` | runs pytest, then `signoff run` on every configuration in signoff/ |

`signoff sim signoff/copsig.toml BENCH --corner tt` runs one bench at one corner. Figures not yet met, and parts of the specification not built yet, are listed in signoff/pending, which CI prints.

## Contents

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and integrator1, integrator2 and copsig as SPICE |
| benches/ | ngspice decks and their post scripts |
| python/copsig/ | waveform reading, bitstream mean, noise and spectrum measurements, the ideal loop and unit counts |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
