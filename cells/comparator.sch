v {xschem version=3.1.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=rstb}
T {preamplifier} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1 L=221 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R2 L=221 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {loads, res_high_po of about 220 kohm for a gain near 10 with the latch inputs near vdd - 0.55 V} 500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=M1 W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l7 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 80 160 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 190 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=M2 W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 160 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 190 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 160 0 1 {name=l14 sig_type=std_logic lab=vss}
T {input pair, large area for offset, low threshold for headroom at vmid = 0.81 V} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 320 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 290 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 320 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 270 350 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 320 0 1 {name=l18 sig_type=std_logic lab=vss}
T {tail, one 5 uA bias unit} 350 340 0 0 0.2 0.2 {}
T {StrongARM latch, resets while clk is low} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1180 0 0 {name=M4 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1150 0 1 {name=l19 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 230 1180 0 0 {name=l20 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 1210 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 1180 0 1 {name=l22 sig_type=std_logic lab=vss}
T {clocked tail} 350 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1040 0 0 {name=M5 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l25 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M6 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l28 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l29 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l30 sig_type=std_logic lab=vss}
T {latch inputs, offset divided by the preamplifier gain} 500 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l31 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 80 900 0 0 {name=l32 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 120 930 0 1 {name=l33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 900 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l35 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l36 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 420 930 0 1 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 420 900 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l39 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 80 760 0 0 {name=l40 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 120 730 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 760 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 1 {name=l43 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 380 760 0 0 {name=l44 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 420 730 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 760 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {regenerative pair} 500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 790 0 1 {name=l47 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 680 760 0 0 {name=l48 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 730 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 760 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 790 0 1 {name=l51 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 760 0 0 {name=l52 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 730 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 760 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l55 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 680 960 0 0 {name=l56 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 930 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 960 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 990 0 1 {name=l59 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 880 960 0 0 {name=l60 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 930 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 960 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {reset switches, also clear the inner nodes to avoid memory} 1000 860 0 0 0.2 0.2 {}
T {SR latch, holds the decision while the StrongARM precharges} 0 1320 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 100 1420 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1420 0 0 {name=l63 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 140 1420 0 1 {name=l64 sig_type=std_logic lab=seta}
T {buffers, equal loads on both latch outputs whatever the stored state} 40 1455 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 1420 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l65 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l77 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 360 1420 0 1 {name=l66 sig_type=std_logic lab=setn}
C {sky130_stdcells/inv_1.sym} 100 1540 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1540 0 0 {name=l67 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 140 1540 0 1 {name=l68 sig_type=std_logic lab=resa}
C {sky130_stdcells/inv_1.sym} 300 1540 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1540 0 0 {name=l69 sig_type=std_logic lab=resa}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l70 sig_type=std_logic lab=resn}
C {sky130_stdcells/nand2_1.sym} 500 1420 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l71 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 440 1440 0 0 {name=l72 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 560 1420 0 1 {name=l73 sig_type=std_logic lab=q}
C {sky130_stdcells/nand3_1.sym} 500 1540 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l74 sig_type=std_logic lab=resn}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 1580 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 560 1540 0 1 {name=l76 sig_type=std_logic lab=qb}
T {rstb low forces qb high and q low, and holds the set side off, so set and reset never meet in reset whatever the StrongARM decides} 640 1560 0 0 0.2 0.2 {}
