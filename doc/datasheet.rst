Copsig datasheet
================

Copsig is a single-ended, second-order, single-bit switched-capacitor delta-sigma modulator for SKY130 at 1.62 to 1.98 V and -40 to 85 C. It digitises a battery-current sense voltage of plus or minus 0.5 V about mid-rail at 512 kHz with an oversampling ratio of 256. Nothing is trimmed.

Operation
---------

One clock cycle of the loop does

.. code-block:: text

   u1[n] = u1[n-1] + x[n-1] - D[n]          x = Cs (vin - vmid) / (Cr1 Vr),  Vr = 0.5 V
   u2[n] = u2[n-1] + c u1[n-1] - D[n]       c = (Cin2 / Cf1) (Cr1 / Cr2) = (4/40) (10/2) = 0.5
   D[n]  = sign(vout2 - vmid), decided on the vout2 left by the previous phi2

u1 is the charge on Cf1 measured from its reset charge at vcap, in units of Cr1 Vr, and u2 the charge on Cf2 in units of Cr2 Vr. Cin2 is built of the same MOS unit as Cf1 with the same channel bias, so the charge it passes on is exactly 4/40 of the charge change on Cf1. The first output centres on vcap (1.125 V), and the bitstream mean m gives the input as xin = 1.25 m, where 1.25 is Cr1/Cs. Overload begins at 1.25 times full scale.

.. include:: results.rst
   :start-after: .. begin figures
   :end-before: .. end figures

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Source in the testbenches
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - 0.5 ohm
   * - vin
     - input
     - vmid plus or minus 0.5 V
     - 1 kohm
   * - vmid
     - reference
     - vdd/2
     - 1 kohm
   * - vrefp, vrefn
     - reference
     - vmid plus and minus 0.5 V
     - 1 kohm each
   * - vg
     - reference
     - 0.25 V, the virtual ground
     - 1 kohm
   * - vcap
     - reference
     - 1.125 V, the middle of the first output's window
     - 1 kohm
   * - ibias
     - current input
     - 5 uA into the pin
     - current source with 10 Mohm
   * - clk
     - input
     - 512 kHz, 50% duty
     - 2 ns edges through 100 ohm
   * - rst
     - input, active high, asynchronous
     - at least 4 cycles
     - 2 ns edges through 100 ohm
   * - bit
     - output
     - CMOS, the decision that selects the references, changes while phi1 is high and holds from phi1's fall to the next phi1
     - 20 fF

Capacitors
----------

The values at tt are the unit's small-signal capacitance from the capacitors bench (`signoff sim signoff/copsig.toml capacitors --corner tt`, schematic, one unit each at 100 kHz) times the unit count: 108 fF for the MIM unit, and for the MOS unit 0.98, 1.03 and 1.05 pF of gate-to-channel capacitance at vout1 = 0.95 V, vcap and 1.3 V.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Unit
     - Value at tt
   * - Cs
     - 8
     - cap_mim_m3_1, 7.2 by 7.2 um
     - 0.86 pF
   * - Cr1
     - 10
     - cap_mim_m3_1, 7.2 by 7.2 um
     - 1.08 pF
   * - Cf1
     - 40
     - nfet_01v8_lvt gate, W = 14 um (2 fingers), L = 10 um
     - 39.1 to 42.0 pF from 0.95 to 1.3 V
   * - Cin2
     - 4
     - the Cf1 unit
     - 3.9 to 4.2 pF
   * - Cr2
     - 2
     - cap_mim_m3_1, 7.2 by 7.2 um
     - 0.22 pF
   * - Cf2
     - 20
     - cap_mim_m3_1, 7.2 by 7.2 um
     - 2.16 pF
   * - Cl2
     - 20
     - cap_mim_m3_1, 7.2 by 7.2 um, on vout2, its other plate grounded through about 4 kohm and an NMOS during phi1 only
     - 2.16 pF

One unit of u1 is Cr1 Vr / Cf1, which moves vout1 by about 13 mV at tt and 15 mV at ss_cold, where the capacitors bench (run with --corner ss_cold) gives 124 fF for the MIM unit, so the 0.35 V window about vcap holds about 12 units. Full-scale reversals take vout1 to |vout1 reversal high| in the sign-off run (steps bench, integrator1 extracted), and OTA2's own saturation is what bounds u2 there. One unit of u2 is 50 mV.

Clocking
--------

.. list-table::
   :header-rows: 1

   * - Phase
     - When
     - Closes
   * - phi1
     - clk high, less the non-overlap gap
     - right plates to vg, Cl2's grounded plate to vss
   * - phi1d
     - phi1 with a later falling edge
     - left plates to vin, vmid and vout1
   * - phi2
     - clk low, less the gap
     - right plates to the summing nodes
   * - phi2d
     - phi2 with a later falling edge
     - left plates to vmid, vcap, and vrefp or vrefn
   * - strobe
     - phi2 falling
     - the comparator decides
   * - rst
     - asynchronous
     - Cf1 to vcap - vg, Cf2 to vmid - vg

The clocks keep running during rst.

The comparator decides at the strobe, the SR latch holds the decision, and the dacdrv latch, transparent while phi1 is high, passes it to the reference selects in phi2d and to bit. bit is buffered from that latch, so the bitstream is the decision fed back in every cycle. A decimator must take bit where the latch is closed, and rtl/sinc3_decimator.sv takes it on clk's rising edge.

rst is asynchronous and reaches the latches and the reset switches within about 1 ns. It must stay high for at least 4 cycles, and it must not fall in the 20 ns after clk's rising edge, in which the strobe rises and the comparator resolves. Outside that window it may fall in either half of the clock. The benches release it while clk is low, and a run released while clk was high gave a clean first decision (design notes, Reset released with the strobe high).

Results
-------

.. include:: results.rst
   :start-after: .. begin run
   :end-before: .. end run

integrator1 is simulated from its layout, extracted for capacitance with parallel fingers merged (tools/merge_fingers.py), and every other cell from its schematic. The model's figures come from the real-number model with parameters that the same bench simulated at its corner, and the decimator's from Icarus and the OpenROAD flow. The tables are written from the run's folders by tools/datasheet_tables.py (`make datasheet-tables RUN="..."` after the run). Each row gives its worst figure over the corners and inputs, where that figure occurred, and the netlist that the bench simulated, because signoff itself reads every row of a configuration of kind models as met on the schematic.

.. include:: results.rst
   :start-after: .. begin specification
   :end-before: .. end specification

The project's own rows, in the same run:

.. include:: results.rst
   :start-after: .. begin project
   :end-before: .. end project

Each modulator run gives the weighted-mean error of the bitstream over 200 cycles after reset, with cycles 9 to 200 weighted, together with the power, the range of vout1 over the same cycles and the loop's own checks:

.. include:: results.rst
   :start-after: .. begin modulator
   :end-before: .. end modulator

Power is vdd times the mean supply current over the measured cycles plus the ibias current. A wrong decision is a cycle whose bit disagrees with vout2 - vmid at the comparator 1 ns before the strobe, and a feedback mismatch is a cycle whose output bit differs from the reference selection of its phi2d.

In-band input-referred noise from 10 Hz to 1 kHz (uV rms, noise bench). This is an estimate, because ngspice has no periodic noise analysis: OTA1's in-band noise from .noise times (Cs + Cr1)/Cs, OTA1's wideband noise on the summing node integrated to 1 GHz and folded into the band, kT/C of Cs and Cr1 in both phases, and the second integrator's kT/C shaped by the first. The comparator's noise is not included.

.. include:: results.rst
   :start-after: .. begin noise
   :end-before: .. end noise

Much of the total is kT/C of Cs and Cr1, whose 0.11 pF MIM unit is set by the reversal window.

.. image:: noise_tt.png

Stability in each integrator's own feedback network, the least over phi1 and phi2 and over output levels at each corner (stability1 over vout1 from 0.95 to 1.30 V, stability2 over vmid plus and minus 0.15 V, both in 25 mV steps):

.. include:: results.rst
   :start-after: .. begin stability
   :end-before: .. end stability

OTA1's saturation margins, for the tail and for the top mirror with the folding-node sinks, are taken over the same output window. On the drawn core alone (signoff/integrator1.toml) OTA1's loop gain and the first integrator's input-referred offset at x = 0 are judged with the core's own kit-device bias, the offset at the mean plus and minus 3 sigma of its mismatch samples. The startup bench ramps the supply over 20 us with rst high and counts the cycles until the modulator settles, and the steps bench takes vout1 through full-scale reversals. The clock generator, the comparator and the two latches give these figures at each corner (schematic):

.. include:: results.rst
   :start-after: .. begin blocks
   :end-before: .. end blocks

.. image:: modulator_tt.png

The plots are drawn by tools/plot_datasheet.py from a run's bench outputs, and each names that run in its caption. The range crossings, run once outside CI, are in crossings.rst.

Model
-----

model/copsig_model.sv is a real-number SystemVerilog model that steps once per clock cycle:

.. code-block:: text

   D[n]  = sign(u2[n-1] + o2)
   u1[n] = (1 - l1) u1[n-1] + g x[n-1] - D[n] + e0 + e1 x[n-1] + o1 + w[n]
   u2[n] = (1 - l2) u2[n-1] + c u1[n-1] - D[n],  clipped at OTA2's output limits
   vout1 = vcap + dv, where C0 (dv + k1 dv^2 / 2 + k2 dv^3 / 3) = u1 Cr1 Vr, clipped at OTA1's limits
   vout2 = vmid + u2 Cr2 Vr / Cf2

Its parameters come from block simulations at the corner of the run, made by benches/blocks.py in one ngspice process. The model bench (benches/model.py) adds o1, o2 and w, and the modulator bench leaves them at zero.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Parameter
     - Meaning and source
   * - g
     - Cs / Cr1, the MIM arrays at 100 kHz
   * - c
     - (Cin2 / Cf1) (Cr1 / Cr2), the MOS array at vcap and the MIM arrays
   * - l1, l2
     - (Cs + Cr1) / (A1 Cf1) and (Cin2 + Cr2) / (A2 Cf2), with each OTA's open-loop dc gain at its operating level
   * - e0, e1
     - the first integrator's charge error per cycle, as offset and slope against x, from 16 nominal cycles of the drawn integrator1 at x = -0.6, 0 and 0.6, each with the selections that the ideal loop makes at its input
   * - Cr1 Vr / C0, k1, k2
     - vout1's step per unit from the same transient, and Cf1's C(V) from 0.85 to 1.40 V
   * - OTA limits
     - output levels where the open-loop gain falls to 10
   * - o1
     - the largest OTA1 offset of 30 mismatched copies, which the model takes as charge per cycle
   * - o2
     - the largest comparator offset of 30 mismatched copies, by successive approximation to 0.5 mV
   * - w
     - white noise per cycle whose 10 Hz to 1 kHz part equals the noise estimate, seed 1

The model bench gives these values at each corner, with the sigma of the 30 offsets beside o1 and o2:

.. include:: results.rst
   :start-after: .. begin model
   :end-before: .. end model

The model bench runs a sine at 242 Hz (bin 31 of 2^16 cycles, after 2,048 cycles discarded) at amplitudes from -80 to 0 dBFS, where 0 dBFS is plus and minus 0.5 V, and takes SNDR from 10 Hz to 1 kHz with a Blackman-Harris window. The window spreads dc over the bins below 31 Hz, which are left out. The peak SNDR at each corner, and the amplitude that gave it:

.. include:: results.rst
   :start-after: .. begin sndr
   :end-before: .. end sndr

Noise sets the peak. The in-band noise w against a -1 dBFS sine of 315 mV rms gives an SNDR close to it, while the ideal loop without noise gives about 99 dB.

.. image:: model_sndr.png

.. image:: model_spectrum.png

The model's agreement with the transistors is taken in every modulator run, from the model run with noise and mismatch off at the same input for the same 200 cycles, with parameters simulated in the same run. Each figure is 1.25 times the difference of the two weighted means, in % FS:

.. include:: results.rst
   :start-after: .. begin agreement
   :end-before: .. end agreement

The weighted mean moves in steps of 2/9312, which is 0.027% FS, so each figure is a whole number of such steps. With the charge error set to zero, the model differed by 0.30% FS from the modulator run at tt, xin = 0.6, that `make` ran on commit 7427bd4 (integrator1 extracted), with the other parameters from the block circuits at tt.

The model bench also steps the input between every pair of levels from -1 to +1 FS, holding each for 10, 20 and 150 cycles, after the reversal sequence of the steps bench. The range of vout1 through this sequence is given at each corner beside the range that the steps bench gives on transistors through the reversals alone:

.. include:: results.rst
   :start-after: .. begin steps
   :end-before: .. end steps

The two ranges differ because the model gives vout1 at the end of each phi2 where the bench takes the whole waveform, and because the model's sequence goes on to steps that the bench does not make.

Decimator
---------

rtl/sinc3_decimator.sv is a sinc3 decimator by 256 for the bitstream. Its three integrators run at 512 kHz and its three differentiators at 2 kHz, in 26-bit two's complement. The dc gain is 2^24, so a bitstream of all ones reads +2^24 and all zeros -2^24.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the modulator's 512 kHz clock
   * - rst
     - input, active high
     - asynchronous reset, released on a rising edge of clk through two flip-flops
   * - bit_in
     - input
     - the modulator's bit, 1 counting +1 and 0 counting -1, taken on clk's rising edge
   * - word[25:0]
     - output
     - signed sinc3 output, xin = 1.25 word / 2^24
   * - valid
     - output
     - high for one clk cycle in 256 when word is new

bit_in is taken on clk's rising edge. The modulator's bit is buffered from the dacdrv latch that selects the references, which is transparent only while phi1 is high, so at clk's rise it is closed and holds the decision that selected the references in the cycle just ended. phi1 opens the latch again no earlier than the 5 ns non-overlap gap after the rise, and flow/constraint.sdc gives bit_in that 5 ns as its least input delay. The word set on rising edge k weighs the bits taken on the rising edges k-4 to k-769. The first three words after reset hold the reset state.

The testbench (rtl/sinc3_decimator_tb.sv) drives the decimator from the model at dc levels of -1 to +1 FS, at +1.44 and -1.44 FS (unbroken runs of 9,214 ones and 9,191 zeros) and with a sine at 0.7 FS. It compares every word with a 766-tap sinc3 computed directly from the bits, and the mean of 32 words with the bitstream mean within 2/96. The reset test (rtl/sinc3_decimator_reset_tb.sv) asserts rst with the clock unknown, between edges, on an edge and as a short pulse, and counts unknown bits of word and valid after every edge and assertion.

flow/decimator.sh takes the RTL through the stock OpenROAD flow for sky130hd (Yosys with slang, NUM_CORES = 1) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 5% derate on cells and nets, and 0.2 ns and 0.05 ns of setup and hold uncertainty. rst is constrained as an asynchronous input with a 10 ns bound. Timing is read from the routed design with its extracted parasitics, one corner at a time. The least setup slack is on rst's bound, because register paths have hundreds of ns, and the least hold slack is a removal check at the fast corner. Both testbenches and the flow give these figures in the sign-off run:

.. include:: results.rst
   :start-after: .. begin decimator
   :end-before: .. end decimator

Planted faults
--------------

Each is a patch in tests/faults/, applied by signoff to a copy of the project, and is aimed at one row or check.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Aimed at
   * - strobe_on_phi1
     - the comparator strobe taken from phi1 instead of phi2
     - row strobe_lead at every corner
   * - reset_polarity
     - the clock generator's reset output inverted
     - row reset_release at every corner
   * - cs_plates_swapped
     - Cs's plates swapped in the layout
     - LVS of integrator1
   * - right_plate_on_phi1d
     - the right-plate switch from vg to rp1 on phi1d instead of phi1, in schematic and layout alike, so that LVS passes
     - row gain1 of the drawn core at every corner
   * - ota2_short_cascodes
     - OTA2's NMOS cascodes at L = 0.5 um instead of 3 um, which lowers OTA2's gain and so the model's l2
     - row loop_gain_ota2_low_supply
   * - strongarm_no_pmos_pair
     - the StrongARM's cross-coupled PMOS pair left out, so the output left high floats through the strobe-high phase
     - row sr_hold of the latches bench (caught at tt, ss_cold and ss_hot; at ff_hot leakage holds the floating output)
   * - differentiator_short
     - the decimator's differentiators one bit short, so +2^24 wraps to -2^24
     - row decimator_bench

The faults check of the sign-off run gives, for each fault, the check that caught it and the figure that this check read:

.. include:: results.rst
   :start-after: .. begin faults
   :end-before: .. end faults

Layout
------

integrator1 is drawn by layout/integrator1.tcl (`make layout`) from the kit's own devices and straight wires, as one block of 289 by 169 um (48,774 um2). OTA1 takes the upper left: the input pair in two rows, A B B A over B A A B, in one diffusion with shorted dummy fingers at the row ends, the tail beside it, the six sink devices in rows ordered A1 B1 B2 A2 A3 B3, which puts the two stacks' centroids 1.09 um apart along the column (a third of the 3.26 um row pitch, because three rows of six cannot share one centroid), and above them the cascodes and the interdigitated top mirror. A middle column holds vout1 and cf1_g with the reset and right-plate switches. The left-plate switches sit above mim_array1, an inner grid of 6 by 4 MIM units ringed by dummies, whose Cs and Cr1 units are placed symmetrically under a half turn. mos_array1 fills the lower band with 13 by 6 units, Cf1's forty around Cin2's four in a cross-quad at the centre, ringed by dummies. sum1 is a metal4 spine between two vss lines along the top of mos_array1, a vss line on metal2 shields rp1 from the right-plate row's enable lines, and every clock and select line enters from the top edge and ends above its switches. Room is left beside the pair, beside the folding nodes and between the top mirror and its cascodes for the switches of a chopper.

The kit's fill-blocking layer covers mos_array1, the sum1 spine, the pair, the right-plate row with rp1's path, and mim_array1, on metal1 to metal5, so that a chip's metal fill adds no capacitance there that the extraction lacks. Magic reads the block back as shielding metal, so the extraction that the decks simulate is made from the same drawing without the block (build/integrator1_bare.gds), while DRC and LVS check the drawing with it.

The extraction is capacitance only, with parallel fingers merged by tools/merge_fingers.py. It counts the metal of rp1 that lies over the MIM bottom plates as capacitance to them, which the top plate screens in silicon, so Cs and Cr1 read about 5% high on the extraction. The first output steps per unit by |extracted step| on the extraction in the sign-off run (modulator bench), against 13.16 mV at tt on the schematic (offset1 bench by signoff sim, commit aeb5bdb). The ratio of Cs to Cr1 moves by 0.07%.

The extraction's wiring, in the same run:

.. include:: results.rst
   :start-after: .. begin wiring
   :end-before: .. end wiring

.. image:: integrator1_layout.png

The image is drawn by tools/plot_layout.py (`make layout-plot`) from build/integrator1.gds.

Changes from the 5 V design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - 5 V design (Chapter IV, Structural Design, sections IV.2 to IV.6)
     - Copsig
     - Reason
   * - 0.7 um digital CMOS at plus and minus 2.5 V
     - SKY130 at 1.62 to 1.98 V
     - the process and supply of the power-management chip
   * - MOS capacitors in accumulation, biased by an extra clock phase
     - nfet_01v8_lvt gates in strong inversion, channels on the 0.25 V virtual ground, no extra phase
     - at 1.8 V there is no room for an accumulation bias, and with the channel at 0.25 V the gate stays inverted over the 0.95 to 1.3 V window at every corner
   * - linear capacitors of metal and poly layers
     - cap_mim_m3_1
     - the kit's linear capacitor
   * - Cref 1.6 pF, Cin 1.6 pF, Ci 6.4 pF
     - Cs 0.86 pF, Cr1 1.08 pF, Cf1 40 MOS units (about 41 pF)
     - full-scale reversals must keep vout1 in the 0.35 V window, which sets Cr1 Vr against Cf1, and kT/C sets the floor under Cs
   * - Cref equal to Cin
     - Cr1 = 1.25 Cs
     - overload lies beyond full scale, as the specification asks
   * - Miller-type comparator with a latch
     - preamplified StrongARM latch with an SR latch
     - it must decide 5 mV inside the 5 ns non-overlap gap at ss_cold
   * - four-phase clock at 1 MHz
     - four-phase clock at 512 kHz, OSR 256
     - the specification's clock and band
   * - second integrator loaded only by its own network
     - Cl2 switched onto vout2 during phi1, when Cf2 alone closes OTA2's loop
     - OTA2's phi1 phase margin was 36 to 45 degrees without it (design notes)
   * - no decimator
     - sinc3 decimator by 256 in 26-bit arithmetic
     - the coulomb count needs a word at 2 kHz, and 26 bits keep a bitstream of all ones from wrapping
