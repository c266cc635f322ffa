v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=cr2_t}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=cr2_b}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=cf2_t}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=cf2_b}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=cl2_t}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=cl2_b}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=cr2_t}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=cr2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 0 0 0 {name=CR2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l3 lab=cr2_t}
C {devices/lab_pin.sym} 140 30 0 1 {name=l4 lab=cr2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=CF1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=cf2_t}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CF2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=cf2_t}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CF3 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l9 lab=cf2_t}
C {devices/lab_pin.sym} 560 30 0 1 {name=l10 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CF4 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l11 lab=cf2_t}
C {devices/lab_pin.sym} 700 30 0 1 {name=l12 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=CF5 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 1 {name=l13 lab=cf2_t}
C {devices/lab_pin.sym} 0 150 0 1 {name=l14 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 120 0 0 {name=CF6 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 1 {name=l15 lab=cf2_t}
C {devices/lab_pin.sym} 140 150 0 1 {name=l16 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 120 0 0 {name=CF7 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 90 0 1 {name=l17 lab=cf2_t}
C {devices/lab_pin.sym} 280 150 0 1 {name=l18 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 120 0 0 {name=CF8 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=cf2_t}
C {devices/lab_pin.sym} 420 150 0 1 {name=l20 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 120 0 0 {name=CF9 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 1 {name=l21 lab=cf2_t}
C {devices/lab_pin.sym} 560 150 0 1 {name=l22 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=CF10 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 1 {name=l23 lab=cf2_t}
C {devices/lab_pin.sym} 700 150 0 1 {name=l24 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CF11 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 lab=cf2_t}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 240 0 0 {name=CF12 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 210 0 1 {name=l27 lab=cf2_t}
C {devices/lab_pin.sym} 140 270 0 1 {name=l28 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 240 0 0 {name=CF13 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l29 lab=cf2_t}
C {devices/lab_pin.sym} 280 270 0 1 {name=l30 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 0 0 {name=CF14 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l31 lab=cf2_t}
C {devices/lab_pin.sym} 420 270 0 1 {name=l32 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 240 0 0 {name=CF15 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 210 0 1 {name=l33 lab=cf2_t}
C {devices/lab_pin.sym} 560 270 0 1 {name=l34 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 240 0 0 {name=CF16 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 1 {name=l35 lab=cf2_t}
C {devices/lab_pin.sym} 700 270 0 1 {name=l36 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CF17 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l37 lab=cf2_t}
C {devices/lab_pin.sym} 0 390 0 1 {name=l38 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 360 0 0 {name=CF18 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 330 0 1 {name=l39 lab=cf2_t}
C {devices/lab_pin.sym} 140 390 0 1 {name=l40 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 360 0 0 {name=CF19 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 330 0 1 {name=l41 lab=cf2_t}
C {devices/lab_pin.sym} 280 390 0 1 {name=l42 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 360 0 0 {name=CF20 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l43 lab=cf2_t}
C {devices/lab_pin.sym} 420 390 0 1 {name=l44 lab=cf2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 360 0 0 {name=CL1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 330 0 1 {name=l45 lab=cl2_t}
C {devices/lab_pin.sym} 560 390 0 1 {name=l46 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 360 0 0 {name=CL2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 1 {name=l47 lab=cl2_t}
C {devices/lab_pin.sym} 700 390 0 1 {name=l48 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CL3 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l49 lab=cl2_t}
C {devices/lab_pin.sym} 0 510 0 1 {name=l50 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 480 0 0 {name=CL4 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 450 0 1 {name=l51 lab=cl2_t}
C {devices/lab_pin.sym} 140 510 0 1 {name=l52 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 480 0 0 {name=CL5 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l53 lab=cl2_t}
C {devices/lab_pin.sym} 280 510 0 1 {name=l54 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 480 0 0 {name=CL6 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l55 lab=cl2_t}
C {devices/lab_pin.sym} 420 510 0 1 {name=l56 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 480 0 0 {name=CL7 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 450 0 1 {name=l57 lab=cl2_t}
C {devices/lab_pin.sym} 560 510 0 1 {name=l58 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 480 0 0 {name=CL8 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 450 0 1 {name=l59 lab=cl2_t}
C {devices/lab_pin.sym} 700 510 0 1 {name=l60 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CL9 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l61 lab=cl2_t}
C {devices/lab_pin.sym} 0 630 0 1 {name=l62 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 600 0 0 {name=CL10 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 570 0 1 {name=l63 lab=cl2_t}
C {devices/lab_pin.sym} 140 630 0 1 {name=l64 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 600 0 0 {name=CL11 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l65 lab=cl2_t}
C {devices/lab_pin.sym} 280 630 0 1 {name=l66 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 600 0 0 {name=CL12 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l67 lab=cl2_t}
C {devices/lab_pin.sym} 420 630 0 1 {name=l68 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=CL13 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 1 {name=l69 lab=cl2_t}
C {devices/lab_pin.sym} 560 630 0 1 {name=l70 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CL14 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l71 lab=cl2_t}
C {devices/lab_pin.sym} 700 630 0 1 {name=l72 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CL15 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 1 {name=l73 lab=cl2_t}
C {devices/lab_pin.sym} 0 750 0 1 {name=l74 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 720 0 0 {name=CL16 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 690 0 1 {name=l75 lab=cl2_t}
C {devices/lab_pin.sym} 140 750 0 1 {name=l76 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 720 0 0 {name=CL17 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 1 {name=l77 lab=cl2_t}
C {devices/lab_pin.sym} 280 750 0 1 {name=l78 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 720 0 0 {name=CL18 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l79 lab=cl2_t}
C {devices/lab_pin.sym} 420 750 0 1 {name=l80 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 720 0 0 {name=CL19 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 690 0 1 {name=l81 lab=cl2_t}
C {devices/lab_pin.sym} 560 750 0 1 {name=l82 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 720 0 0 {name=CL20 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 690 0 1 {name=l83 lab=cl2_t}
C {devices/lab_pin.sym} 700 750 0 1 {name=l84 lab=cl2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CD1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 810 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 0 870 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 840 0 0 {name=CD2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 140 870 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 840 0 0 {name=CD3 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 280 870 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 840 0 0 {name=CD4 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 420 870 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 840 0 0 {name=CD5 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 810 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 560 870 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 840 0 0 {name=CD6 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 700 870 0 1 {name=l96 lab=vss}
T {the same 0.11 pF unit as Cr1, so c = 0.5 by unit counts; Cr2 2 units and Cf2 20 units make one unit of u2 50 mV} 0 -160 0 0 0.25 0.25 {}
T {Cl2, 20 units, loads vout2 in phi1 only, when Cf2 alone closes OTA2's loop and its crossing would pass the folding poles. Its top plates sit on vout2 and its bottom plates on cl2_b, which an NMOS grounds in phi1} 0 -130 0 0 0.25 0.25 {}
T {grid: D F L L F D / L F L F F L / F L F L L F / L F D R F L / L F R D F L / F L L F L F / L F F L F L / D F L L F D, Cr2 at the centre} 0 -100 0 0 0.25 0.25 {}
