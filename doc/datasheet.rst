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
     - cap_mim_m3_1, 7.2 by 7.2 um, on vout2 during phi1 only
     - 2.16 pF

One unit of u1 is Cr1 Vr / Cf1, which moves vout1 by about 13 mV at tt and 15 mV at ss_cold, where the capacitors bench (run with --corner ss_cold) gives 124 fF for the MIM unit, so the 0.35 V window about vcap holds about 12 units. Full-scale reversals take vout1 to 1.282 V at ss_cold in the sign-off run (steps bench, schematic), about 10.5 units, and OTA2's own saturation is what bounds u2 there. One unit of u2 is 50 mV.

Clocking
--------

.. list-table::
   :header-rows: 1

   * - Phase
     - When
     - Closes
   * - phi1
     - clk high, less the non-overlap gap
     - right plates to vg, Cl2 onto vout2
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

Every figure below is from the sign-off run in .ci/run on a clean clone of commit f848d02, 2026-12-23 (`signoff run signoff/copsig.toml`, verdict SIGNOFF OPEN) on the schematic netlists with estimated wire loads. Nothing is extracted yet.

Weighted-mean error of the bitstream (% FS, modulator bench, 200 cycles after reset, cycles 9 to 200 weighted):

.. list-table::
   :header-rows: 1

   * - Corner
     - xin = -0.6
     - xin = 0
     - xin = 0.6
     - Power (uW)
   * - tt
     - 0.62
     - 0.56
     - 0.64
     - 282.9
   * - ss_cold
     - 0.43
     - 0.51
     - 0.48
     - 262.9
   * - ss_hot
     - 0.33
     - 0.38
     - 0.35
     - 254.7
   * - ff_hot
     - 0.62
     - 0.67
     - 0.67
     - 303.6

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
     - 5.67
     - 5.37
     - 6.09
     - 6.81
     - 0.97
     - 12.06
   * - ss_cold
     - 5.43
     - 4.66
     - 5.02
     - 5.61
     - 0.75
     - 10.42
   * - ss_hot
     - 5.85
     - 5.83
     - 6.22
     - 6.95
     - 0.93
     - 12.49
   * - ff_hot
     - 5.71
     - 5.95
     - 7.14
     - 7.99
     - 1.22
     - 13.57

The limit is 20 uV rms. The stretch goal of 12 uV rms is missed at three corners, mostly by kT/C of the 0.11 pF MIM units that the reversal window asks for.

.. image:: noise_tt.png

Stability in each integrator's own feedback network, the worst over phi1 and phi2 and over output levels (stability1 at vout1 = 0.95 and 1.30 V, stability2 at vmid and vmid plus and minus 0.225 V):

.. list-table::
   :header-rows: 1

   * - OTA
     - Loop gain (dB)
     - Phase margin (deg)
     - Unity gain (MHz)
   * - OTA1
     - 66.0 (ss_hot)
     - 66.3 (ff_hot)
     - 5.41 (ss_hot)
   * - OTA2
     - 60.9 (ff_hot)
     - 62.0 (ff_hot)
     - 5.23 (ff_hot)

The comparator's offset sigma over 30 mismatch samples at tt is 2.93 mV (limit 15 mV), and it decides a 5 mV input within 0.70 ns at ss_cold. After a 20 us supply ramp with rst high the modulator settles in 0 cycles at every corner (startup bench), and through full-scale reversals vout1 stays within 1.021 to 1.282 V (steps bench, ss_cold). The clock generator's non-overlap gap is at least 8.1 ns and its delayed phases fall at least 5.4 ns late (ff_hot).

.. image:: modulator_tt.png

The figures are drawn by tools/plot_datasheet.py from the same run.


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
