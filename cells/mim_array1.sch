v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=cs_t}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=cs_b}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=cr_t}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=cr_b}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=cs_t}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 0 0 0 {name=CS2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l3 lab=cs_t}
C {devices/lab_pin.sym} 140 30 0 1 {name=l4 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=CS3 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=cs_t}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CS4 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=cs_t}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CS5 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l9 lab=cs_t}
C {devices/lab_pin.sym} 560 30 0 1 {name=l10 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CS6 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l11 lab=cs_t}
C {devices/lab_pin.sym} 700 30 0 1 {name=l12 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=CS7 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 1 {name=l13 lab=cs_t}
C {devices/lab_pin.sym} 0 150 0 1 {name=l14 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 120 0 0 {name=CS8 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 1 {name=l15 lab=cs_t}
C {devices/lab_pin.sym} 140 150 0 1 {name=l16 lab=cs_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 120 0 0 {name=CR1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 90 0 1 {name=l17 lab=cr_t}
C {devices/lab_pin.sym} 280 150 0 1 {name=l18 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 120 0 0 {name=CR2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=cr_t}
C {devices/lab_pin.sym} 420 150 0 1 {name=l20 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 120 0 0 {name=CR3 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 1 {name=l21 lab=cr_t}
C {devices/lab_pin.sym} 560 150 0 1 {name=l22 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=CR4 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 1 {name=l23 lab=cr_t}
C {devices/lab_pin.sym} 700 150 0 1 {name=l24 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CR5 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 lab=cr_t}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 240 0 0 {name=CR6 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 210 0 1 {name=l27 lab=cr_t}
C {devices/lab_pin.sym} 140 270 0 1 {name=l28 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 240 0 0 {name=CR7 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l29 lab=cr_t}
C {devices/lab_pin.sym} 280 270 0 1 {name=l30 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 0 0 {name=CR8 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l31 lab=cr_t}
C {devices/lab_pin.sym} 420 270 0 1 {name=l32 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 240 0 0 {name=CR9 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 210 0 1 {name=l33 lab=cr_t}
C {devices/lab_pin.sym} 560 270 0 1 {name=l34 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 240 0 0 {name=CR10 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 1 {name=l35 lab=cr_t}
C {devices/lab_pin.sym} 700 270 0 1 {name=l36 lab=cr_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CD1 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 0 390 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 360 0 0 {name=CD2 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 140 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 140 390 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 360 0 0 {name=CD3 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 280 390 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 360 0 0 {name=CD4 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 390 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 360 0 0 {name=CD5 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 560 390 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 360 0 0 {name=CD6 W=7.2 L=7.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 700 390 0 1 {name=l48 lab=vss}
T {0.11 pF units (7.2 x 7.2 um): Cs 8 units, Cr1 10 units, so Cr1/Cs = 1.25 sets overload at 1.25 FS} 0 -160 0 0 0.25 0.25 {}
T {top plates face the summing node; 6 dummies fill the 4 x 6 common-centroid grid} 0 -130 0 0 0.25 0.25 {}
T {grid, rows from the top: D S R R S D / R S R D S R / R S D R S R / D S R R S D} 0 -100 0 0 0.25 0.25 {}
