v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {lvt for low nodes at 1.62 V} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {twice the nfet for the high nodes} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=vss}
T {half size, takes MN's channel charge} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vdd}
T {half size, takes MP's channel charge} 360 140 0 0 0.2 0.2 {}
T {right plates and reset clamps, at 0.84 um the narrowest nfet whose half-size dummy the kit allows, for the least channel charge at vg} 0 -90 0 0 0.25 0.25 {}
T {dummies sit on b, the capacitor side} 0 230 0 0 0.2 0.2 {}
