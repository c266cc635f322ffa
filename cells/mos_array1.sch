v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vout1}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=sum1}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=cin2_g}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=cin2_ch}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MCF1 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=sum1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vout1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sum1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MCF2 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=sum1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=vout1}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=sum1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MCF3 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=sum1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=vout1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=sum1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MCF4 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=sum1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=vout1}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=sum1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=MCF5 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=sum1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=vout1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=sum1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MCF6 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=sum1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=vout1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=sum1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MCF7 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l25 lab=sum1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=vout1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l27 lab=sum1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=MCF8 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l29 lab=sum1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l30 lab=vout1}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l31 lab=sum1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MCF9 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l33 lab=sum1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l34 lab=vout1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l35 lab=sum1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 120 0 0 {name=MCF10 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 90 0 1 {name=l37 lab=sum1}
C {devices/lab_pin.sym} 140 120 0 0 {name=l38 lab=vout1}
C {devices/lab_pin.sym} 180 150 0 1 {name=l39 lab=sum1}
C {devices/lab_pin.sym} 180 120 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 120 0 0 {name=MCF11 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 90 0 1 {name=l41 lab=sum1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l42 lab=vout1}
C {devices/lab_pin.sym} 340 150 0 1 {name=l43 lab=sum1}
C {devices/lab_pin.sym} 340 120 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 120 0 0 {name=MCF12 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 90 0 1 {name=l45 lab=sum1}
C {devices/lab_pin.sym} 460 120 0 0 {name=l46 lab=vout1}
C {devices/lab_pin.sym} 500 150 0 1 {name=l47 lab=sum1}
C {devices/lab_pin.sym} 500 120 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 120 0 0 {name=MCF13 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 90 0 1 {name=l49 lab=sum1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l50 lab=vout1}
C {devices/lab_pin.sym} 660 150 0 1 {name=l51 lab=sum1}
C {devices/lab_pin.sym} 660 120 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=MCF14 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l53 lab=sum1}
C {devices/lab_pin.sym} 780 120 0 0 {name=l54 lab=vout1}
C {devices/lab_pin.sym} 820 150 0 1 {name=l55 lab=sum1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 120 0 0 {name=MCF15 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 90 0 1 {name=l57 lab=sum1}
C {devices/lab_pin.sym} 940 120 0 0 {name=l58 lab=vout1}
C {devices/lab_pin.sym} 980 150 0 1 {name=l59 lab=sum1}
C {devices/lab_pin.sym} 980 120 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 120 0 0 {name=MCF16 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l61 lab=sum1}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l62 lab=vout1}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l63 lab=sum1}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MCF17 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l65 lab=sum1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l66 lab=vout1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l67 lab=sum1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 240 0 0 {name=MCF18 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 210 0 1 {name=l69 lab=sum1}
C {devices/lab_pin.sym} 140 240 0 0 {name=l70 lab=vout1}
C {devices/lab_pin.sym} 180 270 0 1 {name=l71 lab=sum1}
C {devices/lab_pin.sym} 180 240 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 240 0 0 {name=MCF19 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 1 {name=l73 lab=sum1}
C {devices/lab_pin.sym} 300 240 0 0 {name=l74 lab=vout1}
C {devices/lab_pin.sym} 340 270 0 1 {name=l75 lab=sum1}
C {devices/lab_pin.sym} 340 240 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 240 0 0 {name=MCF20 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 1 {name=l77 lab=sum1}
C {devices/lab_pin.sym} 460 240 0 0 {name=l78 lab=vout1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l79 lab=sum1}
C {devices/lab_pin.sym} 500 240 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=MCF21 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l81 lab=sum1}
C {devices/lab_pin.sym} 620 240 0 0 {name=l82 lab=vout1}
C {devices/lab_pin.sym} 660 270 0 1 {name=l83 lab=sum1}
C {devices/lab_pin.sym} 660 240 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 240 0 0 {name=MCF22 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l85 lab=sum1}
C {devices/lab_pin.sym} 780 240 0 0 {name=l86 lab=vout1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l87 lab=sum1}
C {devices/lab_pin.sym} 820 240 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 240 0 0 {name=MCF23 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 1 {name=l89 lab=sum1}
C {devices/lab_pin.sym} 940 240 0 0 {name=l90 lab=vout1}
C {devices/lab_pin.sym} 980 270 0 1 {name=l91 lab=sum1}
C {devices/lab_pin.sym} 980 240 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 240 0 0 {name=MCF24 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l93 lab=sum1}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l94 lab=vout1}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l95 lab=sum1}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MCF25 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l97 lab=sum1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l98 lab=vout1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l99 lab=sum1}
C {devices/lab_pin.sym} 20 360 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 360 0 0 {name=MCF26 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 330 0 1 {name=l101 lab=sum1}
C {devices/lab_pin.sym} 140 360 0 0 {name=l102 lab=vout1}
C {devices/lab_pin.sym} 180 390 0 1 {name=l103 lab=sum1}
C {devices/lab_pin.sym} 180 360 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 360 0 0 {name=MCF27 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 330 0 1 {name=l105 lab=sum1}
C {devices/lab_pin.sym} 300 360 0 0 {name=l106 lab=vout1}
C {devices/lab_pin.sym} 340 390 0 1 {name=l107 lab=sum1}
C {devices/lab_pin.sym} 340 360 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 360 0 0 {name=MCF28 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 330 0 1 {name=l109 lab=sum1}
C {devices/lab_pin.sym} 460 360 0 0 {name=l110 lab=vout1}
C {devices/lab_pin.sym} 500 390 0 1 {name=l111 lab=sum1}
C {devices/lab_pin.sym} 500 360 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 360 0 0 {name=MCF29 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 330 0 1 {name=l113 lab=sum1}
C {devices/lab_pin.sym} 620 360 0 0 {name=l114 lab=vout1}
C {devices/lab_pin.sym} 660 390 0 1 {name=l115 lab=sum1}
C {devices/lab_pin.sym} 660 360 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 360 0 0 {name=MCF30 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l117 lab=sum1}
C {devices/lab_pin.sym} 780 360 0 0 {name=l118 lab=vout1}
C {devices/lab_pin.sym} 820 390 0 1 {name=l119 lab=sum1}
C {devices/lab_pin.sym} 820 360 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 360 0 0 {name=MCF31 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 330 0 1 {name=l121 lab=sum1}
C {devices/lab_pin.sym} 940 360 0 0 {name=l122 lab=vout1}
C {devices/lab_pin.sym} 980 390 0 1 {name=l123 lab=sum1}
C {devices/lab_pin.sym} 980 360 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 360 0 0 {name=MCF32 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 330 0 1 {name=l125 lab=sum1}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l126 lab=vout1}
C {devices/lab_pin.sym} 1140 390 0 1 {name=l127 lab=sum1}
C {devices/lab_pin.sym} 1140 360 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MCF33 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l129 lab=sum1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l130 lab=vout1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l131 lab=sum1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 480 0 0 {name=MCF34 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 450 0 1 {name=l133 lab=sum1}
C {devices/lab_pin.sym} 140 480 0 0 {name=l134 lab=vout1}
C {devices/lab_pin.sym} 180 510 0 1 {name=l135 lab=sum1}
C {devices/lab_pin.sym} 180 480 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 480 0 0 {name=MCF35 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 450 0 1 {name=l137 lab=sum1}
C {devices/lab_pin.sym} 300 480 0 0 {name=l138 lab=vout1}
C {devices/lab_pin.sym} 340 510 0 1 {name=l139 lab=sum1}
C {devices/lab_pin.sym} 340 480 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 480 0 0 {name=MCF36 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 1 {name=l141 lab=sum1}
C {devices/lab_pin.sym} 460 480 0 0 {name=l142 lab=vout1}
C {devices/lab_pin.sym} 500 510 0 1 {name=l143 lab=sum1}
C {devices/lab_pin.sym} 500 480 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=MCF37 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 1 {name=l145 lab=sum1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l146 lab=vout1}
C {devices/lab_pin.sym} 660 510 0 1 {name=l147 lab=sum1}
C {devices/lab_pin.sym} 660 480 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MCF38 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l149 lab=sum1}
C {devices/lab_pin.sym} 780 480 0 0 {name=l150 lab=vout1}
C {devices/lab_pin.sym} 820 510 0 1 {name=l151 lab=sum1}
C {devices/lab_pin.sym} 820 480 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 480 0 0 {name=MCF39 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 1 {name=l153 lab=sum1}
C {devices/lab_pin.sym} 940 480 0 0 {name=l154 lab=vout1}
C {devices/lab_pin.sym} 980 510 0 1 {name=l155 lab=sum1}
C {devices/lab_pin.sym} 980 480 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 480 0 0 {name=MCF40 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l157 lab=sum1}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l158 lab=vout1}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l159 lab=sum1}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MCI1 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l161 lab=cin2_ch}
C {devices/lab_pin.sym} -20 600 0 0 {name=l162 lab=cin2_g}
C {devices/lab_pin.sym} 20 630 0 1 {name=l163 lab=cin2_ch}
C {devices/lab_pin.sym} 20 600 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 600 0 0 {name=MCI2 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 1 {name=l165 lab=cin2_ch}
C {devices/lab_pin.sym} 140 600 0 0 {name=l166 lab=cin2_g}
C {devices/lab_pin.sym} 180 630 0 1 {name=l167 lab=cin2_ch}
C {devices/lab_pin.sym} 180 600 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 600 0 0 {name=MCI3 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l169 lab=cin2_ch}
C {devices/lab_pin.sym} 300 600 0 0 {name=l170 lab=cin2_g}
C {devices/lab_pin.sym} 340 630 0 1 {name=l171 lab=cin2_ch}
C {devices/lab_pin.sym} 340 600 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=MCI4 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l173 lab=cin2_ch}
C {devices/lab_pin.sym} 460 600 0 0 {name=l174 lab=cin2_g}
C {devices/lab_pin.sym} 500 630 0 1 {name=l175 lab=cin2_ch}
C {devices/lab_pin.sym} 500 600 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 600 0 0 {name=MD1 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 660 630 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MD2 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 820 630 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 600 0 0 {name=MD3 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 940 600 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 980 630 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 980 600 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 600 0 0 {name=MD4 W=14 L=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l192 lab=vss}
T {gate units of 140 um2 (14 x 10 um, two fingers), about 1.03 pF in strong inversion from 0.95 to 1.3 V} 0 -160 0 0 0.25 0.25 {}
T {Cf1 40 units and Cin2 4 units from one unit, so Cin2/Cf1 = 0.1 whatever C(V) is} 0 -130 0 0 0.25 0.25 {}
T {channels sit on the virtual ground (0.25 V), gates on vout1 or on the Cin2 gate switch} 0 -100 0 0 0.25 0.25 {}
T {4 dummies square the 6 x 8 common-centroid grid; Cin2 sits at its centre} 0 -70 0 0 0.25 0.25 {}
