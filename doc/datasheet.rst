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
     - CMOS, changes just after clk rises, stable while clk is low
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

One unit of u1 is Cr1 Vr / Cf1, which moves vout1 by about 13 mV at tt and 15 mV at ss_cold, where the capacitors bench (run with --corner ss_cold) gives 124 fF for the MIM unit, so the 0.35 V window about vcap holds about 12 units. Full-scale reversals take vout1 to 1.295 V at ss_cold in the sign-off run (steps bench, integrator1 extracted), and OTA2's own saturation is what bounds u2 there. One unit of u2 is 50 mV.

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

Results
-------

Every figure below is from the sign-off run in .ci/run on a clean clone of commit e13947c, 2026-12-23 (`signoff run` on signoff/copsig.toml, verdict SIGNOFF OPEN with only the model, agreement, decimator and flow rows open, and on signoff/integrator1.toml, verdict SIGNOFF PASS). integrator1 is simulated from its layout, extracted for capacitance with parallel fingers merged (tools/merge_fingers.py), and every other cell from its schematic.

Weighted-mean error of the bitstream (% FS, modulator bench, 200 cycles after reset, cycles 9 to 200 weighted):

.. list-table::
   :header-rows: 1

   * - Corner
     - xin = -0.6
     - xin = 0
     - xin = 0.6
     - Power (uW)
   * - tt
     - 0.27
     - 0.27
     - 0.32
     - 314.3
   * - ss_cold
     - 0.27
     - 0.24
     - 0.27
     - 292.4
   * - ss_hot
     - 0.03
     - 0.03
     - 0.02
     - 283.0
   * - ff_hot
     - 0.03
     - 0.05
     - 0.08
     - 337.1

The specification's limit is 3% FS at every corner and 320 uW at tt. Power is vdd times the mean supply current over the measured cycles plus the ibias current.

In-band input-referred noise from 10 Hz to 1 kHz (uV rms, noise bench). This is an estimate, because ngspice has no periodic noise analysis: OTA1's in-band noise from .noise times (Cs + Cr1)/Cs, OTA1's wideband noise on the summing node integrated to 1 GHz and folded into the band, kT/C of Cs and Cr1 in both phases, and the second integrator's kT/C shaped by the first. The comparator's noise is not included.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 in band
     - OTA1 folded
     - Cs kT/C
     - Cr1 kT/C
     - Second integrator
     - Total
   * - tt
     - 5.52
     - 5.41
     - 6.09
     - 6.81
     - 0.97
     - 12.00
   * - ss_cold
     - 5.26
     - 4.76
     - 5.02
     - 5.61
     - 0.75
     - 10.37
   * - ss_hot
     - 5.71
     - 5.90
     - 6.22
     - 6.95
     - 0.93
     - 12.46
   * - ff_hot
     - 5.58
     - 5.96
     - 7.14
     - 7.99
     - 1.22
     - 13.53

The limit is 20 uV rms. The stretch goal of 12 uV rms is missed at tt (by 1 nV), ss_hot and ff_hot, mostly because of kT/C of the 0.11 pF MIM units that the reversal window asks for.

.. image:: noise_tt.png

Stability in each integrator's own feedback network, the worst over phi1 and phi2 and over output levels (stability1 over vout1 from 0.95 to 1.30 V, stability2 over vmid plus and minus 0.15 V, both in 25 mV steps):

.. list-table::
   :header-rows: 1

   * - OTA
     - Loop gain (dB)
     - Phase margin (deg)
     - Unity gain (MHz)
   * - OTA1, integrator1 extracted
     - 64.5 (ss_hot)
     - 63.9 (ff_hot)
     - 5.34 (ss_hot)
   * - OTA2, schematic
     - 64.1 (ff_hot), 63.5 at ff, 85 C, 1.62 V
     - 66.2 (ff_hot)
     - 5.75 (ff_hot)

OTA1's least saturation margins are 353 mV for the tail and 56 mV for the top mirror and sinks (ss_cold). On the drawn core alone (signoff/integrator1.toml) OTA1's loop gain is at least 64.5 dB, and the first integrator's input-referred offset at x = 0 over 30 mismatch samples at tt lies within -0.82 to +0.31% FS at the mean plus and minus 3 sigma. The comparator's offset sigma over 30 mismatch samples at tt is 3.29 mV (limit 15 mV), and it decides a 5 mV input within 0.50 ns at ss_cold. After a 20 us supply ramp with rst high the modulator settles in 0 cycles at every corner (startup bench), and through full-scale reversals vout1 stays within 1.015 to 1.295 V (steps bench, ss_cold), 5 mV inside the window. The clock generator's non-overlap gap is at least 8.2 ns, its delayed phases fall at least 5.4 ns late, and the strobe leads phi1d's rise by at least 7.7 ns (ff_hot).

.. image:: modulator_tt.png

The figures are drawn by tools/plot_datasheet.py from the same run. The range crossings, run once outside CI, are in crossings.rst.

Layout
------

integrator1 is drawn by layout/integrator1.tcl (`make layout`) from the kit's own devices in one row under one metal4 track per net: OTA1 with its pair in A B B A order and end dummies, the 44 MOS units in the order 10-1-10-1-1-10-1-10 with dummy rows above and below, the MIM array with Cs and Cr1 interleaved and ringed by dummies, and each switch beside the plate that it drives. The block covers 0.50 mm2, 2.65 mm by 0.19 mm. Its extraction adds 4,983 fF of wiring capacitance (integrator1.wiring_fF), most of it on the long vout1, cf1_g and sum1 tracks, and OTA1 was widened by about 10% to keep its unity-gain frequency above 5 MHz with that load (design notes). A two-dimensional arrangement would shorten those tracks.

.. image:: integrator1_layout.png

The image is drawn by tools/plot_layout.py (`make layout-plot`) from build/integrator1.gds.

Changes from the 5 V design
---------------------------

.. list-table::
   :header-rows: 1

   * - 5 V design (Chapter IV, Structural Design, sections IV.2 to IV.6)
     - Copsig
   * - 0.7 um digital CMOS at plus and minus 2.5 V
     - SKY130 at 1.62 to 1.98 V
   * - MOS capacitors in accumulation, biased by an extra clock phase
     - nfet_01v8_lvt gates in strong inversion, channels on the 0.25 V virtual ground, no extra phase
   * - linear capacitors of metal and poly layers
     - cap_mim_m3_1
   * - Cref 1.6 pF, Cin 1.6 pF, Ci 6.4 pF
     - Cs 0.86 pF, Cr1 1.08 pF, Cf1 40 MOS units (about 41 pF), sized by the 0.35 V window and kT/C
   * - Miller-type comparator with a latch
     - preamplified StrongARM latch with an SR latch
   * - four-phase clock at 1 MHz
     - four-phase clock at 512 kHz, OSR 256
   * - second integrator loaded only by its own network
     - Cl2 switched onto vout2 during phi1, when Cf2 alone closes OTA2's loop
