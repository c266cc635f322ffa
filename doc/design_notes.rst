Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that the design now carries. Figures are schematic simulations from the named bench and corner, run on the design as it stood when the failure was met, unless the entry names the sign-off run (the sign-off run in .ci/run on a clean clone of commit f848d02, 2026-12-23) or the design as it is now.

Full-scale reversal overran the first integrator's window
----------------------------------------------------------

With 0.25 pF MIM units (Cr1 Vr = 1.25 pC) the ideal loop, with u2 clipped at 7 units, drives u1 to 7.0 units after a reversal from minus to plus full scale (plus 10 cycles, minus 20, plus 20), which is 1.36 V at ss_cold. The worst step pattern between dc levels reaches 7.8 units at that clip and 11.5 units with no clip. The cause is that a second-order single-bit loop at 0.8 of the reference sits near its overload edge, so u1's peak follows the level at which u2 saturates. The unit was first cut to 0.15 pF, on the assumption that OTA2 saturates near 7 units. The steps bench then showed vout2 swinging from 0.16 to 1.66 V at ss_cold (about 16 units) and vout1 reaching 1.329 V. The unit is now 0.11 pF (7.2 by 7.2 um), so one unit of u1 is 0.54 pC, the window holds about 12 units at ss_cold, and in the sign-off run the steps bench gives 1.021 to 1.282 V at ss_cold. Cf1 keeps its 40 MOS units. The cost is kT/C noise, 6.1 uV for Cs and 6.8 uV for Cr1 at tt (noise bench, sign-off run).

OTA1's folding sinks dominated the in-band noise
------------------------------------------------

The first OTA1 had nfet_01v8 sinks of 20/2 (40 um2). Their 1/f noise gave 18.7 uV of the 21.6 uV estimate at tt (noise bench), against the specification's 20 uV. Each sink is now a stack of three 70/2 devices built from the 2/2 bias unit (420 um2 per side), and OTA1's in-band part fell to 6.7 uV at tt.

A long single sink device did not mirror the bias unit
------------------------------------------------------

A sink drawn as one 62/6 device carried 65 uA where 52 uA was meant, because the current per square of a sky130 nfet changes with its length. The sinks are drawn as series stacks of the 2/2 unit that vbn is defined for, so they keep its threshold.

OTA1 fell short of 5 MHz in phi1 at ff_hot
------------------------------------------

OTA1's output branches carried the difference of the sink current and half the tail current, 7 uA of about 50. At ff_hot the vbp and vbn units track apart, the branch fell to 3.7 uA, and the folding pole dropped, so the phi1 unity gain was 4.53 MHz (stability1). The branch was raised and the pair made 780/1.5, which gave 5.05 MHz there; the later retune for every corner stacked the bias cell's vbp sink from the same 2/2 unit as the OTA sinks (see the bias note below). As the design is now, the branch carries 7.9 uA of a 49.8 uA sink at tt and 6.7 uA at ff_hot (operating point of the stability1 deck with the device currents printed, phase 1 at vout1 = 0.95 V), and the sign-off run gives at least 5.41 MHz at every corner.

OTA2's phi1 phase margin was 36 to 45 degrees
---------------------------------------------

In phi1 only Cf2 closes OTA2's loop, with a feedback factor near 0.89 and under 1 pF of load, so the loop crossed at 34 to 51 MHz, above the mirror and folding poles. A permanent output capacitor would have cost phi2 the same factor in bandwidth. Cl2 on a phi1 switch now loads vout2 in phi1 only. It was first 10 MIM units and is now 20, and the sign-off run gives OTA2 at least 62.0 degrees (stability2).

Low-Vt top mirror in triode at ff_hot
-------------------------------------

With pfet_01v8_lvt on top of the OTAs' output branches the mirror gave so little Vsg at ff_hot (0.26 V) that the mirror-side PMOS cascode went into triode (85 mV Vsd). The top devices are regular-Vt pfet_01v8.

Noise bench settled on a false operating point
----------------------------------------------

A capacitor plate that was left floating in the noise bench made ngspice's operating point fail. ngspice then fell back to a transient operating point without an error, in which the dc-holding inductor was no short, and OTA1 sat at 0.09 V. Every plate is now tied and the deck prints vout1 and the summing node at the operating point.

Comparator decisions near threshold at the default tolerance
------------------------------------------------------------

At ngspice's default reltol the simulated StrongARM latch resolved inputs of about 2.8 mV the wrong way, a false dead zone of the simulation. The comparator bench runs at reltol = 1e-4, where the flip lands where the input steps. The modulator bench first kept the default tolerance. It now runs at reltol = 3e-4 with the damped trapezoid (see the entry on the deck's tolerance below), and its wrong_decisions figure still leaves out cycles within 5 mV of the threshold.

StrongARM outputs loaded by the SR latch's state
------------------------------------------------

With the NAND SR latch on the StrongARM's outputs, the load each side saw depended on the stored state, which skewed the decision. Two inverters per side now sit between them.

Kit delay cells too short for the delayed phases
-----------------------------------------------

The kit's clock delay cells gave only about 0.24 ns each at ff, so the phi1d and phi2d fall delay is made by pairs of long-channel inverters (L = 3 um) instead, 5.4 ns at ff_hot and 4.6 ns at ff, -40 C, 1.98 V (clockgen bench).

Bias reference with a zero-current state
----------------------------------------

The first bias cell cascoded its reference diode and its vbp branch with devices whose gates sat on vbnc, while vbnc came from a PMOS source biased by vbp. That loop has a stable state with no current. The modulator benches start from a dc operating point and never saw it, but after a 20 us supply ramp (startup bench) the reference never conducted, vbn rose to 20 V through the ibias source and the bitstream stuck at +1. Both cascodes were removed, so vbn, vbp, vbnc and vbpc follow from ibias in a chain with no loop. The vbp sink is a series stack of 2/2 units, as the OTA sinks are, so the tail currents still track the sinks across corners.

Reference select moved on phi2d's slow falling edge
---------------------------------------------------

The first dacdrv latched D in a latch transparent while phi2d was low, and gated the selects with phi2d itself. phi2d's falling edge is slow under its load, so the latch opened at its own threshold while the gates still passed phi2d, and a new decision reached a select line 1 to 2 ns before phi2d fell past vdd/2, in about every cycle in which D changed (modulator bench, select_changes up to 168 of 200 cycles at tt). The latch is now transparent during phi1 only, which begins after phi2d has fallen and ends before phi2d rises.

Comparator latch flipped on long time steps
-------------------------------------------

At ngspice's default reltol the latched StrongARM sometimes swapped state in a single 0.8 ns time step in the middle of its evaluation phase, with its clock and supplies steady, and the bit changed 983 ns after the decision (modulator bench at ss_hot, 24 of 200 cycles wrong). The same 8 cycles at reltol = 1e-4, or with a 2 ns maximum step, showed no swap, so it is a numerical effect and not the circuit's. The comparator, latches and clockgen decks run at reltol = 1e-4. The modulator, steps and startup decks ran at 1e-4 at first (14.8 minutes for the modulator run at ss_hot, xin = -0.6) and now run at 3e-4 with the damped trapezoid (the entry on the deck's tolerance below).

Simulation cost of the modulator run
------------------------------------

A 200-cycle modulator run at tt took 917 s in the first sign-off run (2,885 equations, 148,538 accepted and 43,058 rejected time points at gear, reltol = 1e-4). Each BSIM4 device of the kit carries about five internal nodes, so the device count sets the matrix size, and the kit's high-drive clock cells carry one device for every finger. The levers were tried one at a time on the modulator at tt, xin = 0.6, each run on its own copy of the project while other simulations shared the machine, so the seconds below are inflated by that load and the time points are the steadier figure.

.. list-table::
   :header-rows: 1

   * - Change
     - Equations
     - Accepted / rejected points
     - Analysis time
     - Outcome
   * - phase, select and reset drivers as one multi-finger device pair each, in place of clkinv_8, clkinv_4 and inv_8
     - 1,865
     - 154,188 / 47,532
     - 655 s
     - kept; same figures
   * - as above, ngspice's default reltol
     - 1,865
     - 81,390 / 19,187
     - 364 s
     - rejected: 9 reference-select edges while phi2d was high, the dacdrv latch flipping on a long step
   * - default reltol, chgtol = 1e-16
     - 1,865
     - 164,168 / 51,509
     - 905 s
     - rejected: slower
   * - gear, reltol = 3e-4
     - 1,865
     - 116,710 / 33,426
     - 773 s
     - correct, slower than the kept setting
   * - default reltol, time points every 0.25 ns for 15 ns around each strobe
     - 1,865
     - 128,513 / 14,529
     - 481 s
     - correct, but the forced points gave one repeated time value in the written waveform
   * - trapezoidal, default reltol, the same forced points
     - 1,865
     - 112,778 / 5,417
     - 369 s
     - rejected: 4 wrong decisions and 3.9% FS mean error
   * - trapezoidal, reltol = 3e-4
     - 1,865
     - 86,502 / 21,599
     - 392 s
     - correct
   * - trapezoidal, reltol = 3e-4, maximum step 20 ns
     - 1,865
     - 67,862 / 21,938
     - 311 s
     - kept for the modulator, steps and startup decks

The comparator's preamplifier loads were res_xhigh_po and are now res_high_po (see below), and the decks save only the vectors that their post scripts read.

Comparator loads lost their temperature coefficient
---------------------------------------------------

The preamplifier loads were res_xhigh_po, whose temperature coefficient ngspice drops, so the cold and hot corners ran with the 27 C value. They are now res_high_po_0p35 of L = 221 um, 220.8 kohm at tt against 221.1 kohm before, whose model carries tc1 and tc2. The comparator bench prints the loads' own share of the preamplifier's output noise from 1 kHz to 100 MHz (0.65 mV rms at tt), found by running .noise with and without their noise, and the row comparator_load_noise holds it above 0.1 mV.

Drawn wiring cut OTA1's unity-gain frequency
--------------------------------------------

The first layout of integrator1 put about 0.87 pF of wiring on sum1 (0.61 pF of it to ac ground and the rest to cf1_g), against the 120 fF estimated for the schematic, and 0.87 pF on the vout1 and cf1_g tracks together (integrator1.wiring_fF is 4.9 pF). With the drawn core OTA1's loop crossed at 4.92 MHz at ss_hot and ff_hot (stability1, merged extraction), below the specification's 5 MHz. OTA1's tail and sinks were widened together by about 10% (tail 21 units, sinks 39 units each), which keeps every current density and so every bias voltage. The drawn core now gives 5.33 MHz at ss_hot and 5.37 MHz at ff_hot, and OTA1's current rises by about 9 uA. The compact drawing (below) took the widening back out.

Right-plate switches set the first integrator's offset
------------------------------------------------------

With Cs and Cr1's right plates switched by tg_m gates, the first integrator lost 0.0048 Cr1 Vr every cycle at x = 0 (offset1 bench at tt, -0.60% FS), the shift of the bitstream mean that the nominal modulator runs show at every input. With charge-free switches in their place the error fell to +0.0005, so it is charge injection. At vg = 0.25 V only the NMOS half of each gate conducts, and its channel charge splits unevenly between the floating right plate and the held summing node, so the half-size dummy does not cancel it. Both right-plate switches are now tg_s (a quarter of the width), which still settle the 2 pF plates in a few ns, and the error is -0.0022 Cr1 Vr (-0.27% FS) at tt and -0.0004 (-0.05% FS) at ff_hot on the drawn core.

Cl2's switch had a dead zone near mid-supply
--------------------------------------------

Cl2 joined vout2 through a tg_m transmission gate, which at 1.62 V and -40 C has 43 to 76 kohm for vout2 near 0.9 V, so OTA2's phi1 phase margin fell to 45 degrees there at ss_cold while stability2, which sampled only three output levels, printed 62.6. Cl2's top plate now sits on vout2 and its grounded plate is switched to vss by an nfet_01v8 (W = 10 um, L = 0.15 um) with full gate drive. The gate's resistance had been giving phase lead, so with the NMOS alone the phi1 margin fell to 51 degrees at ff_hot. A res_high_po of about 4 kohm in series with the NMOS restores a zero near 18 MHz. stability2 now sweeps vout2 over vmid plus and minus 0.15 V in 25 mV steps, which covers the vout2 range of every modulator run, and gives at least 66 degrees at every corner.

OTA2's gain at the fast, hot, low-supply crossing
-------------------------------------------------

At ff, 85 C, 1.62 V OTA2's dc loop gain was 59.5 dB at vout2 = 0.585 V in phi2, and its phi2 unity gain fell to 4.97 MHz once the gain was raised. The NMOS cascodes are now 21/3 (from 14/2) and the PMOS cascodes 80/2 (from 40/1), and the tail and sinks carry one more unit each (8 and 16 units), which keeps the output branch near 4.9 uA. The crossing gives 63.5 dB and 5.59 MHz over the modulator's output range (stability2 at ff_hot with vdd = 1.62 V, schematic, confirmed by the sign-off run of e13947c), and it is kept as the row loop_gain_ota2_low_supply. Below about 0.56 V the NMOS cascode runs short of Vds and the gain falls, a level that no modulator run reaches.

OTA1's mirror and sink margins
------------------------------

OTA1's top mirror had 0.17 V of Vsd at ss_cold. Raising vbnc to give the sinks more room raises OTA2's folding node by the same amount, since the bias cell feeds both, and 30 mV cost OTA2 its gain below 0.7 V at the low-supply crossing, so the bias was left as it is. The full-context stability1 bench prints the least Vds - Vdsat of the top mirror and the sink stacks over the output window, taking each stack as one long device and by its top device, because the lower two devices of each stack share its gate and run in triode by design. The least is 56 mV, at ss_cold, in the sign-off run in .ci/run on a clean clone of commit e13947c (integrator1 extracted), held above 50 mV by the row mirror_margin.

dacdrv latch came out of the operating point metastable
-------------------------------------------------------

In one modulator run (tt, xin = -0.6, integrator1 extracted, a clean-clone sign-off run of commit 440cb09) select_changes was 1. The dc operating point had left the dacdrv latch's output dl at 1.146 V, between its stable states, and it resolved on the first strobe while phi2d was high, during reset. A rerun of the first two cycles with dl and phi1 saved showed it. The latch holds d through phi2, so a real latch powers up in one state and the startup bench, which ramps the supply, never saw this. The modulator and steps decks now start dl at 0, d's level at the operating point, with .ic, and the next clean-clone run (commit e13947c) gave no late select edge in any run. Both latches now have a reset instead (next note).

Decision latches without a reset
--------------------------------

In the design review's modulator runs at inputs that no row uses (tt, xin = 0.95 and -1.1) select_changes was 1. selp rose 0.3 ns into the run, during reset, out of the .ic that started dl at 0. The same run at xin = 0.95 on commit 8e3100d gave 0 here (signoff sim, integrator1 extracted), so the edge comes and goes with the operating point that the solver reaches. The cause is that neither the comparator's SR latch nor the dacdrv latch had a reset, so the state that each took while rst was high depended on the operating point and the input. Both are now cleared by rstob from the clock generator, the signal that holds the integrators in reset, and the .ic lines are gone from the modulator and steps decks.

In the SR latch the gate that drives qb is a nand3_1 with rstob on its third input, and the second inverter of the set side is a nand2_1 gated by rstob. While rst is high, q is low and qb high, and the set input stays inactive whatever the StrongARM decides on the strobes that keep running through reset, so set and reset are never asserted together. The dacdrv latch is a dlrbp_1 with RESET_B on rstob, which holds dl low and dlb high. rst falls while the strobe is low, so the StrongARM is precharged and neither input of the SR latch is asserted at the release. select_changes and wrong_decisions now count from rst's fall.

The modulator bench at tt (signoff sim, integrator1 extracted, commit 5f3054a) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - xin = 0.95
     - xin = -0.6
   * - mean_error_pct (% FS)
     - 0.310
     - 0.272
   * - power_uw
     - 314.3
     - 314.2
   * - wrong_decisions
     - 0
     - 0
   * - select_changes
     - 0
     - 0
   * - vout1_min_v, vout1_max_v
     - 1.065, 1.194
     - 1.071, 1.180
   * - vout2_min_v, vout2_max_v
     - 0.845, 1.103
     - 0.794, 0.966
   * - model_difference_pct (% FS)
     - 0.081
     - 0.054

In both runs selp stays low through reset and seln follows phi2d, as dlb high selects, so no select edge would have counted even from the start of the run.

Hold of the closed decision latches
-----------------------------------

In the design review's tolerance runs of the modulator deck under gear at reltol = 1e-3, dl changed 4.3 ns after d moved while phi1, the latch's gate, was at 0 V and phi2d was still high, so a select line rose while the references were connected. The latches bench shows how far each closed latch moves. It holds the dacdrv latch with phi1 low and phi2d high while d toggles every 100 ns, and the SR latch with the strobe low while the comparator input steps between vmid - 0.75 V and vmid + 0.75 V, past vout2's range in the modulator runs (0.79 to 1.10 V at tt). Every input moves with 2 ns edges through 100 ohm, each latch is held once in each state, and the deck runs at reltol = 1e-4 with KLU. The figures are the largest distances from the held rail, of the dlrbp_1's storage nodes (a_560_47# and a_711_307#) and of dl and dlb for dacdrv_hold_mv, and of the set and reset inputs (setn, resn) and q and qb for sr_hold_mv.

.. list-table::
   :header-rows: 1

   * - Corner
     - dacdrv storage nodes (mV)
     - dl, dlb (mV)
     - SR set and reset inputs (mV)
     - q, qb (mV)
   * - tt
     - 0.82
     - 2.35
     - 0.047
     - 0.061
   * - ss_cold
     - 0.36
     - 2.79
     - 0.019
     - 0.051
   * - ss_hot
     - 0.95
     - 2.31
     - 0.050
     - 0.071
   * - ff_hot
     - 1.10
     - 2.30
     - 0.025
     - 0.022

These are from the latches bench by signoff sim at commit 667d618. A copy of the deck under gear at reltol = 1e-3 at tt gave 0.96 mV on the storage nodes and 2.05 mV on dl and dlb, and 7.30 and 2.08 mV with the modulator deck's 20 ns maximum time step. The SR latch moved by less than 0.01 mV in both. The dlxbp_1 that dacdrv held before its reset gave the same within 0.2 mV in the same deck (0.81 and 2.34 mV at tt, 1.07 and 2.30 mV at ff_hot, 7.30 mV on the storage nodes under gear at 1e-3 with the 20 ns step). The largest move is under 8 mV against a switching threshold of at least 0.81 V, so neither latch is near losing its state at any corner, and the select edge under gear at 1e-3 is an error of that tolerance rather than a hold margin. The cells are unchanged, and the rows dacdrv_hold and sr_hold hold both figures at or below 100 mV.

Comparator and clock generator benches with their real neighbours
-----------------------------------------------------------------

The comparator bench drove its strobe with ideal 0.3 ns edges, loaded q and qb with 5 fF and took its bias from a bench diode. The clockgen bench drove rst with no source impedance and loaded each phase with 1 pF, the strobe with 0.1 pF and the reset outputs with 2 pF. In the comparator bench the strobe now comes through 100 ohm with 2 ns edges, the bias from the bias cell on the 5 uA reference, and q drives the output buffer (buf_2 with 20 fF) and dacdrv's D input, as in copsig, where qb drives nothing. In the clockgen bench clk and rst come through 100 ohm with 2 ns edges, and each output drives what it drives in the modulator, with the switches' terminals held at the levels that they pass through 1 kohm:

.. list-table::
   :header-rows: 1

   * - Line
     - Loads
   * - phi1, phi1b
     - tg_s (first integrator, right plate to vg), tg_m (second integrator, right plate to vg), and on phi1 alone Cl2's NMOS and dacdrv's latch gate
   * - phi1d, phi1db
     - three tg_l (Cs to vin, Cr1 to vmid, Cin2 to vout1) and one tg_m (Cr2 to vmid)
   * - phi2, phi2b
     - tg_s (first integrator, right plate to sum1) and tg_m (second integrator, right plate to sum2)
   * - phi2d, phi2db
     - two tg_l (Cs to vmid, Cin2 to vcap), and on phi2d dacdrv's select gates
   * - strobe
     - the comparator's clock input
   * - rsto, rstob
     - each integrator's reset switches (tg_m on the output, tg_s on the summing node), and on rstob the comparator's and dacdrv's resets

Every phase line also carries copsig's 150 fF wire estimate. The loads run from their own supply, so clock_current_ua is the clock generator's own current.

With the 2 ns strobe edge under trapezoidal integration at the deck's 0.2 ns maximum step, the StrongARM decided the opposite of its previous decision on every strobe for plus and minus 5 mV inputs at tt, and decided each one correctly at a 5 ps step. Under gear it decided correctly, but the ramp at a 1 ns step read the offset 0.8 mV off at ff_hot. The strobe is therefore a piecewise-linear source with corners every 0.5 ns along each edge, which hold the time step short while the latch regenerates, and the deck runs under gear. The offset then reads within 0.0002 mV of zero at every corner, and a run takes about 30 s.

overlap_ns was taken between the 50% points of phi1d and phi2d, so two edges that cross each other near mid-supply, or a complement line that lags its phase, could still read 0 while both sets of switches conduct. It is now taken from the ending phase's 10% point (90% on its complement line) to the next phase's 10% point (90% on its complement), on both edges, and delayed_gap_ns prints the same interval with its sign. With the non-overlap feedback of both phases tied off in a copy of clockgen, overlap_ns read 6.9 ns at tt. The row clock_overlap holds it at 0.

The figures below are from signoff sim at commit df2a2fb (clockgen) and c55fb5a (comparator). The comparator offset sigma of 30 mismatch samples at tt is 2.65 mV (samples from -5.80 to +4.60 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - gap_ns
     - delay_ns
     - strobe_lead_ns
     - reset_lag_ns
     - phi1_pulses
     - overlap_ns
     - delayed_gap_ns
     - decide_ns
     - load_noise_mv
   * - tt
     - 9.44
     - 6.80
     - 9.52
     - 0.51
     - 4
     - 0
     - 2.36
     - 0.31
     - 0.65
   * - ss_cold
     - 14.37
     - 10.20
     - 14.33
     - 0.84
     - 4
     - 0
     - 3.70
     - 0.66
     - 0.56
   * - ss_hot
     - 13.83
     - 9.95
     - 13.89
     - 0.70
     - 4
     - 0
     - 3.48
     - 0.59
     - 0.72
   * - ff_hot
     - 7.40
     - 5.38
     - 7.44
     - 0.27
     - 4
     - 0
     - 1.69
     - 0.19
     - 0.72

Against the 1 pF stand-ins (clockgen at tt, commit 8e3100d) the gap fell from 10.52 to 9.44 ns, the strobe lead from 9.83 to 9.52 ns and the reset lag from 1.44 to 0.51 ns, and the clock generator's current from 7.9 to 1.8 uA. The planted faults strobe_on_phi1 and reset_polarity still apply to clockgen.sch, and on copies with each applied the clockgen bench at tt gave strobe_lead_ns = -0.06 and reset_lag_ns = 8299, each failing its row.

The model's block decks in one ngspice process
----------------------------------------------

The model bench and the modulator bench load each block circuit in turn into one ngspice process (benches/blocks.py), so that a corner's parameters cost one process. Three things failed on the way. The noise deck selected its spectra by plot name (noise1, noise3), and with other circuits run first in the process the plots were numbered differently (model bench at tt by signoff sim, which stopped with no such plot), so the deck now takes the plot before the current one. The comparators and OTA1 copies first shared one circuit, and with the kit's mismatch switched on the transient stopped at 0.3 ps with a time step too small on the bias cell's vbnc, so the OTA1 copies (operating point only) and the comparators (transient) are now separate circuits. The transistor run written by wrdata without ngspice's ten-digit setting repeated time points (modulator bench at tt, xin = -0.6, by signoff sim), which the waveform reader refuses, so every process that the benches start reads the same .spiceinit lines as signoff's own runs.

Comparator offsets for the model
--------------------------------

The comparator bench ramps its input up and down over 250 strobes. Thirty mismatched comparators in one deck with a ramp of 0.5 mV a strobe took 232 s of CPU at tt (the mismatch circuit alone in ngspice, schematic, seed 1), against a budget of 3 minutes for the whole model bench at one corner. The bench now finds each comparator's offset by successive approximation, six short transients from a fresh operating point with one strobe each, to 0.5 mV over plus and minus 16 mV, which took 22 s in the same setting. The two gave the same offset for the instance checked (5.25 mV). In the sign-off run in .ci/run on a clean clone of commit 855fedc the 30 offsets have a sigma of 2.6 mV at tt, against 3.29 mV from the comparator bench's 30 separate samples in that run.

OTA output limits for the model
-------------------------------

An operating point of OTA1 or OTA2 with its input driven 50 mV apart gave an output at the rail (1.8 V at tt, the first model bench run by signoff sim, schematic OTAs), because the output branch carries no load current there. The model's output limits are instead the levels on either side of the operating level where the open-loop gain falls to 10, from an ac analysis at each output level in 50 mV steps. Down to that gain an integrator still passes about 80% of each step, so the loop keeps integrating almost to the rails, as the steps bench shows vout2 doing.

Step of vout1 per unit
----------------------

The charge deck's vout1 steps by 13.76 mV per unit of Cr1 Vr at tt on the one-row drawing (model bench in the sign-off run in .ci/run on a clean clone of commit 855fedc), where Cr1 Vr divided by Cf1 from the 100 kHz small-signal values gives 13.13 mV. The 5% comes from the extraction. Magic counts the metal of rp1 that lies over the MIM bottom plates as capacitance to them, while in silicon the top plate, which is rp1 itself, screens them. On the compact drawing that is 47.4 fF to csb and 58.5 fF to crb, 5.5% and 5.4% of Cs and Cr1, and the offset1 bench at tt steps by 13.81 mV on the extraction against 13.16 mV on the schematic (signoff sim, commit aeb5bdb). The ratio of Cs to Cr1 moves by only 0.07%, so the mean is not moved, and the gain1 bench takes its reference ratio from the extraction (next entry). The figures stay as extracted, and the model takes the step from the transient, because vout1's range is what the model's step rows judge.

Reference ratio of gain1
------------------------

The gain1 row judges the first integrator's charge gain against Cs/Cr1 as the simulated netlist holds it. Each capacitor is the sum of its MIM units, whose capacitance an ac run of one unit gives at the corner's models, and of the extracted wiring between its two plates. The bench prints the ratio of the unit counts (0.8) beside it. Against the unit counts the row read +0.064% at tt (signoff sim, commit 4a54b32), nearly all of it the wiring that Magic puts between rp1 and the bottom plates, so a charge gain 0.15% low would have read about -0.09% and passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs/Cr1 extracted
     - gain1 (%)
     - right_plate_on_phi1d (%)
   * - tt
     - 0.80055
     - -0.0053
     - +0.525
   * - ss_cold
     - 0.80049
     - -0.0088
     - +0.207
   * - ss_hot
     - 0.80049
     - -0.0057
     - +0.217
   * - ff_hot
     - 0.80063
     - -0.0034
     - +0.810

The figures come from the signoff run of commit b9c961c, the fault's from its faults check. The ratio differs between corners because the wiring does not scale with the MIM's corner capacitance. A missing or extra unit moves the extracted ratio with the charge, so it is for LVS to catch and not for this row.

The first integrator's charge error followed the selection pattern
------------------------------------------------------------------

The charge deck first drove each copy of integrator1 with selections alternating every cycle, as the offset1 bench does. It gave -0.0000, -0.0018 and -0.0036 Cr1 Vr per cycle at x = -0.6, 0 and 0.6 (tt, integrator1 extracted), and the model then differed from the transistors by 0.30% FS at xin = -0.6 (modulator bench at tt by signoff sim), where the transistor run's mean sat 0.0022 below the ideal. The error depends on the pattern of selections and not only on x, because each reference switch injects its own charge. Each copy is now driven with the selections that the ideal loop makes at its input, one shared step is fitted to all three copies, and the error is -0.0018 to -0.0019 at all three inputs. Against the same transistor run the difference fell to 0.05% FS, and the sign-off run of 855fedc gives 0.027 to 0.107% FS over every corner and input.

Compact first integrator
------------------------

The one-row drawing (2.65 by 0.19 mm) is replaced by one block of 289 by 169 um, drawn by layout/integrator1.tcl. OTA1 is back at its size before the one-row drawing (tail 19 units, sinks 35 units a device, pair 780/1.5 in 40 fingers so that each device splits into four equal parts). Six things failed on the way, each found by DRC, LVS or the wiring bench on the drawing of the time:

- The kit's guard-ring tap contacts clashed where two ring sides meet and where two device cells abut. Each cell now keeps the contacts of one side, and the pieces are joined by metal1 of the script's own.
- Two pfet wells 0.7 um apart broke the n-well spacing rule. The tail's ring now lies on the pair's, so that the wells merge.
- With taps beside the gate contacts of mos_array1, vout1 and cf1_g carried 495 fF against the 450 fF bound. The array's rows now pair gate contact with gate contact and share one tap row between pairs, which took about 75 fF off cf1_g.
- Painting Magic's fillblock layer was ignored without an error, because the kit's tech file locks it. The script unlocks it first.
- Magic's DRC of the GDS with the fill block wants via1 metal past the cut on every side that meets the block (1,983 and 114 errors) and reported metal3 spacing at the block's edges. Every via1 pad is now wider, and the block's edges moved.
- Magic reads the fill block back as obstruction on every metal plane and then shields the planes from each other with it, so the extraction of the GDS with the block had 2,119 fF of wiring and 103 fF on sum1, against 2,709 and 232 fF without it. The script writes build/integrator1_bare.gds before it paints the block, and `make merged` extracts that copy, while DRC and LVS check the GDS with the block.

Merged extraction put a net's junction on one finger
----------------------------------------------------

For a finger whose drain and source are one net, Magic wrote the whole net's junction on that finger: 294 um2 on the pair's source node cs through a dummy, and 1.5 times the real figure on Cf1's channel. tools/merge_fingers.py now gives such a finger its drain area for its source as well, and two tests in tests/test_merge_fingers.py hold it.

Right plate coupled to the phase lines
--------------------------------------

On the first compact drawing the offset1 row missed: the mean plus and minus 3 sigma of its 30 mismatch samples at tt read -1.052 to +0.496% FS against plus and minus 0.9% FS, with the nominal offset at -0.205% FS (signoff sim, the drawing as merged at commit 17d5f77). The schematic gives -0.118% FS nominal. Removing capacitors from a copy of the merged extraction showed where the difference came from. Without rp1's 0.54 fF to the four right-plate phases (0.253 fF to phi2, 0.076 to phi2b, 0.099 to phi1, 0.111 to phi1b) the offset was -0.139% FS, and each femtofarad to one line moved it by about 0.35% FS, with opposite signs for a line and its complement. rp1 floats between the opening of its phi1 switch and the closing of its phi2 switch, so a phase edge in that time leaves charge on it. rp1's metal2 ran under the enable lines of its tg_s row, nearer to phi2's line than to phi2b's. Three attempts followed, each run at tt with the fixed seeds that signoff run uses and with four other sets of seeds (signoff sim --seed 1 to 4):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Nominal (% FS)
     - 3 sigma bound, signoff's seeds (% FS)
     - Other seeds (% FS)
   * - OTA1 back at its size, first compact drawing (17d5f77)
     - -0.205
     - -1.052
     - -0.953 (seed 2, on the helper's copy of the same drawing)
   * - vss shield on metal2 between rp1 and the enable lines (a37848a)
     - -0.146
     - -0.993
     - -0.758, -0.894, -0.606, -0.935
   * - tg_s at 0.84 um, the narrowest nfet whose half-size dummy the kit allows (aeb5bdb)
     - -0.126
     - -0.849
     - -0.678, -0.623

The shield brought rp1's couplings to 0.073 fF (phi2) against 0.072 fF (phi2b) and 0.094 against 0.109 fF for phi1 and phi1b, and the row rp1_clock_balance holds the summed difference at or below 0.05 fF. The narrower switch takes a sixth off the channel charge that the right-plate switches leave each cycle, which moved the nominal offset by only 0.02% FS (-0.146 to -0.126% FS), and its own mismatch accounts for about 0.002% FS. The bound's move from -0.993 to -0.849% FS with signoff's seeds therefore came from the draw and not from the switch. Over the sets of seeds tried, the 30-sample bound lay between -0.61 and -0.99% FS, because the sigma of 30 samples itself varies by about 13%, so a verdict on 30 samples is set by the draw. The row is now judged on 100 samples. They gave a mean of -0.156% FS, a sigma of 0.223% FS and a bound of -0.825 to +0.512% FS against plus and minus 0.9% FS (signoff run, commit b9c961c). The 100 runs took 644 s of analysis time in ngspice, at most 10.2 s each. The mean is the right-plate switches' charge and does not depend on the draw. A dc Monte Carlo of OTA1 alone over 120 seeds, run once outside the benches, gave an input offset sigma of 0.42 mV, most of it from the pair, which may not grow. Chopping OTA1 is the remedy that the chopped mode brings.

Loop sign read at 1 Hz
----------------------

The first form of the loop-sign figure was the phase of T at 1 Hz, the frequency at which loop_gain_db is read. At tt, stability2 gave 33 to 38 degrees (signoff sim, commit b97db88), and at ff_hot 50 to 59 degrees (commit 45b4f04), although both loops are in negative feedback. Leakage of the switches on the summing node gives the feedback network a pole near 1 Hz, so T turns towards 90 degrees below it. The figure lf_phase_deg is now the phase at 100 Hz, above that corner and below the dominant pole. It reads -6.2 to -1.6 degrees over the corners checked (stability1 on the drawn core at ff_hot and ss_cold, stability2 at ff_hot, commit 1ced89a), and the loop-sign rows hold it within plus and minus 45 degrees, which an inverted loop, near 180 degrees, cannot meet.

Right-plate switch on the delayed phase
---------------------------------------

A copy of the one-row drawing with the vg switch of rp1 gated by phi1d and phi1db, in its schematic and its layout alike, passed LVS and moved offset1 at tt only from -0.231 to -0.202% FS, but gain1 read +0.433% at tt and +0.163% at ss_cold against plus and minus 0.1% (signoff sim, commit 2c18d48). On the compact drawing the same slip gave +0.660, +0.302, +0.318 and +0.975% at tt, ss_cold, ss_hot and ff_hot, with DRC and LVS clean (commit b581ae9). It is the planted fault right_plate_on_phi1d.

Tolerance of the modulator deck
-------------------------------

The modulator deck runs trapezoidal integration at reltol = 3e-4 with KLU and a 20 ns step limit. At ngspice's default of 1e-3 the same deck gave 12.99% FS and 24 wrong decisions at tt, xin = 0.6 (trapezoidal), and under gear late reference-select edges, where the latches bench shows that the closed latches hold (the entry above), so 1e-3 is an error of the simulation and not of the circuit. The deck was run at 3e-4 and at 1e-4 at tt and ss_cold with xin = 0.6, each with signoff sim on a copy of the project that differed only in the deck's reltol:

.. list-table::
   :header-rows: 1

   * - Corner, design
     - reltol
     - mean_error_pct (% FS)
     - wrong_decisions
     - select_changes
     - Time points
     - cpu_s
   * - tt, commit 92b6d55
     - 3e-4
     - 0.131
     - 0
     - 0
     - 90,519
     - 308
   * - tt, commit 92b6d55
     - 1e-4
     - 0.131
     - 0
     - 0
     - 136,024
     - 395
   * - ss_cold, commit 92b6d55
     - 3e-4
     - 0.104
     - 0
     - 0
     - 89,736
     - 309
   * - ss_cold, commit 92b6d55
     - 1e-4
     - 0.104
     - 0
     - 0
     - 143,237
     - 446
   * - tt, one-row drawing, commit ecff494
     - 3e-4
     - 0.319
     - 0
     - 0
     - not kept
     - 285
   * - tt, one-row drawing, commit ecff494
     - 1e-4
     - 0.292
     - 0
     - 0
     - not kept
     - 384
   * - ss_cold, one-row drawing, commit ecff494
     - 3e-4
     - 0.265
     - 0
     - 0
     - not kept
     - 297
   * - ss_cold, one-row drawing, commit ecff494
     - 1e-4
     - 0.265
     - 0
     - 0
     - not kept
     - 411

On commit 92b6d55, 8 of the 200 bits differ between the two tolerances at tt and none at ss_cold, and the weighted means agree. On the one-row drawing they differed by one step of the 200-cycle mean (0.027% FS) at tt. The four runs of each commit ran together on the same machine, so their CPU times compare with each other only. 3e-4 is kept, at two thirds of the CPU of 1e-4. These runs used the undamped trapezoid, which the modulator deck has since left (below).

With the damped trapezoid (xmu = 0.45) that the deck now runs, the same comparison was made at tt and ss_hot with xin = 0.6 on commit 460e79d, each run with signoff sim on a copy of the project that differed only in the deck's reltol. The four runs shared the machine with other simulations, so their CPU times compare with each other only.

.. list-table::
   :header-rows: 1

   * - Corner
     - reltol
     - mean_error_pct (% FS)
     - wrong_decisions
     - select_changes
     - feedback_mismatches
     - Time points
     - cpu_s
   * - tt
     - 3e-4
     - 0.131
     - 0
     - 0
     - 0
     - 89,136
     - 385
   * - tt
     - 1e-4
     - 0.131
     - 0
     - 0
     - 0
     - 134,896
     - 519
   * - ss_hot
     - 3e-4
     - 0.030
     - 0
     - 0
     - 0
     - 86,457
     - 367
   * - ss_hot
     - 1e-4
     - 0.030
     - 0
     - 0
     - 0
     - 133,941
     - 516

All 200 bits are equal between the two tolerances at both corners.

Latched StrongARM swapped by the undamped trapezoid
---------------------------------------------------

With tg_s at 0.84 um the modulator at ss_hot, xin = 0.6, read a mean error of 2.06% FS with one wrong decision (the sign-off run in .ci/run on a clean clone of commit 1cee9ff, and the same in that of aeb5bdb). In cycle 123 vout2 sat 31.8 mV above vmid, the StrongARM decided for it, and 983 ns later, 7 ns after clk fell and with the strobe still high, its outputs swapped in one 0.85 ns time step that followed steps of 0.7, 1.5 and 2.1 ns. The inputs, the supplies and the preamplifier's 285 mV output did not move, so it is the swap of the entry on long time steps above, an error of the solver in a latched state and not of the circuit, which the new trajectory reached once. The same run without the swap came from each of three changes made alone: a 10 ns step limit (104,347 time points, 275 s), reltol = 2e-4 (106,961 points, 297 s) and the trapezoid damped by xmu = 0.45 (86,943 points, 230 s), all three with a mean error of 0.030% FS and no wrong decision (signoff sim, the three run together on commit 1cee9ff). The modulator, steps and startup decks now run the damped trapezoid.

The swap came after the dacdrv latch had closed on cycle 123's decision at phi1's fall, so the references of cycle 123 were selected by the right decision and the loop never saw the flipped value. Only the output bit, then buffered from the SR latch, was wrong. One bit of triangular weight 78 in 9312 moves the mean by 1.25 x 2 x 78 / 9312 = 2.09% FS, which is the error less the clean run's 0.03% FS, so the case was a wrong output bit and not a wrong decision of the loop. bit is now buffered from the dacdrv latch (dl), and the modulator bench counts feedback_mismatches, the cycles whose bit differs from the selection applied in that cycle's phi2d. On copies of commit 460e79d with the undamped trapezoid at ss_hot, xin = 0.6 (signoff sim), bit taken from the SR latch as before read 2.064% FS, one wrong decision and one feedback mismatch, all in cycle 123. bit taken from dl read 0.030% FS with none of either. The undamped run's bits differ from the damped run's in 12 of the cycles from 174 on, with the same weighted mean.

Noise band past a rounded sweep end
-----------------------------------

With fifteen digits in the model bench's ngspice process, the noise spectrum's last frequency came out as 9.999999999999892e8 Hz, and the integration to 1 GHz refused the band (model bench at every corner, the sign-off run of 1cee9ff). integrate_density now allows the band's ends to pass the record's ends by one part in 1e9, and clips them there.

Decimator sampled bit while its latch was open
----------------------------------------------

The decimator took bit on clk's falling edge, which suited a bit buffered from the comparator's SR latch. bit now comes from the dacdrv latch, which is transparent while phi1 is high. phi1 is derived from clk through the clock generator's inverter, NOR gate and output driver, so it falls a few gate delays after clk and the latch is still open at clk's fall. The input register now takes bit on clk's rising edge, where the latch has been closed through the whole of phi2 and stays closed until phi1 rises, at least the 5 ns non-overlap gap later. The bit taken on rise k is the decision that selected the references in cycle k-1, so every word weighs bits one modulator cycle older than before. flow/constraint.sdc gives bit_in a least input delay of 5 ns against that rise. Both testbenches change bit 5 ns after clk rises, as the latch does at the earliest, and with the falling-edge register put back under the self-checking testbench it reports 205 of 318 words wrong.

On commit 2c59e25 (signoff sim) the decimator bench gives 0 failures and 0 unknown output bits after reset. The flow gives no routing violation, 8.85 ns of setup slack and 0.146 ns of hold slack (removal at the fast corner). bit_in's own paths have 5.05 ns of hold slack at the fast corner and 1,561.6 ns of setup slack at the slow one.

Reset released with the strobe high
-----------------------------------

rst reaches the latches and the integrators' reset switches without a clock edge (reset_release, 0.9 ns at ss_cold), so it may fall in either half of the clock. Every bench releases it while clk is low. A copy of commit 460e79d with rst falling 0.25 of a period after clk's rise, with the strobe high and the StrongARM latched on the vout2 that reset had left at vmid, was run at tt with xin = 0.6 (signoff sim). After the release q and dl stayed within 8 mV of 0 V, so the first bit was a clean -1, equal to the selection applied in that cycle's phi2d, and the second strobe decided +1 on 46.8 mV. The run read 0.104% FS, no wrong decision, no select change and no feedback mismatch. A release in the few ns after clk's rise, while the strobe rises and the comparator resolves, would let the SR latch take a decision that is still moving, so the datasheet keeps rst's fall out of the 20 ns after clk's rise (the strobe rises 2.1 ns after clk at ss_cold in the clockgen bench, and the comparator decides within the 4 ns of row comparator_decision).

Hold of the latched StrongARM through phi1
------------------------------------------

The latches bench held the comparator's SR latch only while the strobe was low, when the precharge devices hold outa and outb at vdd, so set and reset stayed inactive whatever the StrongARM did. With the StrongARM's cross-coupled PMOS pair (M9, M10) removed, sr_hold_mv still read 0.061 mV at tt in the design review. In copsig the strobe is high for all of phi1, and inside that phase phi1d's rise kicks vmid and vout2 moves. The modulator bench at xin = 0.6 (signoff sim at ss_cold and ff_hot, with phi1d saved in a copy of the deck) gave the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Strobe high (ns)
     - Largest vout2 move, strobe high (mV)
     - vmid kick at phi1d's rise, down and up (mV)
     - Kick beyond 10 mV (ns)
   * - ss_cold
     - 991
     - 56.1
     - 345, 230
     - 25
   * - ff_hot
     - 984
     - 50.9
     - 359, 349
     - 10

The bench now also holds the comparator with the strobe high for 980 ns, once in each decided state. It decides on a 10 mV input, and 15 ns after the strobe rises the input reverses by 60 mV while vmid, through its 1 kohm, is kicked by 0.36 V for 25 ns against the decision. The kick has 0.5 ns edges in both directions, because copsig kicks vmid either way. sr_hold_mv now covers outa, outb, setn, resn, q and qb through both strobe-high phases and both strobe-low windows, each node judged from the rail that it holds when the window opens.

.. list-table::
   :header-rows: 1

   * - Corner
     - outa, outb (mV)
     - setn, resn (mV)
     - q, qb (mV)
     - sr_hold_mv
     - sr_hold_mv without M9 and M10
   * - tt
     - 7.79
     - 0.078
     - 0.397
     - 7.79
     - 434.4
   * - ss_cold
     - 27.58
     - 0.168
     - 0.665
     - 27.58
     - 430.4
   * - ss_hot
     - 13.52
     - 0.040
     - 0.189
     - 13.52
     - 413.9
   * - ff_hot
     - 2.86
     - 0.197
     - 1.019
     - 2.86
     - 44.6

These are from the latches bench by signoff sim at commit 32f2d91, and on a copy with the planted fault strongarm_no_pmos_pair applied. Every largest move of the intact cell falls in a strobe-high phase. The 27.58 mV at ss_cold is outa, held low, at the kick's trailing edge, and a copy of the deck at reltol = 1e-5 with a 0.05 ns maximum step gave 27.72 mV there. Without the pair the output left high has no pull-up and sags to about 1.37 V at tt. At ff_hot leakage holds it within 45 mV of vdd, so the row misses at tt, ss_cold and ss_hot, which is enough to catch the fault.

Latches bench lost its dacdrv vector
------------------------------------

When dacdrv brought its latch out as the port dl, the latches bench still saved v(xdac.dl), which no longer exists inside the instance, and ngspice stopped at every corner with "no such vector xdac.dl" (a whole signoff run of commit b96e8e9 on a development copy, rows dacdrv_hold and sr_hold without a value). The deck now saves the port's net, v(dl).
