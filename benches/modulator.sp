copsig modulator, 200 cycles at a dc input
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/copsig.spice
.include $ROOT/benches/references.inc

vin_src vin_s 0 {vmid + 0.5*xin}

.save v(bit) v(clk) v(vmid) v(xdut.vout1) v(xdut.vout2) v(xdut.strobe) v(xdut.phi2d) v(xdut.selp) v(xdut.seln) i(vsup)
* tight reltol, because at the default the latched comparator can flip numerically on a long time step
.options method=gear reltol=1e-4
.control
tran 2n 401.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(bit) v(clk) v(vmid) v(xdut.vout1) v(xdut.vout2) v(xdut.strobe) v(xdut.phi2d) v(xdut.selp) v(xdut.seln) i(vsup)
rusage all
.endc
.end
