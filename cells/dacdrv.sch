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
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=rstb}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=dl}
T {decision latch, transparent during phi1, dl low while rstb is low} 0 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/dlrbp_1.sym} 100 0 0 0 {name=xlat VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 -20 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 10 0 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 10 20 0 0 {name=l25 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 190 -20 0 1 {name=l3 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 190 0 0 1 {name=l4 sig_type=std_logic lab=dlb}
T {The latch opens on phi1, after phi2d has fallen, and closes before phi2d rises. A latch on phi2d itself opened on phi2d's slow falling edge while the gates still passed it.} 0 60 0 0 0.2 0.2 {}
T {reference selects, 0.5 pF each} 0 160 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 100 260 0 0 {name=xpn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 240 0 0 {name=l5 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 280 0 0 {name=l6 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 160 260 0 1 {name=l7 sig_type=std_logic lab=selp_n}
T {balanced edges keep each pair crossing together} 240 295 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 100 380 0 0 {name=xpa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 360 0 0 {name=l10 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 400 0 0 {name=l11 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 160 380 0 1 {name=l12 sig_type=std_logic lab=selp_p}
C {sky130_stdcells/nand2_1.sym} 100 520 0 0 {name=xnn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 500 0 0 {name=l15 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 540 0 0 {name=l16 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 160 520 0 1 {name=l17 sig_type=std_logic lab=seln_n}
C {sky130_stdcells/and2_1.sym} 100 640 0 0 {name=xna VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 620 0 0 {name=l20 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 40 660 0 0 {name=l21 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 160 640 0 1 {name=l22 sig_type=std_logic lab=seln_p}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 0 0 0 {name=Mppo W=6.0 L=0.15 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lppod sig_type=std_logic lab=selp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lppog sig_type=std_logic lab=selp_n}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=lppos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lppob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=Mnpo W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lnpod sig_type=std_logic lab=selp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lnpog sig_type=std_logic lab=selp_n}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lnpos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lnpob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 0 0 0 {name=Mppbo W=6.0 L=0.15 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 30 0 1 {name=lppbod sig_type=std_logic lab=selpb}
C {devices/lab_pin.sym} 3280 0 0 0 {name=lppbog sig_type=std_logic lab=selp_p}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=lppbos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 0 0 1 {name=lppbob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=Mnpbo W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=lnpbod sig_type=std_logic lab=selpb}
C {devices/lab_pin.sym} 3280 200 0 0 {name=lnpbog sig_type=std_logic lab=selp_p}
C {devices/lab_pin.sym} 3320 230 0 1 {name=lnpbos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 200 0 1 {name=lnpbob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 0 0 0 {name=Mpno W=6.0 L=0.15 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lpnod sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lpnog sig_type=std_logic lab=seln_n}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lpnos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lpnob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=Mnno W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=lnnod sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 3580 200 0 0 {name=lnnog sig_type=std_logic lab=seln_n}
C {devices/lab_pin.sym} 3620 230 0 1 {name=lnnos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=lnnob sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 0 0 0 {name=Mpnbo W=6.0 L=0.15 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 1 {name=lpnbod sig_type=std_logic lab=selnb}
C {devices/lab_pin.sym} 3880 0 0 0 {name=lpnbog sig_type=std_logic lab=seln_p}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=lpnbos sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 0 0 1 {name=lpnbob sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=Mnnbo W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 170 0 1 {name=lnnbod sig_type=std_logic lab=selnb}
C {devices/lab_pin.sym} 3880 200 0 0 {name=lnnbog sig_type=std_logic lab=seln_p}
C {devices/lab_pin.sym} 3920 230 0 1 {name=lnnbos sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 200 0 1 {name=lnnbob sig_type=std_logic lab=vss}
