copsig full-scale reversals: +fs 10 cycles, -fs 20, +fs 20
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/copsig.spice
.include $ROOT/benches/references.inc

* input steps land in the clock's low half, away from sampling edges
vin_src vin_s 0 pwl(0 {vmid+0.5} {15.25*tclk} {vmid+0.5} {15.25*tclk+2n} {vmid-0.5}
+ {35.25*tclk} {vmid-0.5} {35.25*tclk+2n} {vmid+0.5})

.save v(clk) v(xdut.vout1) v(xdut.vout2)
* tight reltol, because at the default the latched comparator can flip numerically on a long time step
.options method=gear reltol=1e-4
.control
tran 2n 108.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(clk) v(xdut.vout1) v(xdut.vout2)
rusage all
.endc
.end
