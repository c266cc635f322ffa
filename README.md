# Copsig

Copsig is a second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 at 1.8 V. It is the coulomb-counting front end of a battery-current channel: the input is full scale at plus or minus 0.5 V about mid-rail, the clock is 512 kHz and the oversampling ratio is 256, so the signal band ends at 1 kHz.

The integrators carry the MOS-capacitor technique of Chapter IV, Structural Design (section IV.2.2), of a doctoral thesis on a delta-sigma interface for capacitive sensors, from 5 V to this process. The first integrator's feedback capacitor Cf1 and the second integrator's input capacitor Cin2 are nfet_01v8_lvt gates with their channels on the 0.25 V virtual ground. Both gates see the first integrator's output, so the charge that Cin2 passes on is a fixed fraction (4/40) of the charge stored on Cf1, whatever the gate capacitance does with voltage. The input, reference, second feedback and phi1 load capacitors are cap_mim_m3_1 units.

## Block diagram

```
             vin    vrefp/vrefn (selp, seln)      vcap       vrefp/vrefn
              |        |                           |              |
            [Cs]     [Cr1]    +--[Cf1 MOS]--+    [Cin2 MOS]     [Cr2]    +--[Cf2]--+
              |        |      |             |      |              |      |         |
              +---rp1--+-sum1-+--(-) OTA1 --+-vout1+--- cin2_ch --+-sum2-+-(-) OTA2+-- vout2 --[comparator]-- d --[dacdrv latch]-- dl -->[buf]--> bit
                                  (+)                                       (+)    |     vs vmid            |
                                   vg                                        vg  [Cl2 on phi1]     selp, seln to Cr1, Cr2
   clk, rst --> [clockgen] --> phi1, phi1d, phi2, phi2d, strobe          ibias --> [bias] --> OTA1, OTA2, comparator
```

Every capacitor samples on phi1 and gives its charge on phi2 through a parasitic-insensitive summing node. The comparator decides on phi2's falling edge, an SR latch holds the decision, and a latch in dacdrv that is transparent during phi1 only, inside phi2d's low time, passes it to the reference switches, so the reference selection never changes while phi2d connects them. The output bit is buffered from that latch, so the bitstream is the decision fed back, and a decimator takes it on clk's rising edge, where the latch is closed.

## Model and decimator

model/copsig_model.sv is a real-number SystemVerilog model of the loop that steps once per clock cycle. Its parameters (capacitor ratios, Cf1's C(V), both OTAs' gains and output limits, the first integrator's charge error per cycle, the worst mismatch offsets of OTA1 and the comparator, and the in-band noise) come from block simulations that benches/blocks.py runs in one ngspice process at the corner of the run. The model bench sweeps a sine in the 1 kHz band over 2^16 cycles for the peak SNDR, and every modulator run compares the model's weighted mean with the transistors' at the same input.

rtl/sinc3_decimator.sv decimates the bitstream by 256 with a sinc3 filter in 26-bit arithmetic, giving a signed word at 2 kHz in which plus and minus 2^24 are the bitstream's extremes. Its testbench drives it from the model, and flow/decimator.sh takes it through the stock OpenROAD flow for sky130hd.

## Results

All figures come from one sign-off run, `signoff run` on signoff/copsig.toml and on signoff/integrator1.toml (the sign-off run in .ci/run on a clean clone of commit 72de4e7, 2026-12-24, with an empty HOME and a copy of the lock beside it; both SIGNOFF PASS). integrator1 is drawn, and every deck that holds it simulates its capacitance extraction with parallel fingers merged. Every other cell is simulated from its schematic. The model takes its parameters from block simulations made in the same bench at the same corner. The worst figure over the corners (tt, ss_cold, ss_hot, ff_hot) and inputs is given, with where it occurred.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Weighted-mean error, whole modulator, typical corner | at most 3% FS | 0.164% FS | tt, xin = -0.6 | transistors, integrator1 extracted |
| Weighted-mean error, every corner | at most 3% FS | 0.164% FS | tt, xin = -0.6 | transistors, integrator1 extracted |
| Power at typical | at most 320 uW | 293.8 uW | tt, xin = 0.6 | transistors, integrator1 extracted |
| Start-up after a 20 us supply ramp | at most 8 cycles | 0 cycles | every corner | transistors, integrator1 extracted |
| OTA1 dc loop gain in feedback | at least 60 dB | 66.3 dB | ss_hot | integrator1 extracted |
| OTA1 dc loop gain, drawn core alone | at least 60 dB | 66.3 dB | ss_hot | extracted |
| OTA1 phase margin | at least 60 deg | 65.1 deg | ff_hot | integrator1 extracted |
| OTA1 unity-gain frequency | at least 5 MHz | 5.27 MHz | ff_hot | integrator1 extracted |
| OTA2 dc loop gain in feedback | at least 60 dB | 64.0 dB | ff_hot | schematic |
| OTA2 phase margin | at least 60 deg | 66.2 deg | ff_hot | schematic |
| OTA2 unity-gain frequency | at least 5 MHz | 5.75 MHz | ff_hot | schematic |
| Comparator offset sigma, 30 mismatch samples | at most 15 mV | 2.67 mV | tt | schematic |
| In-band noise, 10 Hz to 1 kHz, estimate | at most 20 uV rms | 13.66 uV rms | ff_hot | integrator1 extracted |
| In-band noise, stretch | at most 12 uV rms | 13.66 uV rms, missed | ff_hot | integrator1 extracted |
| Peak SNDR in 1 kHz | at least 74 dB | 88.4 dB | ff_hot | model |
| Peak SNDR, stretch | at least 80 dB | 88.4 dB | ff_hot | model |
| Model against transistors on the weighted mean | within 1% FS | 0.054% FS | tt, xin = 0 | model and transistors |
| Decimator bench failures | 0 | 0 | one run | Icarus |
| Unknown decimator output bits after reset | 0 | 0 | one run | Icarus |
| Decimator routing violations | 0 | 0 | one run | OpenROAD flow |
| Decimator setup slack, slow and fast, 5% derate | at least 0 ns | 8.85 ns | one run | OpenROAD flow |
| Decimator hold slack, slow and fast, 5% derate | at least 0 ns | 0.146 ns | one run | OpenROAD flow |

The project's own rows hold in the same run. No modulator run has a wrong decision, a late reference-select edge or an output bit that differs from the selection fed back (feedback_mismatches). vout1 stays within 1.059 to 1.196 V over cycles 9 to 200, within 1.018 to 1.293 V through full-scale reversals (steps bench, ss_cold) and within 0.991 to 1.255 V in the model's steps between dc levels (ss_cold). On the drawn core alone the first integrator's input-referred offset at x = 0 lies within -0.825 to +0.512% FS at the mean plus and minus 3 sigma of 100 mismatch samples at tt (limit plus and minus 0.9% FS), and its charge gain is within 0.009% of the extracted Cs/Cr1. The closed latches move by at most 27.6 mV (sr_hold, ss_cold) through a strobe-high phase with the input reversing and vmid kicked. The drawn core is 48,774 um2 with 232 fF of wiring from sum1 to ac ground. The seven planted faults (the strobe moved to phi1, an inverted reset output, the StrongARM without its PMOS pair, OTA2's cascodes too short, the decimator's differentiators a bit short, Cs's plates swapped in the layout and a right-plate switch on phi1d) are each caught. doc/datasheet.rst gives every row with its source and the per-corner tables, which tools/datasheet_tables.py writes into doc/results.rst from the run. signoff/pending lists what is not met or not built: the missed noise stretch row and the second integrator's locked row, which waits for its layout. The range crossings, run once outside CI by `make crossings`, are recorded in doc/crossings.rst.

Simulation time is the tightest budget, so each whole run is compared with that of commit 235d39d on the same machine at the same load. In the run above, .ci/run of 72de4e7 and .ci/run of 235d39d (a clean clone with nothing beside it, so its lock check was N/A) ran together, four cores each. The bench runs took 101.0 CPU minutes against 107.5 for 235d39d (ngspice analysis time of the decks and the CPU time that each command bench prints, faults and both configurations included), a ratio of 0.94 against the budget of 1.2. make check took 1723 s against 1848 s. The twelve modulator runs took 55.0 CPU minutes, the longest 310 s, and the 100 offset1 samples 7.3 CPU minutes. CI prints the CPU time of every bench from the run's logs.

![Modulator at tt, xin = 0.6](doc/modulator_tt.png)

![Model SNDR against amplitude](doc/model_sndr.png)

![integrator1 layout](doc/integrator1_layout.png)

The modulator and model figures are drawn by tools/plot_datasheet.py from that run's bench outputs, and the layout by tools/plot_layout.py from build/integrator1.gds.

## Tools

The project needs these on the machine. `.ci/run` installs the Python packages and checks for the rest.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, one thread a run |
| xschem | netlists the leaf cells from cells/*.sch into build/ |
| Magic, Netgen, KLayout | draw integrator1 from layout/integrator1.tcl, and extraction, LVS and DRC through signoff |
| sky130A PDK at $PDK_ROOT | device models, standard cells and xschem symbols |
| Icarus Verilog 13 | the real-number model and the decimator's testbenches |
| Yosys with read_slang, OpenROAD and the OpenROAD flow scripts at $FLOW_HOME | the decimator from RTL to a routed sky130_fd_sc_hd layout |
| Python 3.11 with numpy and pytest | the measurement package in python/copsig and its tests |

## Use

| Command | What it does |
|---|---|
| `make` | netlists the cells and runs the modulator at tt with xin = 0.6, printing its figures |
| `make check` | runs pytest, draws and extracts integrator1, then `signoff run` on every configuration in signoff/ |
| `make layout`, `make merged` | integrator1's GDS in build/, and its extraction with parallel fingers merged |
| `make crossings` | each block's shortest bench once at the range crossings, written to doc/crossings.rst |
| `make flow` | the decimator through the OpenROAD flow, printing its route violations and slacks |
| `make layout-plot` | redraws doc/integrator1_layout.png |
| `make datasheet-tables RUN="..."` | writes doc/results.rst, the datasheet's tables, from a finished sign-off run in build/signoff |

`signoff sim signoff/copsig.toml BENCH --corner tt` runs one bench at one corner. Figures not yet met, and parts of the specification not built yet, are listed in signoff/pending, which CI prints.

## Contents

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and integrator1, integrator2 and copsig as SPICE |
| layout/ | the Magic script that draws integrator1 |
| benches/ | ngspice decks, their post scripts, and the command benches (model, modulator, noise, decimator, gain1, wiring) |
| model/ | the real-number SystemVerilog model of the loop and its file-driven testbench |
| rtl/ | the sinc3 decimator and its two testbenches |
| flow/ | the decimator's OpenROAD flow script, configuration and constraints |
| python/copsig/ | waveform reading, bitstream mean, noise and spectrum measurements, the ideal loop, unit counts and switch phases from the netlists, and the drawn core's wiring figures |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| tools/ | the merged-finger extraction, the crossings runner, the datasheet and layout plots, and the bench CPU table |
| doc/ | datasheet, design review, design notes and the range crossings |
