v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -1160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -1080 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -1050 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} 40 -1020 0 0 {name=p3 lab=ith}
C {devices/opin.sym} 40 -990 0 0 {name=p4 lab=hit}
C {devices/iopin.sym} 40 -960 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} 40 -930 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -900 0 0 {name=p7 lab=vss}
T {BIAS} 240 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=M1 W=40 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 320 -970 2 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 320 -1000 2 0 {name=l4 lab=vdd}
T {5 uA diode, two unit fingers} 345 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M2 W=120 L=1 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 -870 2 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 -900 2 0 {name=l8 lab=vdd}
T {tail 15 uA, 0.1 V margin at 1.1 V} 345 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -650 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -680 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 300 -620 2 0 {name=l14 lab=ib}
T {2 pF, holds the bias gates} 325 -645 0 0 0.2 0.2 {}
T {INPUT STAGE} 700 -1120 0 0 0.3 0.3 {}
T {Both pair drains sit on degenerated diodes, and their currents meet at out1 through one
NMOS and one PMOS mirror, so inpf sees no Miller capacitance and no kick from the
decision. R2 only hides the pair's 0.6 pF from A2's loop. The pair's well is on vdd,
because on tail its gate-to-well capacitance carried the tail's swing onto thr and took
1.4 mV off the overdrive of a 20 mV pulse.} 700 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -1000 0 0 {name=M4 W=215 L=1.4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -1030 2 0 {name=l79 lab=tail}
C {devices/lab_pin.sym} 740 -1000 0 0 {name=l80 lab=inpf}
C {devices/lab_pin.sym} 780 -970 2 0 {name=l81 lab=na}
C {devices/lab_pin.sym} 780 -1000 2 0 {name=l82 lab=vdd}
T {301 um2 for 0.9 mV, W/L 154 for Vds headroom} 805 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -1000 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -1030 2 0 {name=l83 lab=inp}
C {devices/lab_pin.sym} 440 -970 2 0 {name=l84 lab=inpf}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l85 lab=vss}
T {10 kOhm keeps 72 deg in A2's loop at ff_cold} 465 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -900 0 0 {name=M5 W=215 L=1.4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -930 2 0 {name=l86 lab=tail}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l87 lab=thr}
C {devices/lab_pin.sym} 780 -870 2 0 {name=l88 lab=mir}
C {devices/lab_pin.sym} 780 -900 2 0 {name=l89 lab=vdd}
T {as M4} 805 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -800 0 0 {name=M6 W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -830 2 0 {name=l90 lab=mir}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l91 lab=mir}
C {devices/lab_pin.sym} 780 -770 2 0 {name=l92 lab=s6}
C {devices/lab_pin.sym} 780 -800 2 0 {name=l93 lab=vss}
T {W/L 20 in weak inversion, so the pair keeps 0.2 V at fs_hot} 805 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -710 0 0 {name=R3 W=1.41 L=68.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -740 2 0 {name=l94 lab=s6}
C {devices/lab_pin.sym} 760 -680 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 740 -710 0 0 {name=l96 lab=vss}
T {16 kOhm drops 0.12 V and cuts the loads' offset 3.5 times} 785 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -600 0 0 {name=M18 W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -630 2 0 {name=l97 lab=na}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l98 lab=na}
C {devices/lab_pin.sym} 780 -570 2 0 {name=l99 lab=s18}
C {devices/lab_pin.sym} 780 -600 2 0 {name=l100 lab=vss}
T {as M6} 805 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -510 0 0 {name=R4 W=1.41 L=68.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -540 2 0 {name=l101 lab=s18}
C {devices/lab_pin.sym} 760 -480 2 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 740 -510 0 0 {name=l103 lab=vss}
T {as R3} 785 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -1000 0 0 {name=M7 W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1030 2 0 {name=l104 lab=out1}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l105 lab=na}
C {devices/lab_pin.sym} 1280 -970 2 0 {name=l106 lab=s7}
C {devices/lab_pin.sym} 1280 -1000 2 0 {name=l107 lab=vss}
T {sinks the inp side from out1, as M6} 1305 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -910 0 0 {name=R5 W=1.41 L=68.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -940 2 0 {name=l108 lab=s7}
C {devices/lab_pin.sym} 1260 -880 2 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1240 -910 0 0 {name=l110 lab=vss}
T {as R3} 1285 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -800 0 0 {name=M19 W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -830 2 0 {name=l111 lab=pd}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l112 lab=mir}
C {devices/lab_pin.sym} 1280 -770 2 0 {name=l113 lab=s19}
C {devices/lab_pin.sym} 1280 -800 2 0 {name=l114 lab=vss}
T {thr side to the PMOS mirror, as M6} 1305 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -710 0 0 {name=R6 W=1.41 L=68.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -740 2 0 {name=l115 lab=s19}
C {devices/lab_pin.sym} 1260 -680 2 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1240 -710 0 0 {name=l117 lab=vss}
T {as R3} 1285 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -600 0 0 {name=M20 W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -630 2 0 {name=l118 lab=s20}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l119 lab=pd}
C {devices/lab_pin.sym} 1280 -570 2 0 {name=l120 lab=pd}
C {devices/lab_pin.sym} 1280 -600 2 0 {name=l121 lab=vdd}
T {small for a fast pd, 2 um fingers} 1305 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -510 0 0 {name=R7 W=1.41 L=128.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -540 2 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1260 -480 2 0 {name=l123 lab=s20}
C {devices/lab_pin.sym} 1240 -510 0 0 {name=l124 lab=vss}
T {30 kOhm cuts the offset of M20 and M21 2.3 times} 1285 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=M21 W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -430 2 0 {name=l125 lab=s21}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 1280 -370 2 0 {name=l127 lab=out1}
C {devices/lab_pin.sym} 1280 -400 2 0 {name=l128 lab=vdd}
T {as M20} 1305 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -310 0 0 {name=R8 W=1.41 L=128.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -340 2 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1260 -280 2 0 {name=l130 lab=s21}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l131 lab=vss}
T {as R7} 1285 -305 0 0 0.2 0.2 {}
T {GAIN STAGE AND DRIVER} 1700 -1120 0 0 0.3 0.3 {}
T {M8 and M3 are half copies of M20 and M19, so out2 turns where out1 equals pd. There M7 and
M19 see the same drain voltage, and the systematic offset stays under 0.1 mV at every
corner and supply.} 1700 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -1000 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1030 2 0 {name=l132 lab=s8}
C {devices/lab_pin.sym} 1740 -1000 0 0 {name=l133 lab=out1}
C {devices/lab_pin.sym} 1780 -970 2 0 {name=l134 lab=out2}
C {devices/lab_pin.sym} 1780 -1000 2 0 {name=l135 lab=vdd}
T {one finger of M20, 3.75 uA} 1805 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -910 0 0 {name=R9 W=1.41 L=257.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -940 2 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1760 -880 2 0 {name=l137 lab=s8}
C {devices/lab_pin.sym} 1740 -910 0 0 {name=l138 lab=vss}
T {twice R7} 1785 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -800 0 0 {name=M3 W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -830 2 0 {name=l139 lab=out2}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l140 lab=mir}
C {devices/lab_pin.sym} 1780 -770 2 0 {name=l141 lab=s3}
C {devices/lab_pin.sym} 1780 -800 2 0 {name=l142 lab=vss}
T {two fingers of M6, 3.75 uA} 1805 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -710 0 0 {name=R10 W=1.41 L=138.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -740 2 0 {name=l143 lab=s3}
C {devices/lab_pin.sym} 1760 -680 2 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1740 -710 0 0 {name=l145 lab=vss}
T {twice R3} 1785 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -600 0 0 {name=M22 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 2 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l147 lab=out2}
C {devices/lab_pin.sym} 1780 -570 2 0 {name=l148 lab=out1}
C {devices/lab_pin.sym} 1780 -600 2 0 {name=l149 lab=vss}
T {W/L 1 carries the rest imbalance with out2 above 1 V} 1805 -595 0 0 0.2 0.2 {}
T {M22 holds out1 0.03 to 0.2 V below pd while hit is low, so a pulse need not first pull
out1 up from vss. Near the trip out2 is less than a threshold above out1, and M22 carries
no current.} 1700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -420 0 0 {name=M11 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -450 2 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1740 -420 0 0 {name=l151 lab=out2}
C {devices/lab_pin.sym} 1780 -390 2 0 {name=l152 lab=hit}
C {devices/lab_pin.sym} 1780 -420 2 0 {name=l153 lab=vdd}
T {drives 25 fF in 1 ns, L 0.35 so out2 at rest leaks nothing} 1805 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -320 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -350 2 0 {name=l154 lab=hit}
C {devices/lab_pin.sym} 1740 -320 0 0 {name=l155 lab=out2}
C {devices/lab_pin.sym} 1780 -290 2 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1780 -320 2 0 {name=l157 lab=vss}
T {drives 25 fF in 1 ns} 1805 -315 0 0 0.2 0.2 {}
T {THRESHOLD} 2300 -1120 0 0 0.3 0.3 {}
T {The current through Rth is sunk again from vref by M17, so vref carries no ith.} 2300 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -1000 0 0 {name=M13 W=8 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1030 2 0 {name=l51 lab=ith}
C {devices/lab_pin.sym} 2340 -1000 0 0 {name=l52 lab=ith}
C {devices/lab_pin.sym} 2380 -970 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2380 -1000 2 0 {name=l54 lab=vss}
T {ith diode, long for matching} 2405 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -900 0 0 {name=M14 W=8 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -930 2 0 {name=l55 lab=pthr}
C {devices/lab_pin.sym} 2340 -900 0 0 {name=l56 lab=ith}
C {devices/lab_pin.sym} 2380 -870 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2380 -900 2 0 {name=l58 lab=vss}
T {1:1 copy to PMOS mirror} 2405 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -800 0 0 {name=M15 W=32 L=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -830 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2340 -800 0 0 {name=l60 lab=pthr}
C {devices/lab_pin.sym} 2380 -770 2 0 {name=l61 lab=pthr}
C {devices/lab_pin.sym} 2380 -800 2 0 {name=l62 lab=vdd}
T {PMOS diode, long for matching} 2405 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -700 0 0 {name=M16 W=32 L=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -730 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2340 -700 0 0 {name=l64 lab=pthr}
C {devices/lab_pin.sym} 2380 -670 2 0 {name=l65 lab=thr}
C {devices/lab_pin.sym} 2380 -700 2 0 {name=l66 lab=vdd}
T {sources ith into thr} 2405 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -600 0 0 {name=M17 W=8 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -630 2 0 {name=l67 lab=vref}
C {devices/lab_pin.sym} 2340 -600 0 0 {name=l68 lab=ith}
C {devices/lab_pin.sym} 2380 -570 2 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2380 -600 2 0 {name=l70 lab=vss}
T {sinks ith back out of vref} 2405 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -900 0 0 {name=R1 W=1.41 L=106.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -930 2 0 {name=l71 lab=thr}
C {devices/lab_pin.sym} 2800 -870 2 0 {name=l72 lab=vref}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l73 lab=vss}
T {Rth 25 kOhm at a drawn width, 1 uA gives 25 mV} 2825 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -750 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -780 2 0 {name=l77 lab=thr}
C {devices/lab_pin.sym} 2800 -720 2 0 {name=l78 lab=vref}
T {2 pF, absorbs the pair kickback} 2825 -745 0 0 0.2 0.2 {}
