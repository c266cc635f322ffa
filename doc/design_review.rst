Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the specification and the plan. They worked concrete cases through it by hand and with the ideal difference-equation loop. A second reading of the plan added two more cases. The first landing was then read again from its netlists, benches and a whole sign-off run, and the plan's later sections (drawn core, model, decimator and simulation cost) by reading and arithmetic, which added the cases from OTA2's phi1 load switch onward. The signed-off design with the drawn core, the model and the decimator was then read from its netlists, layout, benches and a whole sign-off run, the plan's section on the work beyond the specification by reading and arithmetic, and the modulator deck was run again at other tolerances, which added the cases from the model's faults onward. The compact first integrator was then read from its netlists, layout script, merged extraction, benches and design notes, with a whole sign-off run beside that of an earlier commit and runs on copies at inputs and draws that no bench uses, which added the cases from the SR-latch hold onward. The table keeps each fault that held, its severity, the fix that the design now carries, and the bench or test that covers it. Where that bench does not exist yet the entry says so.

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

   * - No planted fault moves a figure of the model, although the specification asks that one circuit fault do so.
     - serious
     - Open. A fault on OTA1 aimed at the model's sndr row is part of the chopped-mode work that follows.
     - Not covered yet.
   * - The model's peak SNDR rests on one noise draw, which carries 2.2 dB less in-band power than white noise of its rms. Over 16 seeds the worst corner peaks at 87.2 dB, not 88.15 dB.
     - serious for the figures
     - Open, with the chopped-mode work: several seeds near the peak, and the in-band noise of a -60 dBFS run held to the estimate.
     - Not covered yet.
   * - The decimator's first two words after reset are partial sums marked valid, so a host that adds every valid word counts charge that never flowed.
     - serious for a coulomb count
     - Open, with the chopped-mode work: valid held low until the filter has filled.
     - Not covered yet.
   * - The measurement readers took a NaN value or time, a record shorter than the asked cycles, bits of 0 and 1 and NaN strobe samples, and gave a finite figure.
     - moderate
     - read_wrdata refuses values and times that are not finite, Clock.window refuses a record that does not cover the window, weighted_mean takes only bits of plus and minus 1, and sample raises on NaN.
     - pytest: tests/test_waveform.py, test_clock.py, test_bitstream.py, test_edges.py and test_posts.py, with the bad records in tests/cases/.
   * - A right-plate switch on the delayed phase, or a switch without its half-size dummy, changes the charge per cycle by a few tenths of a percent, below every mean-error row, and offset1 ran at x = 0 only.
     - moderate
     - The gain1 bench runs the drawn core alone at x = -0.6, 0 and 0.6 and holds the charge gain against Cs/Cr1 within plus and minus 0.1%. A netlist test checks every switch's phase, its complement and its half-size dummies from the integrators' connectivity.
     - The row gain1 of signoff/integrator1.toml at every corner, the planted fault right_plate_on_phi1d (caught by gain1 at every corner), and tests/test_switches.py.
   * - The comparator bench drove its strobe with ideal 0.3 ns edges, loaded q and qb with 5 fF and biased from a bench diode. The clockgen bench drove rst ideally and loaded the phases with 1 pF and 0.1 pF stand-ins.
     - moderate
     - Strobe, clk and rst through 100 ohm with 2 ns edges, the bias cell, and the real next stages: the buffer and dacdrv on q, and on each phase the switch cells that it drives in the modulator, with copsig's wire estimates.
     - The comparator and clockgen benches at every corner and their rows.
   * - A stability bench could pass a loop in positive feedback, because the phase margin was 180 degrees plus the loop phase at unity gain, with no check of the sign.
     - moderate
     - The stability decks print the loop gain's phase at 100 Hz, below the dominant pole and above the summing nodes' leakage corner, and it must lie within plus and minus 45 degrees. An inverted loop reads near 180 degrees.
     - The rows loop_sign_ota1 and loop_sign_ota2 of signoff/copsig.toml and loop_sign_ota1 of signoff/integrator1.toml.
   * - Nothing bounded an overlap of the delayed phases, which would short vrefp to vmid through two transmission gates.
     - minor
     - overlap_ns is taken between the 10% points of the ending and the starting phase and of their complements, on both edges, and held at zero.
     - The row clock_overlap at every corner. A copy of clockgen with its non-overlap feedback tied off read 6.9 ns.
   * - The drawn core was one 2.65 mm row of 0.50 mm2, with 0.61 pF from sum1 to ac ground, 0.87 pF on vout1 and cf1_g, rp1 within 1 um of clock risers, Cin2's tracks 0.8 um apart for 635 um, the sinks not common-centroid, and OTA1 10% wider for the wiring.
     - serious for power and matching
     - A two-dimensional drawing of 289 by 169 um with a shielded sum1 spine, common-centroid arrays and pair, and clocks from the top edge only. OTA1 is back at its size before the one-row drawing.
     - The rows area, sum1_wiring, output_wiring, rp1_clock, rp1_clock_balance and cin2_wiring of signoff/integrator1.toml (the wiring bench), the OTA1 stability rows on the drawn core, and the row power_compact (305 uW at tt).
   * - Magic counts rp1's metal over the MIM bottom plates as capacitance, which the top plate screens in silicon, so the extraction adds about 5% to Cs and Cr1.
     - minor, figures
     - The figures stay as extracted, and the design notes and the datasheet say so. The transient step per unit (13.81 mV at tt, extracted) is 5% above the 13.13 mV that the unit values give, and the schematic's step is 13.16 mV.
     - The offset1 bench's step_mv on the extraction and on the schematic, and the capacitors bench.
   * - No metal fill was drawn or blocked, so a chip's fill would add capacitance near sum1, rp1 and the arrays that no extraction holds.
     - minor
     - The kit's fill-blocking layer covers mos_array1, the sum1 spine, the pair, the right-plate row with rp1's path and mim_array1 on metal1 to metal5.
     - DRC of signoff/integrator1.toml on the drawing with the block.
   * - The documents drifted from the run: SNDRs from an older run, "several pF" on vout1 where the extraction had 37 and 828 fF, and the agreement quoted without its resolution.
     - minor
     - Every figure in the datasheet and README names the run that made it, and the agreement is given with the 0.027% FS step of the 200-cycle mean. vout2's extremes in the model's steps are part of the chopped-mode work.
     - The datasheet's run names.
   * - The select-change row counted an edge made by the bench's start: at tt with xin = 0.95, selp rose 0.3 ns into the run during reset, out of the .ic that started the dacdrv latch, because neither latch in the decision path had a reset.
     - moderate
     - The comparator's SR latch and the dacdrv latch are cleared by rstob, the .ic lines are gone, and select_changes and wrong_decisions count from rst's fall.
     - The modulator bench at every corner and input, and its run at tt with xin = 0.95 in the design notes.
   * - Six modulator runs at inputs and crossings that no bench uses gave 0.04 to 0.31% FS, agreement within 0.161% FS and power up to 347 uW at 1.98 V. Their only miss was the select-change case above.
     - none beyond that case
     - None needed.
     - The range crossings of doc/crossings.rst run the blocks' short benches at the crossings.
   * - The chopped mode: the input chopper's shuttle charge into sum1, the chopper inside OTA1's loop in the default mode, a chopped noise row that chopping alone cannot meet, the 300 uW target after the redraw, and the CPU budget of the chopped mode.
     - serious
     - The compact drawing leaves room beside the pair, the folding nodes and the top mirror for the chopper's switches, and the power target after the redraw is 305 uW. The rest is the chopped-mode work.
     - The row power_compact. The chopper's rows are not built yet.
   * - Lesser points on the redraw: the bound on sum1's wiring counts its shields, and vout1 and cf1_g are bounded as well; the wires between the blocks keep their estimates in copsig.spice.
     - minor
     - Both are in the wiring bench's figures, and cells/copsig.spice keeps the estimated loads of the phase and select lines.
     - The rows sum1_wiring and output_wiring.
   * - The modulator's figures rest on one tolerance, and the decision path goes wrong at the default: 12.99% FS and 24 wrong decisions under trap at reltol 1e-3, and under gear a dacdrv output that moved 4.3 ns after d while its gate was low.
     - serious
     - The deck keeps reltol 3e-4 and says why. The design notes record the modulator at tt and ss_cold, xin = 0.6, at 3e-4 and 1e-4, and the latches bench shows that the closed latches move by less than 8 mV at every corner, so the late edge is an error of the loose tolerance and the hold needs no repair.
     - The rows dacdrv_hold and sr_hold (latches bench, every corner), and the design notes' tolerance runs.
   * - A budget of 150 CPU minutes does not keep two cores of the slower machine inside CI's 120 minutes.
     - serious for CI
     - The budget is relative, at most 1.2 times the bench CPU of commit 235d39d measured on the same machine at the same load. The transient decks use KLU, the comparator's offset is found by successive approximation, and the clockgen deck runs at reltol 1e-4 with a 2 ns step limit.
     - .ci/run's CPU table, and the README's comparison with 235d39d's benches run beside it.
   * - The SR-latch hold row could not fail. The latches bench measured the SR latch only while the strobe was low, when the precharge devices hold both StrongARM outputs at vdd, and with the StrongARM's cross-coupled PMOS pair removed sr_hold still read 0.061 mV at tt. In the modulator the StrongARM holds its decision for about 970 ns with the strobe high, while vout2 moves and phi1d's rise kicks vmid.
     - serious
     - The latches bench also holds the comparator with the strobe high for 980 ns in each decided state, with the input reversing by 60 mV and vmid kicked by 0.36 V for 25 ns through its 1 kohm, the largest vout2 move and vmid kick read from modulator runs at ss_cold and ff_hot. sr_hold covers outa, outb, setn, resn, q and qb. The intact StrongARM moves by at most 27.6 mV (ss_cold), so its hold needs no pulsed strobe.
     - The row sr_hold (latches bench, every corner) and the planted fault strongarm_no_pmos_pair, which removes the pair and fails the row at tt, ss_cold and ss_hot.
   * - The output bit was buffered from the SR latch while the references were selected from the dacdrv latch. At ss_hot, xin = 0.6 (undamped trapezoid) the SR latch flipped after the dacdrv latch had closed, so the output alone was wrong in cycle 123 (2.06% FS), and no bench compared the bit with the selection applied.
     - serious
     - bit is buffered from the dacdrv latch, so the bitstream and the feedback are one value. The decimator takes bit on clk's rising edge, where that latch is closed, and its testbenches, its constraints and the design notes follow. The modulator bench prints feedback_mismatches. On a copy with the undamped trapezoid at ss_hot, xin = 0.6, bit from the SR latch gave 2.064% FS and one mismatch in cycle 123, and bit from the dacdrv latch 0.030% FS and none.
     - The row feedback_mismatches (modulator bench, every corner and input), the decimator and flow benches, and the design notes' entry on the latched StrongARM swapped by the undamped trapezoid.
   * - The offset1 verdict was set by the draw. Ten other 30-sample draws at tt gave 3-sigma bounds from -0.640 to -0.926% FS, two of them past -0.9, and the design notes credited a narrower switch with a move that came from the draw.
     - serious
     - offset1 is judged on 100 samples at tt, and the design notes' attribution is corrected.
     - The row offset1 of signoff/integrator1.toml (100 samples).
   * - The gain1 window was shifted by an extraction artefact. Magic counts rp1's metal over the MIM bottom plates (47.4 fF to Cs, 58.5 fF to Cr1), which raises the extracted Cs/Cr1 by about 0.066%, so a real slip of -0.15% would have passed.
     - moderate
     - gain1 reads Cs/Cr1 from the extraction that it simulates and judges the charge gain against it, with the unit-count ratio printed beside it. A missing or extra unit is left to LVS.
     - The row gain1 of signoff/integrator1.toml at every corner, and the planted fault right_plate_on_phi1d, which it still catches at every corner.
   * - Lesser points. The datasheet held a placeholder and old figures and said that the sink stacks share their centroid. The design notes said that every deck holding the comparator runs at reltol 1e-4, and the tolerance record used the undamped trapezoid. rst had no stated timing. The model's comparator-mismatch deck had ideal strobe edges, 5 fF loads and a bench-diode bias.
     - minor
     - The datasheet's results are generated from the sign-off run that it names, and it gives the sink stacks' centroids as 1.09 um apart. The design notes give each deck's tolerance and repeat the tolerance record with the damped trapezoid. The datasheet states rst's timing, and a run released with the strobe high gave a clean first decision. The model's comparator-mismatch deck drives its strobe through 100 ohm with 2 ns edges, takes its bias from the bias cell and loads q with dacdrv and the output buffer as in copsig.
     - tools/datasheet_tables.py and the datasheet's run name, the design notes' tolerance table (tt and ss_hot at 3e-4 and 1e-4, all 200 bits equal) and the entry on a reset released with the strobe high, and the model bench.
