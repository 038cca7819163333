v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback transistor and its replica bias} 0 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -480 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -450 0 0 {name=p2 lab=out}
C {devices/opin.sym} 40 -420 0 0 {name=p3 lab=vgf}
C {devices/iopin.sym} 40 -390 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=vgr}
C {devices/iopin.sym} 40 -330 0 0 {name=p6 lab=vdr}
C {devices/iopin.sym} 40 -300 0 0 {name=p7 lab=vss}
T {FEEDBACK} 240 -520 0 0 0.3 0.3 {}
T {Mf's n-well is on out, so its current grows exponentially with the output after a hit.} 240 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M1 W=75 L=2.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=vgf}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l4 lab=out}
T {Mf, W/L 30 and 188 um2: weak inversion, 3 % unit mismatch} 345 -395 0 0 0.2 0.2 {}
T {REPLICA} 640 -520 0 0 0.3 0.3 {}
T {Mr's source and well sit at vref. The feedback bias holds its drain vdr about 50 mV below
and drives its gate vgr until it carries Ir, so vgr sets Mf near 10 Mohm at every corner.} 640 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M2 W=150 L=2.5 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 2 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l6 lab=vgr}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l7 lab=vdr}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l8 lab=vref}
T {Mr, two Mf units} 745 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 2 0 {name=l17 lab=vgf}
C {devices/lab_pin.sym} 1000 -370 2 0 {name=l18 lab=out}
T {2 pF to out: the Mf gates follow out during a pulse,
so their gate capacitance leaves the CSA's load. vgf
returns to vgr's level over about 16 us.} 1045 -395 0 0 0.2 0.2 {}
T {The Mf row's n-well is on out and is ringed by its own out tap; no vdd guard is drawn around it.} 240 -150 0 0 0.2 0.2 {}
T {ISOLATION} 1400 -520 0 0 0.3 0.3 {}
T {Mr's 0.8 pF of gate would hold vgf while out moves, and load the CSA through C1 and the
Mf and copy gates. 200 kOhm lets vgf follow out above 100 kHz; the copies share vgf, so
the pole-zero match does not depend on it.} 1400 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -400 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -430 2 0 {name=lr1a lab=vgr}
C {devices/lab_pin.sym} 1460 -370 2 0 {name=lr1b lab=rs1}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=lr1c lab=vss}
T {50 kOhm, one of four in series} 1485 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 -400 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -430 2 0 {name=lr2a lab=rs1}
C {devices/lab_pin.sym} 1660 -370 2 0 {name=lr2b lab=rs2}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=lr2c lab=vss}
T {as R1} 1685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 -400 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -430 2 0 {name=lr3a lab=rs2}
C {devices/lab_pin.sym} 1860 -370 2 0 {name=lr3b lab=rs3}
C {devices/lab_pin.sym} 1840 -400 0 0 {name=lr3c lab=vss}
T {as R1} 1885 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2060 -400 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 -430 2 0 {name=lr4a lab=rs3}
C {devices/lab_pin.sym} 2060 -370 2 0 {name=lr4b lab=vgf}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=lr4c lab=vss}
T {as R1} 2085 -405 0 0 0.2 0.2 {}
