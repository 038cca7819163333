v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-charge injector} 0 -560 0 0 0.5 0.5 {}
T {With inj_en high, inj_sel = 0 holds the bottom plate at tp_hi and inj_sel = 1 moves it to tp_lo.
A falling step of tp_hi - tp_lo then puts -Cinj (tp_hi - tp_lo) onto in. With inj_en low both
line switches are off and the plate sits on the channel's own vss, so noise on the lines that
every channel shares stays out of in.} 0 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -420 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -390 0 0 {name=p2 lab=tp_hi}
C {devices/iopin.sym} 40 -360 0 0 {name=p3 lab=tp_lo}
C {devices/ipin.sym} 40 -330 0 0 {name=p4 lab=inj_sel}
C {devices/ipin.sym} 40 -300 0 0 {name=p7 lab=inj_en}
C {devices/iopin.sym} 40 -270 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p6 lab=vss}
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
C {devices/lab_pin.sym} 580 -340 0 0 {name=l18 lab=hi_on}
C {devices/lab_pin.sym} 620 -310 2 0 {name=l19 lab=tp_hi}
C {devices/lab_pin.sym} 620 -340 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l21 lab=tp_hi}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l22 lab=hi_onb}
C {devices/lab_pin.sym} 620 -210 2 0 {name=l23 lab=bot}
C {devices/lab_pin.sym} 620 -240 2 0 {name=l24 lab=vdd}
T {tp_lo switch} 760 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l25 lab=bot}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l26 lab=lo_on}
C {devices/lab_pin.sym} 820 -310 2 0 {name=l27 lab=tp_lo}
C {devices/lab_pin.sym} 820 -340 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l29 lab=tp_lo}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l30 lab=lo_onb}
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
T {enable} 200 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -940 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -970 2 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 220 -940 0 0 {name=l41 lab=inj_en}
C {devices/lab_pin.sym} 260 -910 2 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 260 -940 2 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -840 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -870 2 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} 220 -840 0 0 {name=l45 lab=inj_en}
C {devices/lab_pin.sym} 260 -810 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 260 -840 2 0 {name=l47 lab=vss}
T {tp_hi switch on: NOR of sel and enb} 400 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -980 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1010 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 420 -980 0 0 {name=l49 lab=sel}
C {devices/lab_pin.sym} 460 -950 2 0 {name=l50 lab=hi_p}
C {devices/lab_pin.sym} 460 -980 2 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -900 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -930 2 0 {name=l52 lab=hi_p}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l53 lab=enb}
C {devices/lab_pin.sym} 460 -870 2 0 {name=l54 lab=hi_on}
C {devices/lab_pin.sym} 460 -900 2 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 -800 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -830 2 0 {name=l56 lab=hi_on}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l57 lab=sel}
C {devices/lab_pin.sym} 460 -770 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 460 -800 2 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -720 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -750 2 0 {name=l60 lab=hi_on}
C {devices/lab_pin.sym} 420 -720 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 460 -690 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 460 -720 2 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -940 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -970 2 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 580 -940 0 0 {name=l65 lab=hi_on}
C {devices/lab_pin.sym} 620 -910 2 0 {name=l66 lab=hi_onb}
C {devices/lab_pin.sym} 620 -940 2 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -840 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -870 2 0 {name=l68 lab=hi_onb}
C {devices/lab_pin.sym} 580 -840 0 0 {name=l69 lab=hi_on}
C {devices/lab_pin.sym} 620 -810 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 620 -840 2 0 {name=l71 lab=vss}
T {series PMOS twice as wide; the inverter drives M6} 400 -650 0 0 0.2 0.2 {}
T {tp_lo switch on: NOR of selb and enb} 800 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -980 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -1010 2 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 820 -980 0 0 {name=l73 lab=selb}
C {devices/lab_pin.sym} 860 -950 2 0 {name=l74 lab=lo_p}
C {devices/lab_pin.sym} 860 -980 2 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -900 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -930 2 0 {name=l76 lab=lo_p}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l77 lab=enb}
C {devices/lab_pin.sym} 860 -870 2 0 {name=l78 lab=lo_on}
C {devices/lab_pin.sym} 860 -900 2 0 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -800 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -830 2 0 {name=l80 lab=lo_on}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l81 lab=selb}
C {devices/lab_pin.sym} 860 -770 2 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 860 -800 2 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -720 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -750 2 0 {name=l84 lab=lo_on}
C {devices/lab_pin.sym} 820 -720 0 0 {name=l85 lab=enb}
C {devices/lab_pin.sym} 860 -690 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 860 -720 2 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -940 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -970 2 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 980 -940 0 0 {name=l89 lab=lo_on}
C {devices/lab_pin.sym} 1020 -910 2 0 {name=l90 lab=lo_onb}
C {devices/lab_pin.sym} 1020 -940 2 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -840 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -870 2 0 {name=l92 lab=lo_onb}
C {devices/lab_pin.sym} 980 -840 0 0 {name=l93 lab=lo_on}
C {devices/lab_pin.sym} 1020 -810 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1020 -840 2 0 {name=l95 lab=vss}
T {plate hold} 1200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -340 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -370 2 0 {name=l96 lab=bot}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 1260 -310 2 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1260 -340 2 0 {name=l99 lab=vss}
T {as the line switches: about 1 kOhm to vss} 1285 -335 0 0 0.2 0.2 {}
