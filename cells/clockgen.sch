v {xschem version=3.1.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=phi1b}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=phi1d}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=phi1db}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=phi2}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=phi2b}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=phi2d}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=phi2db}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=strobe}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=rsto}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=rstob}
T {input clock split} 0 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 100 0 0 0 {name=xin1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 140 0 0 1 {name=l2 sig_type=std_logic lab=clkn}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=xin2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=clkp}
T {phase 1} 0 120 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 100 200 0 0 {name=xgate1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 180 0 0 {name=l5 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 40 220 0 0 {name=l6 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 160 200 0 1 {name=l7 sig_type=std_logic lab=on1}
T {non-overlap gate, held off until the other delayed phase has fallen} 40 235 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 200 0 0 {name=xph1_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 200 0 0 {name=l8 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 340 200 0 1 {name=l9 sig_type=std_logic lab=on1_n}
T {clock inverters, balanced edges keep each complementary pair crossing together} 440 235 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 300 0 0 {name=xph1_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 300 0 0 {name=l12 sig_type=std_logic lab=on1_n}
C {devices/lab_pin.sym} 540 300 0 1 {name=l13 sig_type=std_logic lab=on1_p}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=Mpext1_1 W=0.84 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l16 sig_type=std_logic lab=ext1_m}
C {devices/lab_pin.sym} 80 420 0 0 {name=l17 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 120 390 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 420 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=Mnext1_1 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l20 sig_type=std_logic lab=ext1_m}
C {devices/lab_pin.sym} 80 520 0 0 {name=l21 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 120 550 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 520 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=Mpext1_2 W=0.84 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l24 sig_type=std_logic lab=ext1}
C {devices/lab_pin.sym} 380 420 0 0 {name=l25 sig_type=std_logic lab=ext1_m}
C {devices/lab_pin.sym} 420 390 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 420 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=Mnext1_2 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l28 sig_type=std_logic lab=ext1}
C {devices/lab_pin.sym} 380 520 0 0 {name=l29 sig_type=std_logic lab=ext1_m}
C {devices/lab_pin.sym} 420 550 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 520 0 1 {name=l31 sig_type=std_logic lab=vss}
T {long-channel pair, extends the falling edge by at least 3 ns at ff} 700 460 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 100 540 0 0 {name=xdl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 520 0 0 {name=l32 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 40 560 0 0 {name=l33 sig_type=std_logic lab=ext1}
C {devices/lab_pin.sym} 160 540 0 1 {name=l34 sig_type=std_logic lab=dn1}
T {rises with the phase, falls after the extension} 40 575 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 640 0 0 {name=xdl1_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 640 0 0 {name=l37 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 340 640 0 1 {name=l38 sig_type=std_logic lab=dp1}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=Mpfb1_1 W=0.84 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l41 sig_type=std_logic lab=fb1_m}
C {devices/lab_pin.sym} 80 760 0 0 {name=l42 sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 120 730 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 760 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=Mnfb1_1 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l45 sig_type=std_logic lab=fb1_m}
C {devices/lab_pin.sym} 80 860 0 0 {name=l46 sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 120 890 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 860 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=Mpfb1_2 W=0.84 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 1 {name=l49 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 380 760 0 0 {name=l50 sig_type=std_logic lab=fb1_m}
C {devices/lab_pin.sym} 420 730 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 760 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=Mnfb1_2 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l53 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 380 860 0 0 {name=l54 sig_type=std_logic lab=fb1_m}
C {devices/lab_pin.sym} 420 890 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 860 0 1 {name=l56 sig_type=std_logic lab=vss}
T {long-channel pair, at least 2 ns from the delayed phase falling to the next phase rising at ff} 700 800 0 0 0.2 0.2 {}
T {phase 2} 0 820 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 100 900 0 0 {name=xgate2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 880 0 0 {name=l57 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 40 920 0 0 {name=l58 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 160 900 0 1 {name=l59 sig_type=std_logic lab=on2}
C {sky130_stdcells/inv_2.sym} 300 900 0 0 {name=xph2_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 900 0 0 {name=l60 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 340 900 0 1 {name=l61 sig_type=std_logic lab=on2_n}
C {sky130_stdcells/inv_2.sym} 500 1000 0 0 {name=xph2_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l64 sig_type=std_logic lab=on2_n}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l65 sig_type=std_logic lab=on2_p}
C {sky130_fd_pr/pfet_01v8.sym} 100 1120 0 0 {name=Mpext2_1 W=0.84 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l68 sig_type=std_logic lab=ext2_m}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l69 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1120 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=Mnext2_1 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l72 sig_type=std_logic lab=ext2_m}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l73 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=Mpext2_2 W=0.84 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l76 sig_type=std_logic lab=ext2}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l77 sig_type=std_logic lab=ext2_m}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1220 0 0 {name=Mnext2_2 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l80 sig_type=std_logic lab=ext2}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l81 sig_type=std_logic lab=ext2_m}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_stdcells/nor2_1.sym} 100 1240 0 0 {name=xdl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 1220 0 0 {name=l84 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 40 1260 0 0 {name=l85 sig_type=std_logic lab=ext2}
C {devices/lab_pin.sym} 160 1240 0 1 {name=l86 sig_type=std_logic lab=dn2}
C {sky130_stdcells/inv_2.sym} 300 1340 0 0 {name=xdl2_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l89 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 340 1340 0 1 {name=l90 sig_type=std_logic lab=dp2}
C {sky130_fd_pr/pfet_01v8.sym} 100 1460 0 0 {name=Mpfb2_1 W=0.84 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1490 0 1 {name=l93 sig_type=std_logic lab=fb2_m}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l94 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1460 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1560 0 0 {name=Mnfb2_1 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l97 sig_type=std_logic lab=fb2_m}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l98 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1460 0 0 {name=Mpfb2_2 W=0.84 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l101 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 380 1460 0 0 {name=l102 sig_type=std_logic lab=fb2_m}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1460 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=Mnfb2_2 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l105 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l106 sig_type=std_logic lab=fb2_m}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l108 sig_type=std_logic lab=vss}
T {comparator strobe, high while phi2 is low} 0 1640 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 100 1720 0 0 {name=xstb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1720 0 0 {name=l109 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 140 1720 0 1 {name=l110 sig_type=std_logic lab=strobe}
T {reset buffer, 2 pF loads} 0 1820 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 100 1900 0 0 {name=xrst1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1900 0 0 {name=l111 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 140 1900 0 1 {name=l112 sig_type=std_logic lab=rstn}
C {sky130_stdcells/inv_2.sym} 300 2000 0 0 {name=xrst3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 2000 0 0 {name=l115 sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l116 sig_type=std_logic lab=rstp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 0 0 0 {name=Mpph1_o W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lpph1_od sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lpph1_og sig_type=std_logic lab=on1_n}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=lpph1_os sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lpph1_ob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=Mnph1_o W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lnph1_od sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lnph1_og sig_type=std_logic lab=on1_n}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lnph1_os sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lnph1_ob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 0 0 0 {name=Mpph1_bo W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 30 0 1 {name=lpph1_bod sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 3280 0 0 0 {name=lpph1_bog sig_type=std_logic lab=on1_p}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=lpph1_bos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 0 0 1 {name=lpph1_bob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=Mnph1_bo W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=lnph1_bod sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 3280 200 0 0 {name=lnph1_bog sig_type=std_logic lab=on1_p}
C {devices/lab_pin.sym} 3320 230 0 1 {name=lnph1_bos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 200 0 1 {name=lnph1_bob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 0 0 0 {name=Mpdl1_o W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lpdl1_od sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lpdl1_og sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lpdl1_os sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lpdl1_ob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=Mndl1_o W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=lndl1_od sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 3580 200 0 0 {name=lndl1_og sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 3620 230 0 1 {name=lndl1_os sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=lndl1_ob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 0 0 0 {name=Mpdl1_bo W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 1 {name=lpdl1_bod sig_type=std_logic lab=phi1db}
C {devices/lab_pin.sym} 3880 0 0 0 {name=lpdl1_bog sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=lpdl1_bos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 0 0 1 {name=lpdl1_bob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=Mndl1_bo W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 170 0 1 {name=lndl1_bod sig_type=std_logic lab=phi1db}
C {devices/lab_pin.sym} 3880 200 0 0 {name=lndl1_bog sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 3920 230 0 1 {name=lndl1_bos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 200 0 1 {name=lndl1_bob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 0 0 0 {name=Mpph2_o W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 1 {name=lpph2_od sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lpph2_og sig_type=std_logic lab=on2_n}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=lpph2_os sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=lpph2_ob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=Mnph2_o W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 1 {name=lnph2_od sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 4180 200 0 0 {name=lnph2_og sig_type=std_logic lab=on2_n}
C {devices/lab_pin.sym} 4220 230 0 1 {name=lnph2_os sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 200 0 1 {name=lnph2_ob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 0 0 0 {name=Mpph2_bo W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 30 0 1 {name=lpph2_bod sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 4480 0 0 0 {name=lpph2_bog sig_type=std_logic lab=on2_p}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=lpph2_bos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 0 0 1 {name=lpph2_bob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 200 0 0 {name=Mnph2_bo W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 170 0 1 {name=lnph2_bod sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 4480 200 0 0 {name=lnph2_bog sig_type=std_logic lab=on2_p}
C {devices/lab_pin.sym} 4520 230 0 1 {name=lnph2_bos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 200 0 1 {name=lnph2_bob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4800 0 0 0 {name=Mpdl2_o W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 0 1 {name=lpdl2_od sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 4780 0 0 0 {name=lpdl2_og sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=lpdl2_os sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 0 0 1 {name=lpdl2_ob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=Mndl2_o W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=lndl2_od sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 4780 200 0 0 {name=lndl2_og sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 4820 230 0 1 {name=lndl2_os sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 200 0 1 {name=lndl2_ob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5100 0 0 0 {name=Mpdl2_bo W=12.0 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 30 0 1 {name=lpdl2_bod sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 5080 0 0 0 {name=lpdl2_bog sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=lpdl2_bos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5120 0 0 1 {name=lpdl2_bob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 200 0 0 {name=Mndl2_bo W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 170 0 1 {name=lndl2_bod sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 5080 200 0 0 {name=lndl2_bog sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 5120 230 0 1 {name=lndl2_bos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 200 0 1 {name=lndl2_bob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 0 0 0 {name=Mprst2 W=8.0 L=0.15 nf=8 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 30 0 1 {name=lprst2d sig_type=std_logic lab=rsto}
C {devices/lab_pin.sym} 5380 0 0 0 {name=lprst2g sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=lprst2s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 0 0 1 {name=lprst2b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=Mnrst2 W=5.2 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 170 0 1 {name=lnrst2d sig_type=std_logic lab=rsto}
C {devices/lab_pin.sym} 5380 200 0 0 {name=lnrst2g sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 5420 230 0 1 {name=lnrst2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 200 0 1 {name=lnrst2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5700 0 0 0 {name=Mprst4 W=8.0 L=0.15 nf=8 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5720 30 0 1 {name=lprst4d sig_type=std_logic lab=rstob}
C {devices/lab_pin.sym} 5680 0 0 0 {name=lprst4g sig_type=std_logic lab=rstp}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=lprst4s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5720 0 0 1 {name=lprst4b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 200 0 0 {name=Mnrst4 W=5.2 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 170 0 1 {name=lnrst4d sig_type=std_logic lab=rstob}
C {devices/lab_pin.sym} 5680 200 0 0 {name=lnrst4g sig_type=std_logic lab=rstp}
C {devices/lab_pin.sym} 5720 230 0 1 {name=lnrst4s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5720 200 0 1 {name=lnrst4b sig_type=std_logic lab=vss}
