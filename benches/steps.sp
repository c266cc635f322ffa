copsig full-scale reversals: +fs 10 cycles, -fs 20, +fs 20
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/copsig.spice
.include $ROOT/benches/references.inc

* input steps land in the clock's low half, away from sampling edges
vin_src vin_s 0 pwl(0 {vmid+0.5} {15.25*tclk} {vmid+0.5} {15.25*tclk+2n} {vmid-0.5}
+ {35.25*tclk} {vmid-0.5} {35.25*tclk+2n} {vmid+0.5})

.save v(clk) v(xdut.vout1) v(xdut.vout2)
* reltol below the default, because at the default the latches flip numerically on a long time step
* damped trapezoid, as in the modulator deck
.options method=trap reltol=3e-4 klu xmu=0.45
.control
tran 2n 108.4u 0 20n
* fifteen digits, because two accepted time points can lie within ten digits of each other
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(clk) v(xdut.vout1) v(xdut.vout2)
rusage all
.endc
.end
