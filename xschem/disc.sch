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
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M3 W=80 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 320 -770 2 0 {name=l11 lab=out2}
C {devices/lab_pin.sym} 320 -800 2 0 {name=l12 lab=vdd}
T {second stage 10 uA, four units} 345 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -650 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -680 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 300 -620 2 0 {name=l14 lab=ib}
T {2 pF, holds the bias gates} 325 -645 0 0 0.2 0.2 {}
T {C1 and C2 stop a ring near balance. The swing of out2 reaches the bias gates through M3, and the pair kicks thr.} 240 -580 0 0 0.2 0.2 {}
T {INPUT STAGE} 700 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -1000 0 0 {name=M4 W=215 L=1.4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -1030 2 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 740 -1000 0 0 {name=l16 lab=inpf}
C {devices/lab_pin.sym} 780 -970 2 0 {name=l17 lab=out1}
C {devices/lab_pin.sym} 780 -1000 2 0 {name=l18 lab=tail}
T {301 um2 for 3 mV, W/L 154 for Vds headroom} 805 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -900 0 0 {name=M5 W=215 L=1.4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -930 2 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l20 lab=thr}
C {devices/lab_pin.sym} 780 -870 2 0 {name=l21 lab=mir}
C {devices/lab_pin.sym} 780 -900 2 0 {name=l22 lab=tail}
T {301 um2 for 3 mV, W/L 154 for Vds headroom} 805 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -800 0 0 {name=M6 W=18 L=1 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -830 2 0 {name=l23 lab=mir}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l24 lab=mir}
C {devices/lab_pin.sym} 780 -770 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 780 -800 2 0 {name=l26 lab=vss}
T {load diode, wide for a low VGS} 805 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -700 0 0 {name=M7 W=18 L=1 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -730 2 0 {name=l27 lab=out1}
C {devices/lab_pin.sym} 740 -700 0 0 {name=l28 lab=mir}
C {devices/lab_pin.sym} 780 -670 2 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 780 -700 2 0 {name=l30 lab=vss}
T {load mirror, matched to M6} 805 -695 0 0 0.2 0.2 {}
T {GAIN STAGE AND DRIVERS} 1200 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -1000 0 0 {name=M8 W=24 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1030 2 0 {name=l31 lab=out2}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l32 lab=out1}
C {devices/lab_pin.sym} 1280 -970 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1280 -1000 2 0 {name=l34 lab=vss}
T {4/3 of M7 for zero offset} 1305 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -900 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -930 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l36 lab=out2}
C {devices/lab_pin.sym} 1280 -870 2 0 {name=l37 lab=hitb}
C {devices/lab_pin.sym} 1280 -900 2 0 {name=l38 lab=vdd}
T {minimum inverter, light load} 1305 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -800 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -830 2 0 {name=l39 lab=hitb}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l40 lab=out2}
C {devices/lab_pin.sym} 1280 -770 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1280 -800 2 0 {name=l42 lab=vss}
T {minimum inverter, light load} 1305 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -700 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -730 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l44 lab=hitb}
C {devices/lab_pin.sym} 1280 -670 2 0 {name=l45 lab=hit}
C {devices/lab_pin.sym} 1280 -700 2 0 {name=l46 lab=vdd}
T {drives 25 fF in 1 ns} 1305 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -600 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -630 2 0 {name=l47 lab=hit}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l48 lab=hitb}
C {devices/lab_pin.sym} 1280 -570 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1280 -600 2 0 {name=l50 lab=vss}
T {drives 25 fF in 1 ns} 1305 -595 0 0 0.2 0.2 {}
T {THRESHOLD} 1700 -1120 0 0 0.3 0.3 {}
T {The current through Rth is sunk again from vref by M17, so vref carries no ith.} 1700 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1000 0 0 {name=M13 W=8 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1030 2 0 {name=l51 lab=ith}
C {devices/lab_pin.sym} 1740 -1000 0 0 {name=l52 lab=ith}
C {devices/lab_pin.sym} 1780 -970 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1780 -1000 2 0 {name=l54 lab=vss}
T {ith diode, long for matching} 1805 -995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -900 0 0 {name=M14 W=8 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -930 2 0 {name=l55 lab=pthr}
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l56 lab=ith}
C {devices/lab_pin.sym} 1780 -870 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1780 -900 2 0 {name=l58 lab=vss}
T {1:1 copy to PMOS mirror} 1805 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -800 0 0 {name=M15 W=32 L=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -830 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l60 lab=pthr}
C {devices/lab_pin.sym} 1780 -770 2 0 {name=l61 lab=pthr}
C {devices/lab_pin.sym} 1780 -800 2 0 {name=l62 lab=vdd}
T {PMOS diode, long for matching} 1805 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -700 0 0 {name=M16 W=32 L=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -730 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l64 lab=pthr}
C {devices/lab_pin.sym} 1780 -670 2 0 {name=l65 lab=thr}
C {devices/lab_pin.sym} 1780 -700 2 0 {name=l66 lab=vdd}
T {sources ith into thr} 1805 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -600 0 0 {name=M17 W=8 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 2 0 {name=l67 lab=vref}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l68 lab=ith}
C {devices/lab_pin.sym} 1780 -570 2 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1780 -600 2 0 {name=l70 lab=vss}
T {sinks ith back out of vref} 1805 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -900 0 0 {name=R1 W=1.41 L=106.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -930 2 0 {name=l71 lab=thr}
C {devices/lab_pin.sym} 2200 -870 2 0 {name=l72 lab=vref}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l73 lab=vss}
T {Rth 25 kOhm at a drawn width, 1 uA gives 25 mV} 2225 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -1050 0 0 {name=R2 W=1.41 L=258.55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -1080 2 0 {name=l74 lab=inp}
C {devices/lab_pin.sym} 2200 -1020 2 0 {name=l75 lab=inpf}
C {devices/lab_pin.sym} 2180 -1050 0 0 {name=l76 lab=vss}
T {60 kOhm at a drawn width: isolates out from the pair's kickback} 2225 -1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -750 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -780 2 0 {name=l77 lab=thr}
C {devices/lab_pin.sym} 2200 -720 2 0 {name=l78 lab=vref}
T {2 pF, absorbs the pair kickback} 2225 -745 0 0 0.2 0.2 {}
