v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 0 -960 0 0 0.5 0.5 {}
C {devices/opin.sym} 40 -880 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} 40 -850 0 0 {name=p2 lab=vcasp}
C {devices/opin.sym} 40 -820 0 0 {name=p3 lab=vcasn}
C {devices/iopin.sym} 40 -790 0 0 {name=p4 lab=ib_ref}
C {devices/iopin.sym} 40 -760 0 0 {name=p5 lab=ib_fb}
C {devices/iopin.sym} 40 -730 0 0 {name=p6 lab=ib1}
C {devices/iopin.sym} 40 -700 0 0 {name=p7 lab=ib2}
C {devices/iopin.sym} 40 -670 0 0 {name=p8 lab=ib_disc}
C {devices/iopin.sym} 40 -655 0 0 {name=p11 lab=ib_tbuf}
C {devices/ipin.sym} 40 -650 0 0 {name=p12 lab=ten}
C {devices/opin.sym} 40 -645 0 0 {name=p13 lab=boot}
C {devices/iopin.sym} 40 -640 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 -610 0 0 {name=p10 lab=vss}
T {BETA MULTIPLIER} 200 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -780 0 0 {name=M1 W=20 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -810 2 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 220 -780 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 260 -750 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 260 -780 2 0 {name=l4 lab=vss}
T {8 units of 2.5 um, weak inversion} 285 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -660 0 0 {name=M2 W=80 L=1 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -690 2 0 {name=l5 lab=pcore}
C {devices/lab_pin.sym} 220 -660 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 260 -630 2 0 {name=l7 lab=rtop}
C {devices/lab_pin.sym} 260 -660 2 0 {name=l8 lab=vss}
T {32 units: dVgs is n UT ln 4} 285 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -540 0 0 {name=M3 W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -570 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -540 0 0 {name=l10 lab=pcore}
C {devices/lab_pin.sym} 260 -510 2 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 260 -540 2 0 {name=l12 lab=vdd}
T {mirror, 5 um fingers for a valid bin} 285 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -420 0 0 {name=M4 W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -450 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l14 lab=pcore}
C {devices/lab_pin.sym} 260 -390 2 0 {name=l15 lab=pcore}
C {devices/lab_pin.sym} 260 -420 2 0 {name=l16 lab=vdd}
T {mirror diode, same as M3} 285 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 -300 0 0 {name=R1 W=1 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -330 2 0 {name=l17 lab=rtop}
C {devices/lab_pin.sym} 260 -270 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l19 lab=vss}
T {5.1 kOhm: 10 uA at 53 mV} 285 -305 0 0 0.2 0.2 {}
T {START-UP} 620 -920 0 0 0.3 0.3 {}
T {Pulls n1 up while pcore sits near vdd. Once
the core runs, pcore is at most 0.12 V above
n1, so M5 is off and draws no current.} 620 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -780 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -810 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 640 -780 0 0 {name=l21 lab=pcore}
C {devices/lab_pin.sym} 680 -750 2 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 680 -780 2 0 {name=l23 lab=vss}
T {W/L 8 for a fast ss_cold start} 705 -785 0 0 0.2 0.2 {}
T {VBP} 1040 -920 0 0 0.3 0.3 {}
T {Cascoded diode of the CSA load unit, so its
drain sits where the load's does.} 1040 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -780 0 0 {name=M7 W=40 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -810 2 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 1060 -780 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1100 -750 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1100 -780 2 0 {name=l27 lab=vss}
T {16 units, 20 uA} 1125 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -660 0 0 {name=M8 W=10 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -690 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1060 -660 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1100 -630 2 0 {name=l30 lab=vbpd}
C {devices/lab_pin.sym} 1100 -660 2 0 {name=l31 lab=vdd}
T {2 load fingers at 20 uA} 1125 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -540 0 0 {name=M9 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -570 2 0 {name=l32 lab=vbpd}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l33 lab=vcasp}
C {devices/lab_pin.sym} 1100 -510 2 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1100 -540 2 0 {name=l35 lab=vdd}
T {cascode unit as in CSA} 1125 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -420 0 0 {name=M10 W=10 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -450 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1100 -390 2 0 {name=l38 lab=ib_ref}
C {devices/lab_pin.sym} 1100 -420 2 0 {name=l39 lab=vdd}
T {replica source, 1/20 of load} 1125 -425 0 0 0.2 0.2 {}
T {VCASP} 1460 -920 0 0 0.3 0.3 {}
T {vdd minus one LVT cascode Vsg minus the drop
on R2, which sets the load drain about 0.7 V
below vdd, well clear of the load's 0.42 V
saturation voltage.} 1460 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -780 0 0 {name=M11 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -810 2 0 {name=l40 lab=vcasp}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1520 -750 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1520 -780 2 0 {name=l43 lab=vss}
T {4 units, 5 uA} 1545 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -660 0 0 {name=M12 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -690 2 0 {name=l44 lab=cpr}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l45 lab=vcasp}
C {devices/lab_pin.sym} 1520 -630 2 0 {name=l46 lab=vcasp}
C {devices/lab_pin.sym} 1520 -660 2 0 {name=l47 lab=vdd}
T {cascode unit, Vsg replica} 1545 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -540 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -570 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1520 -510 2 0 {name=l49 lab=cpr}
C {devices/lab_pin.sym} 1500 -540 0 0 {name=l50 lab=vdd}
T {150 kOhm: 0.75 V at 5 uA} 1545 -545 0 0 0.2 0.2 {}
T {VCASN} 1880 -920 0 0 0.3 0.3 {}
T {Cascode Vgs plus the drop on R3, which sets
the input device drain.} 1880 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -780 0 0 {name=M13 W=10 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -810 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1900 -780 0 0 {name=l52 lab=pcore}
C {devices/lab_pin.sym} 1940 -750 2 0 {name=l53 lab=vcasn}
C {devices/lab_pin.sym} 1940 -780 2 0 {name=l54 lab=vdd}
T {L 2 for about 4 uA} 1965 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -660 0 0 {name=M14 W=5 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -690 2 0 {name=l55 lab=vcasn}
C {devices/lab_pin.sym} 1900 -660 0 0 {name=l56 lab=vcasn}
C {devices/lab_pin.sym} 1940 -630 2 0 {name=l57 lab=cnr}
C {devices/lab_pin.sym} 1940 -660 2 0 {name=l58 lab=vss}
T {half a cascode unit, Vgs replica} 1965 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1940 -540 0 0 {name=R3 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1940 -570 2 0 {name=l59 lab=cnr}
C {devices/lab_pin.sym} 1940 -510 2 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1920 -540 0 0 {name=l61 lab=vss}
T {67 kOhm: 0.28 V at 4 uA} 1965 -545 0 0 0.2 0.2 {}
T {IB_FB} 2300 -920 0 0 0.3 0.3 {}
T {Long-L divider, 1.7 uA in and 90 nA out.} 2300 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -780 0 0 {name=M15 W=5 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -810 2 0 {name=l62 lab=fbd}
C {devices/lab_pin.sym} 2320 -780 0 0 {name=l63 lab=n1}
C {devices/lab_pin.sym} 2360 -750 2 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2360 -780 2 0 {name=l65 lab=vss}
T {2 units at L 2, 1.7 uA} 2385 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -660 0 0 {name=M16 W=10 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -690 2 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2320 -660 0 0 {name=l67 lab=fbd}
C {devices/lab_pin.sym} 2360 -630 2 0 {name=l68 lab=fbd}
C {devices/lab_pin.sym} 2360 -660 2 0 {name=l69 lab=vdd}
T {divider diode, 5 um fingers} 2385 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -540 0 0 {name=M17 W=2 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -570 2 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2320 -540 0 0 {name=l71 lab=fbd}
C {devices/lab_pin.sym} 2360 -510 2 0 {name=l72 lab=ib_fb}
C {devices/lab_pin.sym} 2360 -540 2 0 {name=l73 lab=vdd}
T {W/L 1/25 of diode, 90 nA} 2385 -545 0 0 0.2 0.2 {}
T {SINKS} 2720 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -780 0 0 {name=M18 W=20 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -810 2 0 {name=l74 lab=ib1}
C {devices/lab_pin.sym} 2740 -780 0 0 {name=l75 lab=n1}
C {devices/lab_pin.sym} 2780 -750 2 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2780 -780 2 0 {name=l77 lab=vss}
T {8 units, 10 uA} 2805 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -660 0 0 {name=M19 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -690 2 0 {name=l78 lab=ib2}
C {devices/lab_pin.sym} 2740 -660 0 0 {name=l79 lab=n1}
C {devices/lab_pin.sym} 2780 -630 2 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2780 -660 2 0 {name=l81 lab=vss}
T {4 units, 5 uA} 2805 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -540 0 0 {name=M20 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -570 2 0 {name=l82 lab=ib_disc}
C {devices/lab_pin.sym} 2740 -540 0 0 {name=l83 lab=n1}
C {devices/lab_pin.sym} 2780 -510 2 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2780 -540 2 0 {name=l85 lab=vss}
T {4 units, 5 uA} 2805 -545 0 0 0.2 0.2 {}
T {Generated by xschem/gen/bias.py. Edit the script, not this file.} 0 -1040 0 0 0.25 0.25 {}
T {STUBS} 3100 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -780 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -810 2 0 {name=ls1 lab=boot}
C {devices/lab_pin.sym} 3140 -780 0 0 {name=ls2 lab=vdd}
C {devices/lab_pin.sym} 3180 -750 2 0 {name=ls3 lab=vss}
C {devices/lab_pin.sym} 3180 -780 2 0 {name=ls4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -660 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -690 2 0 {name=ls5 lab=ib_tbuf}
C {devices/lab_pin.sym} 3140 -660 0 0 {name=ls6 lab=ten}
C {devices/lab_pin.sym} 3180 -630 2 0 {name=ls7 lab=tbuf_mid}
C {devices/lab_pin.sym} 3180 -660 2 0 {name=ls8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -540 0 0 {name=MS3 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -570 2 0 {name=ls9 lab=tbuf_mid}
C {devices/lab_pin.sym} 3140 -540 0 0 {name=ls10 lab=n1}
C {devices/lab_pin.sym} 3180 -510 2 0 {name=ls11 lab=vss}
C {devices/lab_pin.sym} 3180 -540 2 0 {name=ls12 lab=vss}
