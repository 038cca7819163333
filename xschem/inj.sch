v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-charge injector} 0 -560 0 0 0.5 0.5 {}
T {inj_sel = 0 holds the bottom plate at tp_hi, inj_sel = 1 moves it to tp_lo.
A falling step of tp_hi - tp_lo then puts -Cinj (tp_hi - tp_lo) onto in.} 0 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -420 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -390 0 0 {name=p2 lab=tp_hi}
C {devices/iopin.sym} 40 -360 0 0 {name=p3 lab=tp_lo}
C {devices/ipin.sym} 40 -330 0 0 {name=p4 lab=inj_sel}
C {devices/iopin.sym} 40 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -270 0 0 {name=p6 lab=vss}
T {select buffer} 200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -340 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -370 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l2 lab=inj_sel}
C {devices/lab_pin.sym} 260 -310 2 0 {name=l3 lab=selb}
C {devices/lab_pin.sym} 260 -340 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -240 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -270 2 0 {name=l5 lab=selb}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l6 lab=inj_sel}
C {devices/lab_pin.sym} 260 -210 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 -240 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l10 lab=selb}
C {devices/lab_pin.sym} 420 -310 2 0 {name=l11 lab=sel}
C {devices/lab_pin.sym} 420 -340 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l13 lab=sel}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l14 lab=selb}
C {devices/lab_pin.sym} 420 -210 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -240 2 0 {name=l16 lab=vss}
T {tp_hi switch} 560 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l17 lab=bot}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l18 lab=selb}
C {devices/lab_pin.sym} 620 -310 2 0 {name=l19 lab=tp_hi}
C {devices/lab_pin.sym} 620 -340 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l21 lab=tp_hi}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 620 -210 2 0 {name=l23 lab=bot}
C {devices/lab_pin.sym} 620 -240 2 0 {name=l24 lab=vdd}
T {tp_lo switch} 760 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l25 lab=bot}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l26 lab=sel}
C {devices/lab_pin.sym} 820 -310 2 0 {name=l27 lab=tp_lo}
C {devices/lab_pin.sym} 820 -340 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l29 lab=tp_lo}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l30 lab=selb}
C {devices/lab_pin.sym} 820 -210 2 0 {name=l31 lab=bot}
C {devices/lab_pin.sym} 820 -240 2 0 {name=l32 lab=vdd}
T {Cinj 100 fF
6.9 x 6.9 um MIM
top plate on in} 1000 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -290 0 0 {name=C1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l33 lab=in}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=l34 lab=bot}
T {Switches see the plate only: 2 um NMOS and 4 um PMOS settle 100 fF in well under a ns with tp_hi and tp_lo
below 0.6 V. Near mid-supply at 1.62 V and -20 C neither device conducts well, and the injection slows to tens of ns.} 560 -160 0 0 0.2 0.2 {}
