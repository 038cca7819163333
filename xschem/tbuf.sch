v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test buffer} 0 -1160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -1080 0 0 {name=p1 lab=out}
C {devices/opin.sym} 40 -1050 0 0 {name=p2 lab=tout}
C {devices/ipin.sym} 40 -1020 0 0 {name=p3 lab=ten}
C {devices/iopin.sym} 40 -990 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} 40 -960 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -930 0 0 {name=p6 lab=vss}
T {BIAS} 240 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MB1 W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 320 -970 2 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 320 -1000 2 0 {name=l4 lab=vdd}
T {ib diode, two 5 um units} 345 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MB2 W=200 L=1 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 -870 2 0 {name=l7 lab=tout}
C {devices/lab_pin.sym} 320 -900 2 0 {name=l8 lab=vdd}
T {40 units: 20 x ib, 200 uA into tout} 345 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MB3 W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 320 -770 2 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 320 -800 2 0 {name=l12 lab=vdd}
T {2 units: 1 x ib} 345 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=MB4 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 2 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 320 -670 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -700 2 0 {name=l16 lab=vss}
T {NMOS diode, two 5 um units} 345 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MB5 W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 2 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 320 -570 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -600 2 0 {name=l20 lab=vss}
T {8 units: 4 x ib, 40 uA from x} 345 -595 0 0 0.2 0.2 {}
T {FOLLOWER} 700 -1120 0 0 0.3 0.3 {}
T {M2 closes a loop around M1, so M1 runs at a fixed current and tout follows out plus one Vsg.} 700 -1090 0 0 0.2 0.2 {}
T {MD sets the loop gain, which keeps the loop stable with the 10 pF probe.} 700 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -1000 0 0 {name=M1 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -1030 2 0 {name=l21 lab=tout}
C {devices/lab_pin.sym} 740 -1000 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 780 -970 2 0 {name=l23 lab=x}
C {devices/lab_pin.sym} 780 -1000 2 0 {name=l24 lab=tout}
T {about 60 uA, own well on tout} 805 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -900 0 0 {name=M2 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -930 2 0 {name=l25 lab=tout}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 780 -870 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 780 -900 2 0 {name=l28 lab=vss}
T {sinks the rest, about 150 uA} 805 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -800 0 0 {name=MD W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -830 2 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 780 -770 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 780 -800 2 0 {name=l32 lab=vss}
T {one finger of M2: loop gain} 805 -795 0 0 0.2 0.2 {}
T {ENABLE} 1200 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1000 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1030 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l34 lab=ten}
C {devices/lab_pin.sym} 1280 -970 2 0 {name=l35 lab=tenb}
C {devices/lab_pin.sym} 1280 -1000 2 0 {name=l36 lab=vdd}
T {inverter} 1305 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -900 0 0 {name=MI2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -930 2 0 {name=l37 lab=tenb}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l38 lab=ten}
C {devices/lab_pin.sym} 1280 -870 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1280 -900 2 0 {name=l40 lab=vss}
T {inverter} 1305 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -800 0 0 {name=MT1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -830 2 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l42 lab=ten}
C {devices/lab_pin.sym} 1280 -770 2 0 {name=l43 lab=gate}
C {devices/lab_pin.sym} 1280 -800 2 0 {name=l44 lab=vss}
T {transmission gate, few fF on out} 1305 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -700 0 0 {name=MT2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -730 2 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l46 lab=tenb}
C {devices/lab_pin.sym} 1280 -670 2 0 {name=l47 lab=gate}
C {devices/lab_pin.sym} 1280 -700 2 0 {name=l48 lab=vdd}
T {transmission gate, few fF on out} 1305 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -1000 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -1030 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1640 -1000 0 0 {name=l50 lab=ten}
C {devices/lab_pin.sym} 1680 -970 2 0 {name=l51 lab=gate}
C {devices/lab_pin.sym} 1680 -1000 2 0 {name=l52 lab=vdd}
T {off: follower gate to vdd} 1705 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -900 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -930 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1640 -900 0 0 {name=l54 lab=ten}
C {devices/lab_pin.sym} 1680 -870 2 0 {name=l55 lab=ib}
C {devices/lab_pin.sym} 1680 -900 2 0 {name=l56 lab=vdd}
T {off: PMOS mirror gate to vdd} 1705 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -800 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -830 2 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1640 -800 0 0 {name=l58 lab=tenb}
C {devices/lab_pin.sym} 1680 -770 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1680 -800 2 0 {name=l60 lab=vss}
T {off: NMOS mirror gate to vss} 1705 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -700 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -730 2 0 {name=l61 lab=x}
C {devices/lab_pin.sym} 1640 -700 0 0 {name=l62 lab=tenb}
C {devices/lab_pin.sym} 1680 -670 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1680 -700 2 0 {name=l64 lab=vss}
T {off: M2 gate to vss} 1705 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -580 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -610 2 0 {name=l65 lab=tout}
C {devices/lab_pin.sym} 1640 -580 0 0 {name=l66 lab=tenb}
C {devices/lab_pin.sym} 1680 -550 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1680 -580 2 0 {name=l68 lab=vss}
T {off: tout to vss, not left floating} 1705 -575 0 0 0.2 0.2 {}
