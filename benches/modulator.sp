copsig modulator, 200 cycles at a dc input
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/copsig.spice
.include $ROOT/benches/references.inc

vin_src vin_s 0 {vmid + 0.5*xin}

.save v(bit) v(clk) v(rst) v(vmid) v(xdut.vout1) v(xdut.vout2) v(xdut.strobe) v(xdut.phi2d) v(xdut.selp) v(xdut.seln) i(vsup)
* reltol 3e-4 gives the weighted mean of 1e-4 within one step of the 200-cycle mean; ngspice's
* default of 1e-3 flips the latches on long time steps (12.99% FS and 24 wrong decisions at tt)
* xmu 0.45 damps the trapezoid, because undamped it swapped the latched StrongARM as a step grew
* after clk fell (one wrong decision at ss_hot, xin = 0.6)
.options method=trap reltol=3e-4 klu xmu=0.45
.control
tran 2n 401.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(bit) v(clk) v(rst) v(vmid) v(xdut.vout1) v(xdut.vout2) v(xdut.strobe) v(xdut.phi2d) v(xdut.selp) v(xdut.seln) i(vsup)
rusage all
.endc
.end
