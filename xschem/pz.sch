v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pole-zero network} 0 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -480 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 40 -450 0 0 {name=p2 lab=vg1}
C {devices/ipin.sym} 40 -420 0 0 {name=p3 lab=vgf}
C {devices/iopin.sym} 40 -390 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=vss}
T {THREE COPIES OF MF} 240 -520 0 0 0.3 0.3 {}
T {Same gate, same n-well, and vg1 held at the CSA input level, so they carry three times Mf's current.} 240 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M1 W=75 L=2.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=vgf}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l3 lab=vg1}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l4 lab=out}
T {Mf unit, 6 fingers so that it splits in two halves} 345 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -400 0 0 {name=M2 W=75 L=2.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -430 2 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l6 lab=vgf}
C {devices/lab_pin.sym} 560 -370 2 0 {name=l7 lab=vg1}
C {devices/lab_pin.sym} 560 -400 2 0 {name=l8 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -400 0 0 {name=M3 W=75 L=2.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 2 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l10 lab=vgf}
C {devices/lab_pin.sym} 800 -370 2 0 {name=l11 lab=vg1}
C {devices/lab_pin.sym} 800 -400 2 0 {name=l12 lab=out}
T {THREE COPIES OF CF} 240 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 2 0 {name=l25 lab=vg1}
C {devices/lab_pin.sym} 300 -220 2 0 {name=l26 lab=out}
T {Cf unit} 345 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -250 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -280 2 0 {name=l27 lab=vg1}
C {devices/lab_pin.sym} 540 -220 2 0 {name=l28 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -250 0 0 {name=C3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -280 2 0 {name=l29 lab=vg1}
C {devices/lab_pin.sym} 780 -220 2 0 {name=l30 lab=out}
T {DUMMIES} 240 -180 0 0 0.3 0.3 {}
T {Row ends, and the five spare cells of the 3 x 3 capacitor array, each shorted on out.} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -80 0 0 {name=M7 W=75 L=2.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 2 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 320 -50 2 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 320 -80 2 0 {name=l40 lab=out}
T {tied to out, no load} 345 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -80 0 0 {name=M8 W=75 L=2.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -110 2 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 560 -50 2 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 560 -80 2 0 {name=l44 lab=out}
T {tied to out, no load} 585 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -80 0 0 {name=C7 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -110 2 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 780 -50 2 0 {name=l46 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -80 0 0 {name=C8 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 2 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1020 -50 2 0 {name=l48 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -80 0 0 {name=C9 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 2 0 {name=l118 lab=out}
C {devices/lab_pin.sym} 1260 -50 2 0 {name=l119 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -80 0 0 {name=C10 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -110 2 0 {name=l120 lab=out}
C {devices/lab_pin.sym} 1500 -50 2 0 {name=l121 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -80 0 0 {name=C11 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -110 2 0 {name=l122 lab=out}
C {devices/lab_pin.sym} 1740 -50 2 0 {name=l123 lab=out}
