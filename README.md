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

Every capacitor samples on phi1 and gives its charge on phi2 through a parasitic-insensitive summing node. The comparator decides on phi2's falling edge, an SR latch holds the decision, and a latch in dacdrv that is transparent only while phi2d is low passes it to the reference switches, so the reference selection never changes while phi2d connects them.

## Results

RESULTS_TABLE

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
