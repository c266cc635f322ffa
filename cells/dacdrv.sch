v {xschem version=3.1.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=phi2d}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=selp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=selpb}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=seln}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=selnb}
T {decision latch, transparent during phi1} 0 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/dlxbp_1.sym} 100 0 0 0 {name=xlat VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 -10 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 10 10 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 190 -10 0 1 {name=l3 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 190 10 0 1 {name=l4 sig_type=std_logic lab=dlb}
T {The latch opens on phi1, after phi2d has fallen, and closes before phi2d rises. A latch on phi2d itself opened on phi2d's slow falling edge while the gates still passed it.} 0 60 0 0 0.2 0.2 {}
T {reference selects, 0.5 pF each} 0 160 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 100 260 0 0 {name=xpn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 240 0 0 {name=l5 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 280 0 0 {name=l6 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 160 260 0 1 {name=l7 sig_type=std_logic lab=selp_n}
C {sky130_stdcells/clkinv_4.sym} 300 260 0 0 {name=xpo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 260 0 0 {name=l8 sig_type=std_logic lab=selp_n}
C {devices/lab_pin.sym} 340 260 0 1 {name=l9 sig_type=std_logic lab=selp}
T {balanced edges keep each pair crossing together} 240 295 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 100 380 0 0 {name=xpa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 360 0 0 {name=l10 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 400 0 0 {name=l11 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 160 380 0 1 {name=l12 sig_type=std_logic lab=selp_p}
C {sky130_stdcells/clkinv_4.sym} 300 380 0 0 {name=xpbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 380 0 0 {name=l13 sig_type=std_logic lab=selp_p}
C {devices/lab_pin.sym} 340 380 0 1 {name=l14 sig_type=std_logic lab=selpb}
C {sky130_stdcells/nand2_1.sym} 100 520 0 0 {name=xnn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 500 0 0 {name=l15 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 540 0 0 {name=l16 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 160 520 0 1 {name=l17 sig_type=std_logic lab=seln_n}
C {sky130_stdcells/clkinv_4.sym} 300 520 0 0 {name=xno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 520 0 0 {name=l18 sig_type=std_logic lab=seln_n}
C {devices/lab_pin.sym} 340 520 0 1 {name=l19 sig_type=std_logic lab=seln}
C {sky130_stdcells/and2_1.sym} 100 640 0 0 {name=xna VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 620 0 0 {name=l20 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 660 0 0 {name=l21 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 160 640 0 1 {name=l22 sig_type=std_logic lab=seln_p}
C {sky130_stdcells/clkinv_4.sym} 300 640 0 0 {name=xnbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 640 0 0 {name=l23 sig_type=std_logic lab=seln_p}
C {devices/lab_pin.sym} 340 640 0 1 {name=l24 sig_type=std_logic lab=selnb}
