v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback bias: conductance replica loop} 0 -1160 0 0 0.5 0.5 {}
C {devices/opin.sym} 40 -1080 0 0 {name=p1 lab=vgr}
C {devices/iopin.sym} 40 -1050 0 0 {name=p2 lab=vdr}
C {devices/iopin.sym} 40 -1020 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} 40 -990 0 0 {name=p4 lab=ib_fb}
C {devices/ipin.sym} 40 -960 0 0 {name=p5 lab=boot}
C {devices/iopin.sym} 40 -930 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -900 0 0 {name=p7 lab=vss}
T {Mr in the core carries Ir at a fixed Vsd of Ia Ra, about 22 mV: the loop moves vgr until Mr's drain vdr
sits at vrx. vgr then sets Mf's conductance through the same weak-inversion law at every corner, whatever
its threshold. At 22 mV a mV of the pair's offset moves the decay by about 2.5%, and Mr's gain from gate
to drain stays near 1, so the loop can be fast enough to settle soon after boot.} 0 -840 0 0 0.25 0.25 {}
T {CURRENTS} 240 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -660 0 0 {name=M1 W=1 L=4 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -690 2 0 {name=l1 lab=ib_fb}
C {devices/lab_pin.sym} 260 -660 0 0 {name=l2 lab=ib_fb}
C {devices/lab_pin.sym} 300 -630 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 300 -660 2 0 {name=l4 lab=vss}
T {diode, 11 units of 1 um for ib_fb's 90 nA} 325 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -540 0 0 {name=M2 W=1 L=4 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -570 2 0 {name=l5 lab=vrx}
C {devices/lab_pin.sym} 260 -540 0 0 {name=l6 lab=ib_fb}
C {devices/lab_pin.sym} 300 -510 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 300 -540 2 0 {name=l8 lab=vss}
T {Ia, 1:1} 325 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -420 0 0 {name=M3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -450 2 0 {name=l9 lab=vdr}
C {devices/lab_pin.sym} 260 -420 0 0 {name=l10 lab=ib_fb}
C {devices/lab_pin.sym} 300 -390 2 0 {name=l11 lab=ir1}
C {devices/lab_pin.sym} 300 -420 2 0 {name=l12 lab=vss}
T {Ir: one unit over three in series, about 2.7 nA, for a decay near 5 us on the extracted core} 325 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -330 0 0 {name=M4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -360 2 0 {name=l13 lab=ir1}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l14 lab=ib_fb}
C {devices/lab_pin.sym} 300 -300 2 0 {name=l15 lab=ir2}
C {devices/lab_pin.sym} 300 -330 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -240 0 0 {name=M5 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -270 2 0 {name=l17 lab=ir2}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l18 lab=ib_fb}
C {devices/lab_pin.sym} 300 -210 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 300 -240 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -660 0 0 {name=M7 W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -690 2 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l26 lab=ib_fb}
C {devices/lab_pin.sym} 660 -630 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 660 -660 2 0 {name=l28 lab=vss}
T {two units, 16 nA into the PMOS diode} 685 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -540 0 0 {name=M8 W=1 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -570 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 660 -510 2 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} 660 -540 2 0 {name=l32 lab=vdd}
T {PMOS diode, 4 units} 685 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -420 0 0 {name=M9 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -450 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 660 -390 2 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 660 -420 2 0 {name=l36 lab=vdd}
T {tail, one unit, 4 nA} 685 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M10 W=1 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 660 -270 2 0 {name=l39 lab=vgr}
C {devices/lab_pin.sym} 660 -300 2 0 {name=l40 lab=vdd}
T {second-stage load, 5 units, 20 nA} 685 -305 0 0 0.2 0.2 {}
T {VRX} 1040 -760 0 0 0.3 0.3 {}
T {Ra, five 50 kOhm segments from vref: Ia Ra near 22 mV} 1040 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -660 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -690 2 0 {name=lr1a lab=vref}
C {devices/lab_pin.sym} 1080 -630 2 0 {name=lr1b lab=ra1}
C {devices/lab_pin.sym} 1060 -660 0 0 {name=lr1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 -660 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -690 2 0 {name=lr2a lab=ra1}
C {devices/lab_pin.sym} 1180 -630 2 0 {name=lr2b lab=ra2}
C {devices/lab_pin.sym} 1160 -660 0 0 {name=lr2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 -660 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -690 2 0 {name=lr3a lab=ra2}
C {devices/lab_pin.sym} 1280 -630 2 0 {name=lr3b lab=ra3}
C {devices/lab_pin.sym} 1260 -660 0 0 {name=lr3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -660 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -690 2 0 {name=lr4a lab=ra3}
C {devices/lab_pin.sym} 1380 -630 2 0 {name=lr4b lab=ra4}
C {devices/lab_pin.sym} 1360 -660 0 0 {name=lr4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 -660 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -690 2 0 {name=lr5a lab=ra4}
C {devices/lab_pin.sym} 1480 -630 2 0 {name=lr5b lab=vrx}
C {devices/lab_pin.sym} 1460 -660 0 0 {name=lr5c lab=vss}
T {AMPLIFIER} 1040 -440 0 0 0.3 0.3 {}
T {vdr above vrx means Mr conducts too much: x falls and the second stage raises vgr.
The second stage reaches from about 0.05 V to well above vref, the range of vgf over corners.} 1040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -300 0 0 {name=M11 W=5 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 2 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l42 lab=vrx}
C {devices/lab_pin.sym} 1100 -270 2 0 {name=l43 lab=xd}
C {devices/lab_pin.sym} 1100 -300 2 0 {name=l44 lab=tail}
T {pair, 80 um2 each for offset near 2 mV} 1125 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -300 0 0 {name=M12 W=5 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 2 0 {name=l45 lab=tail}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l46 lab=vdr}
C {devices/lab_pin.sym} 1400 -270 2 0 {name=l47 lab=x}
C {devices/lab_pin.sym} 1400 -300 2 0 {name=l48 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -180 0 0 {name=M13 W=2 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -210 2 0 {name=l49 lab=xd}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l50 lab=xd}
C {devices/lab_pin.sym} 1100 -150 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1100 -180 2 0 {name=l52 lab=vss}
T {LVT mirror: x low enough for the output device} 1125 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -180 0 0 {name=M14 W=2 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -210 2 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l54 lab=xd}
C {devices/lab_pin.sym} 1400 -150 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1400 -180 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -180 0 0 {name=M15 W=2 L=2 nf=1 mult=20 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -210 2 0 {name=l57 lab=vgr}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l58 lab=x}
C {devices/lab_pin.sym} 1700 -150 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1700 -180 2 0 {name=l60 lab=vss}
T {output, ten times a mirror side: x sits about 25 mV above the mirror gate to carry the load's 20 nA, 0.3 mV at the input} 1725 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -320 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -350 2 0 {name=l61 lab=vgr}
C {devices/lab_pin.sym} 1680 -290 2 0 {name=l62 lab=x}
T {Miller, 2 pF: the loop crosses over at 3 to 7 kHz, below the pole of vdr,
and vgr slews at 2 V/ms, so the channel is ready within 50 us of boot at fs_hot} 1725 -325 0 0 0.2 0.2 {}
T {BOOT} 2040 -440 0 0 0.3 0.3 {}
T {vgr starts at vref, the middle of its range, so Mf conducts whatever state the CSA powers up in.} 2040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -300 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -330 2 0 {name=l63 lab=vgr}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l64 lab=boot}
C {devices/lab_pin.sym} 2100 -270 2 0 {name=l65 lab=vref}
C {devices/lab_pin.sym} 2100 -300 2 0 {name=l66 lab=vss}
T {switch, on while boot is high} 2125 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -180 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -210 2 0 {name=l75 lab=x}
C {devices/lab_pin.sym} 2060 -180 0 0 {name=l76 lab=boot}
C {devices/lab_pin.sym} 2100 -150 2 0 {name=l77 lab=xd}
C {devices/lab_pin.sym} 2100 -180 2 0 {name=l78 lab=vss}
T {x held at the mirror's gate, so that the output stage carries its own load's current and does not
fight the switch above, and Cc holds the charge of a balanced amplifier when boot falls} 2125 -185 0 0 0.2 0.2 {}
