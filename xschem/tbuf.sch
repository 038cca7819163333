v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test buffer} 0 -560 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=out}
C {devices/opin.sym} 40 -450 0 0 {name=p2 lab=tout}
C {devices/ipin.sym} 40 -420 0 0 {name=p3 lab=ten}
C {devices/iopin.sym} 40 -390 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -330 0 0 {name=p6 lab=vss}
T {STUB} 240 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 2 0 {name=l5 lab=tout}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 520 -370 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -400 2 0 {name=l8 lab=vss}
