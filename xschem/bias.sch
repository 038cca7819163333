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
C {devices/iopin.sym} 40 -640 0 0 {name=p9 lab=ib_tbuf}
C {devices/ipin.sym} 40 -610 0 0 {name=p10 lab=ten}
C {devices/opin.sym} 40 -580 0 0 {name=p11 lab=boot}
C {devices/iopin.sym} 40 -550 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} 40 -520 0 0 {name=p13 lab=vss}
T {BETA MULTIPLIER} 200 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -780 0 0 {name=M1 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -810 2 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 220 -780 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 260 -750 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 260 -780 2 0 {name=l4 lab=vss}
T {4 units of 2.5 um, weak inversion} 285 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -660 0 0 {name=M2 W=40 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -690 2 0 {name=l5 lab=pcore}
C {devices/lab_pin.sym} 220 -660 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 260 -630 2 0 {name=l7 lab=rtop}
C {devices/lab_pin.sym} 260 -660 2 0 {name=l8 lab=vss}
T {16 units: dVgs is n UT ln 4} 285 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -540 0 0 {name=M3 W=10 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -570 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -540 0 0 {name=l10 lab=pcore}
C {devices/lab_pin.sym} 260 -510 2 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 260 -540 2 0 {name=l12 lab=vdd}
T {mirror, 5 um fingers at L 2, 5 uA} 285 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -420 0 0 {name=M4 W=10 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -450 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l14 lab=pcore}
C {devices/lab_pin.sym} 260 -390 2 0 {name=l15 lab=pcore}
C {devices/lab_pin.sym} 260 -420 2 0 {name=l16 lab=vdd}
T {mirror diode, same as M3} 285 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 -300 0 0 {name=R1 W=1.41 L=42.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -330 2 0 {name=l17 lab=rtop}
C {devices/lab_pin.sym} 260 -270 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l19 lab=vss}
T {10.1 kOhm: 5.4 uA at 54 mV} 285 -305 0 0 0.2 0.2 {}
T {START-UP} 620 -920 0 0 0.3 0.3 {}
T {Pulls n1 up while pcore sits near vdd. Once
the core runs, pcore sits at the level of n1,
so M5 is off and draws no current.} 620 -890 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1100 -810 2 0 {name=l24 lab=vbp_src}
C {devices/lab_pin.sym} 1060 -780 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1100 -750 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1100 -780 2 0 {name=l27 lab=vss}
T {16 units, 20 uA} 1125 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -660 0 0 {name=M8 W=10 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -690 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1060 -660 0 0 {name=l29 lab=vbp_src}
C {devices/lab_pin.sym} 1100 -630 2 0 {name=l30 lab=vbpd}
C {devices/lab_pin.sym} 1100 -660 2 0 {name=l31 lab=vdd}
T {2 load fingers at 20 uA} 1125 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -540 0 0 {name=M9 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -570 2 0 {name=l32 lab=vbpd}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l33 lab=vcasp_src}
C {devices/lab_pin.sym} 1100 -510 2 0 {name=l34 lab=vbp_src}
C {devices/lab_pin.sym} 1100 -540 2 0 {name=l35 lab=vdd}
T {cascode unit as in CSA} 1125 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -420 0 0 {name=M10 W=10 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -450 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l37 lab=vbp_src}
C {devices/lab_pin.sym} 1100 -390 2 0 {name=l38 lab=ib_ref}
C {devices/lab_pin.sym} 1100 -420 2 0 {name=l39 lab=vdd}
T {replica source, 1/20 of load} 1125 -425 0 0 0.2 0.2 {}
T {VCASP} 1460 -920 0 0 0.3 0.3 {}
T {vdd minus one LVT cascode Vsg minus the drop
on R2, which sets the load drain about 0.7 V
below vdd, well clear of the load's 0.42 V
saturation voltage.} 1460 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -780 0 0 {name=M11 W=5 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -810 2 0 {name=l40 lab=vcasp_src}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1520 -750 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1520 -780 2 0 {name=l43 lab=vss}
T {2 units, 2.5 uA} 1545 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -660 0 0 {name=M12 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -690 2 0 {name=l44 lab=cpr}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l45 lab=vcasp_src}
C {devices/lab_pin.sym} 1520 -630 2 0 {name=l46 lab=vcasp_src}
C {devices/lab_pin.sym} 1520 -660 2 0 {name=l47 lab=vdd}
T {cascode unit, Vsg replica} 1545 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -540 0 0 {name=R2 W=0.35 L=317 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -570 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1520 -510 2 0 {name=l49 lab=cpr}
C {devices/lab_pin.sym} 1500 -540 0 0 {name=l50 lab=vdd}
T {317 kOhm: 0.82 V at 2.6 uA} 1545 -545 0 0 0.2 0.2 {}
T {VCASN} 1880 -920 0 0 0.3 0.3 {}
T {Cascode Vgs plus the drop on R3, which sets
the input device drain.} 1880 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -780 0 0 {name=M13 W=5 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -810 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1900 -780 0 0 {name=l52 lab=pcore}
C {devices/lab_pin.sym} 1940 -750 2 0 {name=l53 lab=vcasn_src}
C {devices/lab_pin.sym} 1940 -780 2 0 {name=l54 lab=vdd}
T {one M3 finger at L 2.5, 2.1 uA} 1965 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -660 0 0 {name=M14 W=5 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -690 2 0 {name=l55 lab=vcasn_src}
C {devices/lab_pin.sym} 1900 -660 0 0 {name=l56 lab=vcasn_src}
C {devices/lab_pin.sym} 1940 -630 2 0 {name=l57 lab=cnr}
C {devices/lab_pin.sym} 1940 -660 2 0 {name=l58 lab=vss}
T {half a cascode unit, Vgs replica} 1965 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1940 -540 0 0 {name=R3 W=0.35 L=150.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1940 -570 2 0 {name=l59 lab=cnr}
C {devices/lab_pin.sym} 1940 -510 2 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1920 -540 0 0 {name=l61 lab=vss}
T {151 kOhm: 0.31 V at 2.1 uA} 1965 -545 0 0 0.2 0.2 {}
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
T {SINKS} 3140 -920 0 0 0.3 0.3 {}
T {The sinks take n1 through a filter of about 100 kHz,
so that the noise of the core does not reach
the shaper's bias.} 3140 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -780 0 0 {name=MF25 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -810 2 0 {name=l90 lab=sink_1}
C {devices/lab_pin.sym} 3160 -780 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3200 -750 2 0 {name=l92 lab=n1}
C {devices/lab_pin.sym} 3200 -780 2 0 {name=l93 lab=vss}
T {triode, 2 in series} 3225 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -660 0 0 {name=MF26 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -690 2 0 {name=l94 lab=sink_gate}
C {devices/lab_pin.sym} 3160 -660 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 3200 -630 2 0 {name=l96 lab=sink_1}
C {devices/lab_pin.sym} 3200 -660 2 0 {name=l97 lab=vss}
T {as MF25} 3225 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -540 0 0 {name=MC9 W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -570 2 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 3160 -540 0 0 {name=l99 lab=sink_gate}
C {devices/lab_pin.sym} 3200 -510 2 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 3200 -540 2 0 {name=l101 lab=vss}
T {gate cap to vss, 3.4 pF} 3225 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -420 0 0 {name=M18 W=20 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -450 2 0 {name=l102 lab=ib1}
C {devices/lab_pin.sym} 3160 -420 0 0 {name=l103 lab=sink_gate}
C {devices/lab_pin.sym} 3200 -390 2 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 3200 -420 2 0 {name=l105 lab=vss}
T {8 units, 10 uA} 3225 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -300 0 0 {name=M19 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -330 2 0 {name=l106 lab=ib2}
C {devices/lab_pin.sym} 3160 -300 0 0 {name=l107 lab=sink_gate}
C {devices/lab_pin.sym} 3200 -270 2 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 3200 -300 2 0 {name=l109 lab=vss}
T {4 units, 5 uA} 3225 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -180 0 0 {name=M20 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -210 2 0 {name=l110 lab=ib_disc}
C {devices/lab_pin.sym} 3160 -180 0 0 {name=l111 lab=sink_gate}
C {devices/lab_pin.sym} 3200 -150 2 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3200 -180 2 0 {name=l113 lab=vss}
T {4 units, 5 uA} 3225 -185 0 0 0.2 0.2 {}
T {IB_TBUF} 3560 -920 0 0 0.3 0.3 {}
T {The series switch opens while ten is low, so
the test buffer draws nothing.} 3560 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -780 0 0 {name=M21 W=20 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -810 2 0 {name=l114 lab=tbuf_sink}
C {devices/lab_pin.sym} 3580 -780 0 0 {name=l115 lab=sink_gate}
C {devices/lab_pin.sym} 3620 -750 2 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 3620 -780 2 0 {name=l117 lab=vss}
T {8 units, 10 uA} 3645 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -660 0 0 {name=M22 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -690 2 0 {name=l118 lab=ib_tbuf}
C {devices/lab_pin.sym} 3580 -660 0 0 {name=l119 lab=ten}
C {devices/lab_pin.sym} 3620 -630 2 0 {name=l120 lab=tbuf_sink}
C {devices/lab_pin.sym} 3620 -660 2 0 {name=l121 lab=vss}
T {switch, 5 um finger} 3645 -665 0 0 0.2 0.2 {}
T {VBP FILTER} 3980 -920 0 0 0.3 0.3 {}
T {Series half of the filter on the CSA load's
gate; its capacitors sit in csa on the load's
own vdd. Near 5 kHz with them.} 3980 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -780 0 0 {name=MF1 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -810 2 0 {name=l122 lab=vbp_1}
C {devices/lab_pin.sym} 4000 -780 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 4040 -750 2 0 {name=l124 lab=vbp_src}
C {devices/lab_pin.sym} 4040 -780 2 0 {name=l125 lab=vss}
T {triode, 8 in series} 4065 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -660 0 0 {name=MF2 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -690 2 0 {name=l126 lab=vbp_2}
C {devices/lab_pin.sym} 4000 -660 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 4040 -630 2 0 {name=l128 lab=vbp_1}
C {devices/lab_pin.sym} 4040 -660 2 0 {name=l129 lab=vss}
T {as MF1} 4065 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -540 0 0 {name=MF3 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -570 2 0 {name=l130 lab=vbp_3}
C {devices/lab_pin.sym} 4000 -540 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 4040 -510 2 0 {name=l132 lab=vbp_2}
C {devices/lab_pin.sym} 4040 -540 2 0 {name=l133 lab=vss}
T {as MF1} 4065 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -420 0 0 {name=MF4 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -450 2 0 {name=l134 lab=vbp_4}
C {devices/lab_pin.sym} 4000 -420 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 4040 -390 2 0 {name=l136 lab=vbp_3}
C {devices/lab_pin.sym} 4040 -420 2 0 {name=l137 lab=vss}
T {as MF1} 4065 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -300 0 0 {name=MF5 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -330 2 0 {name=l138 lab=vbp_5}
C {devices/lab_pin.sym} 4000 -300 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 4040 -270 2 0 {name=l140 lab=vbp_4}
C {devices/lab_pin.sym} 4040 -300 2 0 {name=l141 lab=vss}
T {as MF1} 4065 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -180 0 0 {name=MF6 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -210 2 0 {name=l142 lab=vbp_6}
C {devices/lab_pin.sym} 4000 -180 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 4040 -150 2 0 {name=l144 lab=vbp_5}
C {devices/lab_pin.sym} 4040 -180 2 0 {name=l145 lab=vss}
T {as MF1} 4065 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -780 0 0 {name=MF7 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4460 -810 2 0 {name=l146 lab=vbp_7}
C {devices/lab_pin.sym} 4420 -780 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 4460 -750 2 0 {name=l148 lab=vbp_6}
C {devices/lab_pin.sym} 4460 -780 2 0 {name=l149 lab=vss}
T {as MF1} 4485 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -660 0 0 {name=MF8 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4460 -690 2 0 {name=l150 lab=vbp}
C {devices/lab_pin.sym} 4420 -660 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 4460 -630 2 0 {name=l152 lab=vbp_7}
C {devices/lab_pin.sym} 4460 -660 2 0 {name=l153 lab=vss}
T {as MF1} 4485 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4860 -780 0 0 {name=MB1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4880 -810 2 0 {name=l170 lab=vbp}
C {devices/lab_pin.sym} 4840 -780 0 0 {name=l171 lab=boot}
C {devices/lab_pin.sym} 4880 -750 2 0 {name=l172 lab=vbp_src}
C {devices/lab_pin.sym} 4880 -780 2 0 {name=l173 lab=vss}
T {LVT switch, on while boot is high} 4905 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4860 -660 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4880 -690 2 0 {name=l174 lab=vbp_src}
C {devices/lab_pin.sym} 4840 -660 0 0 {name=l175 lab=boot_b}
C {devices/lab_pin.sym} 4880 -630 2 0 {name=l176 lab=vbp}
C {devices/lab_pin.sym} 4880 -660 2 0 {name=l177 lab=vdd}
T {LVT PMOS half, cancels part of the injection} 4905 -665 0 0 0.2 0.2 {}
T {VCASP FILTER} 5240 -920 0 0 0.3 0.3 {}
T {Series halves of the cascode gate filters;
the capacitors sit in csa.} 5240 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -780 0 0 {name=MF9 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -810 2 0 {name=l178 lab=vcasp_1}
C {devices/lab_pin.sym} 5260 -780 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 5300 -750 2 0 {name=l180 lab=vcasp_src}
C {devices/lab_pin.sym} 5300 -780 2 0 {name=l181 lab=vss}
T {triode, 8 in series} 5325 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -660 0 0 {name=MF10 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -690 2 0 {name=l182 lab=vcasp_2}
C {devices/lab_pin.sym} 5260 -660 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 5300 -630 2 0 {name=l184 lab=vcasp_1}
C {devices/lab_pin.sym} 5300 -660 2 0 {name=l185 lab=vss}
T {as MF9} 5325 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -540 0 0 {name=MF11 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -570 2 0 {name=l186 lab=vcasp_3}
C {devices/lab_pin.sym} 5260 -540 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 5300 -510 2 0 {name=l188 lab=vcasp_2}
C {devices/lab_pin.sym} 5300 -540 2 0 {name=l189 lab=vss}
T {as MF9} 5325 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -420 0 0 {name=MF12 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -450 2 0 {name=l190 lab=vcasp_4}
C {devices/lab_pin.sym} 5260 -420 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 5300 -390 2 0 {name=l192 lab=vcasp_3}
C {devices/lab_pin.sym} 5300 -420 2 0 {name=l193 lab=vss}
T {as MF9} 5325 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -300 0 0 {name=MF13 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -330 2 0 {name=l194 lab=vcasp_5}
C {devices/lab_pin.sym} 5260 -300 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 5300 -270 2 0 {name=l196 lab=vcasp_4}
C {devices/lab_pin.sym} 5300 -300 2 0 {name=l197 lab=vss}
T {as MF9} 5325 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -180 0 0 {name=MF14 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -210 2 0 {name=l198 lab=vcasp_6}
C {devices/lab_pin.sym} 5260 -180 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 5300 -150 2 0 {name=l200 lab=vcasp_5}
C {devices/lab_pin.sym} 5300 -180 2 0 {name=l201 lab=vss}
T {as MF9} 5325 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -780 0 0 {name=MF15 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -810 2 0 {name=l202 lab=vcasp_7}
C {devices/lab_pin.sym} 5680 -780 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 5720 -750 2 0 {name=l204 lab=vcasp_6}
C {devices/lab_pin.sym} 5720 -780 2 0 {name=l205 lab=vss}
T {as MF9} 5745 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -660 0 0 {name=MF16 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -690 2 0 {name=l206 lab=vcasp}
C {devices/lab_pin.sym} 5680 -660 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 5720 -630 2 0 {name=l208 lab=vcasp_7}
C {devices/lab_pin.sym} 5720 -660 2 0 {name=l209 lab=vss}
T {as MF9} 5745 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 -300 0 0 {name=MB3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5720 -330 2 0 {name=l218 lab=vcasp}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l219 lab=boot}
C {devices/lab_pin.sym} 5720 -270 2 0 {name=l220 lab=vcasp_src}
C {devices/lab_pin.sym} 5720 -300 2 0 {name=l221 lab=vss}
T {LVT switch, on while boot is high} 5745 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -180 0 0 {name=MB4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5720 -210 2 0 {name=l222 lab=vcasp_src}
C {devices/lab_pin.sym} 5680 -180 0 0 {name=l223 lab=boot_b}
C {devices/lab_pin.sym} 5720 -150 2 0 {name=l224 lab=vcasp}
C {devices/lab_pin.sym} 5720 -180 2 0 {name=l225 lab=vdd}
T {LVT PMOS half, cancels part of the injection} 5745 -185 0 0 0.2 0.2 {}
T {VCASN FILTER} 6080 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -780 0 0 {name=MF17 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 -810 2 0 {name=l226 lab=vcasn_1}
C {devices/lab_pin.sym} 6100 -780 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 6140 -750 2 0 {name=l228 lab=vcasn_src}
C {devices/lab_pin.sym} 6140 -780 2 0 {name=l229 lab=vss}
T {triode, 8 in series} 6165 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -660 0 0 {name=MF18 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 -690 2 0 {name=l230 lab=vcasn_2}
C {devices/lab_pin.sym} 6100 -660 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 6140 -630 2 0 {name=l232 lab=vcasn_1}
C {devices/lab_pin.sym} 6140 -660 2 0 {name=l233 lab=vss}
T {as MF17} 6165 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -540 0 0 {name=MF19 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 -570 2 0 {name=l234 lab=vcasn_3}
C {devices/lab_pin.sym} 6100 -540 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 6140 -510 2 0 {name=l236 lab=vcasn_2}
C {devices/lab_pin.sym} 6140 -540 2 0 {name=l237 lab=vss}
T {as MF17} 6165 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -420 0 0 {name=MF20 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 -450 2 0 {name=l238 lab=vcasn_4}
C {devices/lab_pin.sym} 6100 -420 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 6140 -390 2 0 {name=l240 lab=vcasn_3}
C {devices/lab_pin.sym} 6140 -420 2 0 {name=l241 lab=vss}
T {as MF17} 6165 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -300 0 0 {name=MF21 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 -330 2 0 {name=l242 lab=vcasn_5}
C {devices/lab_pin.sym} 6100 -300 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 6140 -270 2 0 {name=l244 lab=vcasn_4}
C {devices/lab_pin.sym} 6140 -300 2 0 {name=l245 lab=vss}
T {as MF17} 6165 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -180 0 0 {name=MF22 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 -210 2 0 {name=l246 lab=vcasn_6}
C {devices/lab_pin.sym} 6100 -180 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 6140 -150 2 0 {name=l248 lab=vcasn_5}
C {devices/lab_pin.sym} 6140 -180 2 0 {name=l249 lab=vss}
T {as MF17} 6165 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6540 -780 0 0 {name=MF23 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6560 -810 2 0 {name=l250 lab=vcasn_7}
C {devices/lab_pin.sym} 6520 -780 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 6560 -750 2 0 {name=l252 lab=vcasn_6}
C {devices/lab_pin.sym} 6560 -780 2 0 {name=l253 lab=vss}
T {as MF17} 6585 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6540 -660 0 0 {name=MF24 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6560 -690 2 0 {name=l254 lab=vcasn}
C {devices/lab_pin.sym} 6520 -660 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 6560 -630 2 0 {name=l256 lab=vcasn_7}
C {devices/lab_pin.sym} 6560 -660 2 0 {name=l257 lab=vss}
T {as MF17} 6585 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6540 -300 0 0 {name=MB5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6560 -330 2 0 {name=l266 lab=vcasn}
C {devices/lab_pin.sym} 6520 -300 0 0 {name=l267 lab=boot}
C {devices/lab_pin.sym} 6560 -270 2 0 {name=l268 lab=vcasn_src}
C {devices/lab_pin.sym} 6560 -300 2 0 {name=l269 lab=vss}
T {LVT switch, on while boot is high} 6585 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6540 -180 0 0 {name=MB6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6560 -210 2 0 {name=l270 lab=vcasn_src}
C {devices/lab_pin.sym} 6520 -180 0 0 {name=l271 lab=boot_b}
C {devices/lab_pin.sym} 6560 -150 2 0 {name=l272 lab=vcasn}
C {devices/lab_pin.sym} 6560 -180 2 0 {name=l273 lab=vdd}
T {LVT PMOS half, conducts for vcasn at 1.62 V} 6585 -185 0 0 0.2 0.2 {}
T {BOOT TIMER} 6920 -920 0 0 0.3 0.3 {}
T {Once the supply is in range, the core charges
C1 from the divider diode. boot stays high until
C1 crosses the upper threshold of the trigger and
the supply has stopped rising. C1 then stays at
vdd, so the filters are released for good.} 6920 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6960 -780 0 0 {name=MT1 W=2 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -810 2 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 6940 -780 0 0 {name=l275 lab=fbd}
C {devices/lab_pin.sym} 6980 -750 2 0 {name=l276 lab=tcap}
C {devices/lab_pin.sym} 6980 -780 2 0 {name=l277 lab=vdd}
T {as M17, 90 nA into C1} 7005 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6980 -660 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -690 2 0 {name=l278 lab=tcap}
C {devices/lab_pin.sym} 6980 -630 2 0 {name=l279 lab=vss}
T {1.3 pF: 15 us after the core starts at tt} 7005 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6960 -540 0 0 {name=MH1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -570 2 0 {name=l280 lab=hn}
C {devices/lab_pin.sym} 6940 -540 0 0 {name=l281 lab=tcap}
C {devices/lab_pin.sym} 6980 -510 2 0 {name=l282 lab=hx}
C {devices/lab_pin.sym} 6980 -540 2 0 {name=l283 lab=vss}
T {trigger, L 2 limits the crossing current} 7005 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6960 -420 0 0 {name=MH2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -450 2 0 {name=l284 lab=trig}
C {devices/lab_pin.sym} 6940 -420 0 0 {name=l285 lab=tcap}
C {devices/lab_pin.sym} 6980 -390 2 0 {name=l286 lab=hn}
C {devices/lab_pin.sym} 6980 -420 2 0 {name=l287 lab=vss}
T {trigger, L 2 limits the crossing current} 7005 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6960 -300 0 0 {name=MH3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -330 2 0 {name=l288 lab=vdd}
C {devices/lab_pin.sym} 6940 -300 0 0 {name=l289 lab=trig}
C {devices/lab_pin.sym} 6980 -270 2 0 {name=l290 lab=hn}
C {devices/lab_pin.sym} 6980 -300 2 0 {name=l291 lab=vss}
T {feedback for hysteresis} 7005 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6960 -180 0 0 {name=MH4 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -210 2 0 {name=l292 lab=vdd}
C {devices/lab_pin.sym} 6940 -180 0 0 {name=l293 lab=tcap}
C {devices/lab_pin.sym} 6980 -150 2 0 {name=l294 lab=hp}
C {devices/lab_pin.sym} 6980 -180 2 0 {name=l295 lab=vdd}
T {trigger, L 2 limits the crossing current} 7005 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7380 -780 0 0 {name=MH5 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7400 -810 2 0 {name=l296 lab=hp}
C {devices/lab_pin.sym} 7360 -780 0 0 {name=l297 lab=tcap}
C {devices/lab_pin.sym} 7400 -750 2 0 {name=l298 lab=trig}
C {devices/lab_pin.sym} 7400 -780 2 0 {name=l299 lab=vdd}
T {trigger, L 2 limits the crossing current} 7425 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7380 -660 0 0 {name=MH6 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7400 -690 2 0 {name=l300 lab=hp}
C {devices/lab_pin.sym} 7360 -660 0 0 {name=l301 lab=trig}
C {devices/lab_pin.sym} 7400 -630 2 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 7400 -660 2 0 {name=l303 lab=vdd}
T {feedback for hysteresis} 7425 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7380 -540 0 0 {name=MI1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7400 -570 2 0 {name=l304 lab=boot_b}
C {devices/lab_pin.sym} 7360 -540 0 0 {name=l305 lab=trig}
C {devices/lab_pin.sym} 7400 -510 2 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 7400 -540 2 0 {name=l307 lab=vss}
T {inverter to boot_b} 7425 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7380 -420 0 0 {name=MI2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7400 -450 2 0 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 7360 -420 0 0 {name=l309 lab=trig}
C {devices/lab_pin.sym} 7400 -390 2 0 {name=l310 lab=boot_b}
C {devices/lab_pin.sym} 7400 -420 2 0 {name=l311 lab=vdd}
T {inverter to boot_b} 7425 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7380 -300 0 0 {name=MI3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7400 -330 2 0 {name=l312 lab=boot}
C {devices/lab_pin.sym} 7360 -300 0 0 {name=l313 lab=boot_b}
C {devices/lab_pin.sym} 7400 -270 2 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 7400 -300 2 0 {name=l315 lab=vss}
T {boot driver} 7425 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7380 -180 0 0 {name=MI4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7400 -210 2 0 {name=l316 lab=vdd}
C {devices/lab_pin.sym} 7360 -180 0 0 {name=l317 lab=boot_b}
C {devices/lab_pin.sym} 7400 -150 2 0 {name=l318 lab=boot}
C {devices/lab_pin.sym} 7400 -180 2 0 {name=l319 lab=vdd}
T {boot driver} 7425 -185 0 0 0.2 0.2 {}
T {SUPPLY LEVEL} 7760 -920 0 0 0.3 0.3 {}
T {low is high, and holds C1 empty, until the
diode pair carries half of ML4's current. That is
near 1.48 V at ss_cold, where the CSA can leave its
rail, and lower at the faster corners, so boot, which
holds vgr at vref, runs once the supply is in range.} 7760 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 -780 0 0 {name=ML1 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7820 -810 2 0 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 7780 -780 0 0 {name=l321 lab=lvl}
C {devices/lab_pin.sym} 7820 -750 2 0 {name=l322 lab=lvl}
C {devices/lab_pin.sym} 7820 -780 2 0 {name=l323 lab=vdd}
T {LVT diode, L 20: under 0.4 uA at 1.98 V} 7845 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 -660 0 0 {name=ML2 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 -690 2 0 {name=l324 lab=lvl}
C {devices/lab_pin.sym} 7780 -660 0 0 {name=l325 lab=lvl}
C {devices/lab_pin.sym} 7820 -630 2 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 7820 -660 2 0 {name=l327 lab=vss}
T {diode, one unit} 7845 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 -540 0 0 {name=ML3 W=1 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 -570 2 0 {name=l328 lab=low}
C {devices/lab_pin.sym} 7780 -540 0 0 {name=l329 lab=lvl}
C {devices/lab_pin.sym} 7820 -510 2 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 7820 -540 2 0 {name=l331 lab=vss}
T {mirror, 2 units} 7845 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -420 0 0 {name=ML4 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 -450 2 0 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 7780 -420 0 0 {name=l333 lab=fbd}
C {devices/lab_pin.sym} 7820 -390 2 0 {name=l334 lab=low}
C {devices/lab_pin.sym} 7820 -420 2 0 {name=l335 lab=vdd}
T {reference, about 50 nA} 7845 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 -300 0 0 {name=ML5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 -330 2 0 {name=l336 lab=tcap}
C {devices/lab_pin.sym} 7780 -300 0 0 {name=l337 lab=low}
C {devices/lab_pin.sym} 7820 -270 2 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 7820 -300 2 0 {name=l339 lab=vss}
T {holds C1 empty while low is high} 7845 -305 0 0 0.2 0.2 {}
T {RAMP DETECTOR} 8180 -920 0 0 0.3 0.3 {}
T {MS1 passes Cs dvdd/dt into the diode MS2 on top of
MS4's 50 nA. MS3 takes 12/13 of it against as much,
so rampn is low while vdd rises faster than about
0.8 mV/us. In weak inversion MS2 settles in about
4 us, so rampn returns a few us after the supply
stops rising.
Until the core runs, MS7 is off and MS1 lifts sd
with vdd, so sd settles from above and rampn stays
low. Ramps slower than about 2 ms are not seen.} 8180 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8220 -780 0 0 {name=MS1 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8240 -810 2 0 {name=l340 lab=sd}
C {devices/lab_pin.sym} 8200 -780 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 8240 -750 2 0 {name=l342 lab=sd}
C {devices/lab_pin.sym} 8240 -780 2 0 {name=l343 lab=vss}
T {gate cap from vdd, 5.1 pF} 8265 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8220 -660 0 0 {name=MS2 W=13 L=2 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8240 -690 2 0 {name=l344 lab=sdc}
C {devices/lab_pin.sym} 8200 -660 0 0 {name=l345 lab=sd}
C {devices/lab_pin.sym} 8240 -630 2 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 8240 -660 2 0 {name=l347 lab=vss}
T {diode, 13 units, weak inversion} 8265 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8220 -540 0 0 {name=MS7 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8240 -570 2 0 {name=l348 lab=sd}
C {devices/lab_pin.sym} 8200 -540 0 0 {name=l349 lab=vcasn_src}
C {devices/lab_pin.sym} 8240 -510 2 0 {name=l350 lab=sdc}
C {devices/lab_pin.sym} 8240 -540 2 0 {name=l351 lab=vss}
T {cascode of the diode, off until the core runs} 8265 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8220 -420 0 0 {name=MS3 W=12 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8240 -450 2 0 {name=l352 lab=rc}
C {devices/lab_pin.sym} 8200 -420 0 0 {name=l353 lab=sd}
C {devices/lab_pin.sym} 8240 -390 2 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 8240 -420 2 0 {name=l355 lab=vss}
T {mirror, 12 units: 8% threshold} 8265 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8220 -300 0 0 {name=MS6 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8240 -330 2 0 {name=l356 lab=rampn}
C {devices/lab_pin.sym} 8200 -300 0 0 {name=l357 lab=vcasn_src}
C {devices/lab_pin.sym} 8240 -270 2 0 {name=l358 lab=rc}
C {devices/lab_pin.sym} 8240 -300 2 0 {name=l359 lab=vss}
T {as MS7, so that MS3 sits at MS2's drain voltage} 8265 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8220 -180 0 0 {name=MS4 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8240 -210 2 0 {name=l360 lab=vdd}
C {devices/lab_pin.sym} 8200 -180 0 0 {name=l361 lab=fbd}
C {devices/lab_pin.sym} 8240 -150 2 0 {name=l362 lab=sd}
C {devices/lab_pin.sym} 8240 -180 2 0 {name=l363 lab=vdd}
T {bias of sd, 50 nA} 8265 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8640 -780 0 0 {name=MS5 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8660 -810 2 0 {name=l364 lab=vdd}
C {devices/lab_pin.sym} 8620 -780 0 0 {name=l365 lab=fbd}
C {devices/lab_pin.sym} 8660 -750 2 0 {name=l366 lab=rampn}
C {devices/lab_pin.sym} 8660 -780 2 0 {name=l367 lab=vdd}
T {as MS4} 8685 -785 0 0 0.2 0.2 {}
T {BOOT HOLD} 9020 -920 0 0 0.3 0.3 {}
T {While rampn is low the trigger cannot fall, so boot
stays high and the filters stay bypassed until the
supply has stopped rising. Once boot has fallen,
boot_b keeps the trigger's pull-down closed and its
pull-up open, so a later supply step cannot raise
boot again.} 9020 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9060 -780 0 0 {name=ME1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 -810 2 0 {name=l368 lab=hx}
C {devices/lab_pin.sym} 9040 -780 0 0 {name=l369 lab=rampn}
C {devices/lab_pin.sym} 9080 -750 2 0 {name=l370 lab=vss}
C {devices/lab_pin.sym} 9080 -780 2 0 {name=l371 lab=vss}
T {trigger pull-down, off while rampn is low} 9105 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9060 -660 0 0 {name=ME2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 -690 2 0 {name=l372 lab=hx}
C {devices/lab_pin.sym} 9040 -660 0 0 {name=l373 lab=boot_b}
C {devices/lab_pin.sym} 9080 -630 2 0 {name=l374 lab=vss}
C {devices/lab_pin.sym} 9080 -660 2 0 {name=l375 lab=vss}
T {closed once boot has fallen} 9105 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9060 -540 0 0 {name=ME3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 -570 2 0 {name=l376 lab=vdd}
C {devices/lab_pin.sym} 9040 -540 0 0 {name=l377 lab=rampn}
C {devices/lab_pin.sym} 9080 -510 2 0 {name=l378 lab=hq}
C {devices/lab_pin.sym} 9080 -540 2 0 {name=l379 lab=vdd}
T {holds trig high while rampn is low} 9105 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9060 -420 0 0 {name=ME4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 -450 2 0 {name=l380 lab=hq}
C {devices/lab_pin.sym} 9040 -420 0 0 {name=l381 lab=boot_b}
C {devices/lab_pin.sym} 9080 -390 2 0 {name=l382 lab=trig}
C {devices/lab_pin.sym} 9080 -420 2 0 {name=l383 lab=vdd}
T {only while boot is high} 9105 -425 0 0 0.2 0.2 {}
