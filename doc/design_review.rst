Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the specification and the plan. They worked concrete cases through it by hand and with the ideal difference-equation loop. A second reading of the plan added two more cases. The first landing was then read again from its netlists, benches and a whole sign-off run, and the plan's later sections (drawn core, model, decimator and simulation cost) by reading and arithmetic, which added the cases from OTA2's phi1 load switch onward. The table keeps each fault that held, its severity, the fix that the design now carries, and the bench or test that covers it. Where that bench does not exist yet the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - OTA1 in phi1 at 85 C, with Cin2 on vout1 and the channel-to-substrate capacitance of Cf1 (0.21 of its gate capacitance) on the summing node, reaches 4.8 MHz instead of the planned 9 MHz. OTA2 at 30 uA falls below 60 degrees in phi1.
     - serious
     - The second integrator is halved (Cin2 4 of 40 MOS units, Cr2 2 and Cf2 20 MIM units). OTA1 carries about 90 uA and OTA2 36 uA, and each OTA is budgeted in both phases.
     - stability1 and stability2, worst of phi1 and phi2 and of both output levels, with the arrays present, at every corner.
   * - The comparator strobed on phi1, the edge on which the reference capacitors return to vmid and kick it by about 0.25 V for 20 ns. The ideal loop with that hysteresis has 48 to 80 uV of in-band noise while every mean row stays green.
     - serious
     - The comparator is clocked by phi2's falling edge and decides inside the non-overlap gap. An SR latch holds the decision.
     - modulator.wrong_decisions, held to 0 at every corner, and the clockgen row strobe_lead (the strobe at least 5 ns ahead of phi1d's rise). The planted fault strobe_on_phi1 moves the strobe to phi1 and fails strobe_lead at every corner.
   * - A reversal from plus to minus full scale drove u1 to 5.5 units, so vout1 left the 0.95 to 1.3 V window at ss_cold with Cf1 of 28 units.
     - serious
     - Cf1 is 40 MOS units (about 41 pF) and Cin2 4 units, so c is 0.5. The MIM unit was later cut to 0.11 pF (see the reversal case below).
     - The steps bench at every corner (rows reversal_low and reversal_high), and the ideal-loop test of the step sequence.
   * - The rows called extracted could not see the drawn core, because the decks would have included integrator1 as SPICE.
     - serious
     - integrator1 is a listed cell of the configuration from the first landing. Its layout key is added when it is drawn.
     - signoff/integrator1.toml (DRC in KLayout's deck and Magic's, LVS, integrator1.wiring_fF), and the layout key in signoff/copsig.toml, so that every deck that holds integrator1 simulates its merged extraction. The planted fault cs_plates_swapped fails LVS.
   * - An OTA1 offset of 4 mV is 1.8% FS after the noise gain of 2.25, and no mismatch reached the mean-error rows.
     - serious
     - A short bench of integrator1 alone, 30 mismatch samples, held at 3 sigma within 0.9% FS.
     - The offset1 row of signoff/integrator1.toml (offset1_core deck, 30 samples at tt on the drawn core, mean and 3 sigma within plus and minus 0.9% FS).
   * - A stalled clock generator or stuck reset leaves vout1 at vcap, inside the window, so settle_cycles printed 0.
     - serious
     - settle_cycles is 48 unless every cycle has its phi1 pulse and the weighted mean of cycles 9 to 48 follows the input within 3% FS.
     - The startup bench, and the clockgen rows phi1_pulses (four phi1 pulses in the first four cycles after rst falls) and reset_release. The planted fault reset_polarity inverts the reset output and fails reset_release at every corner. No stalled-clock fault is planted.
   * - The state ranges were worked with c = 0.5 while the unit counts gave 0.536.
     - minor
     - The unit counts give c = 0.5 exactly.
     - The pytest that runs the ideal loop with c from the unit counts in the netlists, and the vout2 extremes of the modulator bench.
   * - OTA1's input pair could not keep its source at 1.30 V at ss_cold with its gate at 0.25 V.
     - minor
     - The pair's source is budgeted near 1.41 V and the tail is sized for 0.1 V of saturation voltage.
     - stability1.tail_margin_mv at every corner.
   * - The CI time table left out fault reruns, the drawn core and the start-up length.
     - minor
     - The table counts them, and CI prints the CPU time of every bench.
     - .ci/run prints each bench's CPU time from the signoff logs.
   * - Two full-scale reversals in succession (plus 10 cycles, minus 20, plus 20) with u2 clipped at 7 units drive u1 to 7.0 units, 1.35 V at 32 mV per unit, past the 0.95 to 1.3 V window. The ideal loop confirms 7.0. The transistor run showed worse, because OTA2 swings nearly rail to rail (0.16 to 1.66 V at ss_cold), so u2 clips near 16 units and u1 reached 1.329 V with 0.15 pF MIM units.
     - serious
     - The MIM unit is 0.11 pF, so one unit of u1 is about 15 mV at ss_cold and the window holds about 12 units, above the 10.6 units that the unclipped ideal loop reaches for this sequence. Enlarging the MOS unit instead would have loaded OTA1 further.
     - The steps bench applies the sequence at every corner (rows reversal_low and reversal_high), and a pytest runs it on the ideal loop.
   * - The comparator decides at phi2's fall, about 1 ns later, while phi2d still connects the reference capacitors for at least 3 ns. A change of D then swings Cr1's left plate by 1 V with its right plate floating, which can turn on the open right-plate switch and take charge that depends on the bit pattern.
     - serious
     - dacdrv passes D through a latch that is transparent during phi1 only, which lies inside phi2d's low time, so the reference selection cannot change while phi2d is high. The strobe stays at phi2's fall. The case was simulated on a copy of the netlists with that latch held transparent (modulator bench, tt, xin = 0.6, 200 cycles): 103 select edges came while phi2d was high, and Cr1's right plate fell to -0.30 V in the gap between phi2's and phi2d's falls. With the latch in place the same run gave no such edge, and the plate stayed at or above 0.24 V in that gap. The mean error moved only from 0.64% to 0.61% FS, so the case shows in the select edges and the plate voltage and not in the dc mean.
     - modulator.select_changes, the count of reference-select edges while phi2d is high other than phi2d's own, held to 0 at every corner and input.
   * - OTA2's phi1 phase margin fell to 45 degrees at ss_cold for vout2 near 0.9 V, where Cl2's tg_m switch has 43 to 76 kohm, while stability2 sampled only three output levels.
     - serious
     - Cl2's grounded plate is switched by an NMOS with full gate drive, with about 4 kohm of res_high_po in series for the phase lead that the gate's resistance had given. stability2 sweeps vout2 in 25 mV steps over vmid plus and minus 0.15 V.
     - stability2 at every corner.
   * - OTA2's dc loop gain was 59.5 dB at ff, 85 C, 1.62 V, a crossing inside the supply range.
     - serious
     - Longer NMOS and PMOS cascodes in OTA2 and one more tail and sink unit.
     - The row loop_gain_ota2_low_supply (stability2 at ff_hot with vdd = 1.62 V).
   * - stability1, stability2 and the noise bench each held a copy of their integrator's network, so the rows called extracted would never see the drawn core.
     - serious
     - Every bench instantiates integrator1 and integrator2 themselves. OTA1's output, Cf1's gate and sum1 are ports of integrator1, and OTA2's output, Cf2's plate and sum2 ports of integrator2, so that the loops are broken at ports.
     - stability1, stability2 and noise in signoff/copsig.toml, which simulate the merged extraction of integrator1, and the block-alone stability1 and offset1 decks of signoff/integrator1.toml.
   * - The comparator's preamplifier loads were res_xhigh_po, whose temperature coefficient ngspice drops.
     - serious for the corners
     - res_high_po loads of the same resistance.
     - The comparator bench at every corner, and the row comparator_load_noise, which shows that the loads make noise in .noise.
   * - OTA1's top mirror sat at 0.17 V Vsd and its folding node at 0.23 V over three sink devices at ss_cold.
     - minor
     - The margins are printed. A bias change that would widen them costs OTA2 its gain at the low-supply crossing (design notes), so the bias is unchanged.
     - The row mirror_margin, at least 50 mV, from stability1 at every corner.
   * - A modulator run took 15 to 19 CPU minutes, and a whole sign-off run about two hours on a 2-core machine before the drawn core, the model and the faults were added.
     - serious for CI
     - Drivers as single multi-finger devices, trapezoidal integration at reltol = 3e-4 with a 20 ns maximum step, res_high_po loads, and a merged-finger extraction of the drawn core. The trials are in the design notes.
     - .ci/run's table of CPU time for every bench run, faults included, and the README's whole-run figure.
   * - Faults aimed at modulator rows would rerun twelve modulator runs.
     - serious for CI
     - The circuit faults are aimed at clockgen rows and at the single-corner stability2 row loop_gain_ota2_low_supply, the layout fault at LVS and the logic fault at the decimator bench.
     - The faults check of both configurations, and .ci/run's CPU table, which lists each fault's runs.
   * - A bench of the drawn core could not set its operating point, because sum1 reaches only capacitors in both phases.
     - serious
     - sum1 is a port of integrator1, joined to nothing above.
     - stability1 and noise, which hold vout1 through a dc path from cf1_g to sum1.
   * - The nominal runs shifted the bitstream mean by -0.0045 to -0.0054 at every input, which no capacitor or gain parameter explained.
     - serious
     - The offset1 bench traced it to charge injection of the right-plate switches (-0.0048 Cr1 Vr per cycle at tt). Those switches are now tg_s, and the error is -0.0022 at tt. The model carries the remainder as an offset and slope per cycle, read from 16 nominal cycles of the drawn integrator1 at x = -0.6, 0 and 0.6 in one deck. Each copy is driven with the reference selections that the ideal loop makes at its input, because the error depends on the selection pattern. With strictly alternating selections the same deck gave a slope of -0.0030 per unit of x that the closed loop does not show.
     - The agreement row at every corner and input.
   * - Taking OTA1's and the comparator's offsets from 30-sample runs inside the model bench would cost about 27 CPU minutes a corner, and inside each of the twelve modulator runs about 320 more.
     - serious
     - The agreement run takes nominal parameters only. The model bench loads its block circuits into one ngspice process, with 30 OTA1 copies (operating point) and 30 comparators (six one-strobe transients of successive approximation) in one circuit each. Each copy draws its own mismatch, and the bench fails if two OTA1 copies give the same offset.
     - The model bench's CPU time in .ci/run's table, and the pytest that feeds the offset reader a shared draw.
   * - sinc3 by 256 has a gain of 2^24, so a bitstream of all ones (an input above 1.25 FS) gives +2^24, one past the 25-bit range, which reads as full negative scale and reverses the coulomb count.
     - serious
     - 26-bit arithmetic throughout the decimator.
     - The decimator bench drives the decimator from the model at x = +1.44 and -1.44 (unbroken runs of 9,214 ones and 9,191 zeros) and checks that the words there read +2^24 and -2^24. The planted fault differentiator_short makes the differentiators 25 bits wide and fails decimator_bench.
