v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} 0 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -680 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -650 0 0 {name=p2 lab=out}
C {devices/opin.sym} 40 -620 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} 40 -590 0 0 {name=p4 lab=ib_ref}
C {devices/ipin.sym} 40 -560 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 40 -530 0 0 {name=p6 lab=vcasp}
C {devices/ipin.sym} 40 -500 0 0 {name=p7 lab=vcasn}
C {devices/iopin.sym} 40 -470 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 -440 0 0 {name=p9 lab=vss}
T {MAIN AMPLIFIER} 240 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=M4 W=200 L=4 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -650 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 320 -590 2 0 {name=l3 lab=ptop}
C {devices/lab_pin.sym} 320 -620 2 0 {name=l4 lab=vdd}
T {load, 40 bias units: L 4 um for low gm and noise} 345 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -520 0 0 {name=M3 W=200 L=0.5 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -550 2 0 {name=l5 lab=ptop}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l6 lab=vcasp}
C {devices/lab_pin.sym} 320 -490 2 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 320 -520 2 0 {name=l8 lab=vdd}
T {LVT cascode, 40 units: load drain 0.7 V below vdd} 345 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -420 0 0 {name=M2 W=200 L=0.5 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 2 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l10 lab=vcasn}
C {devices/lab_pin.sym} 320 -390 2 0 {name=l11 lab=casc}
C {devices/lab_pin.sym} 320 -420 2 0 {name=l12 lab=vss}
T {cascode, 40 units, wide for 0.25 V Vds} 345 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -320 0 0 {name=M1 W=700 L=0.5 nf=80 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 2 0 {name=l13 lab=casc}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 320 -290 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -320 2 0 {name=l16 lab=vss}
T {input, LVT for 1/f noise, 9 mS at 400 uA} 345 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -470 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -500 2 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 560 -440 2 0 {name=l18 lab=out}
T {Cf 0.5 pF, the unit of the PZ array} 605 -465 0 0 0.2 0.2 {}
T {VBP FILTER CAPACITORS} 760 -720 0 0 0.3 0.3 {}
T {The load would copy the bias diode's noise 40 times over, so its gate is filtered near 5 kHz. The series resistance is in the bias block. The capacitors stay here, on this block's own vdd, so that supply noise reaches the load's gate and source alike.} 760 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -620 0 0 {name=M13 W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -650 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1230 -620 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1270 -590 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1270 -620 2 0 {name=l54 lab=vdd}
T {gate cap to vdd, 3.4 pF} 1295 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -520 0 0 {name=M14 W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -550 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1230 -520 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 1270 -490 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1270 -520 2 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -420 0 0 {name=M15 W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -450 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1230 -420 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 1270 -390 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1270 -420 2 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -320 0 0 {name=M16 W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -350 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1230 -320 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 1270 -290 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1270 -320 2 0 {name=l66 lab=vdd}
T {VREF REPLICA} 1500 -720 0 0 0.3 0.3 {}
T {One twentieth of the amplifier in unity feedback, so vref is the input's DC level at the same drain voltage.} 1500 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -560 0 0 {name=M19 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -590 2 0 {name=l67 lab=ib_ref}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l68 lab=vcasp}
C {devices/lab_pin.sym} 1580 -530 2 0 {name=l69 lab=vref}
C {devices/lab_pin.sym} 1580 -560 2 0 {name=l70 lab=vdd}
T {cascode, 2 units} 1605 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -440 0 0 {name=M18 W=10 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -470 2 0 {name=l71 lab=vref}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l72 lab=vcasn}
C {devices/lab_pin.sym} 1580 -410 2 0 {name=l73 lab=cascr}
C {devices/lab_pin.sym} 1580 -440 2 0 {name=l74 lab=vss}
T {cascode, 2 units} 1605 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -320 0 0 {name=M17 W=35 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -350 2 0 {name=l75 lab=cascr}
C {devices/lab_pin.sym} 1540 -320 0 0 {name=l76 lab=vref}
C {devices/lab_pin.sym} 1580 -290 2 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1580 -320 2 0 {name=l78 lab=vss}
T {input, 4 of the 80 fingers} 1605 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -440 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -470 2 0 {name=l79 lab=vref}
C {devices/lab_pin.sym} 1840 -410 2 0 {name=l80 lab=vss}
T {1 pF, replica load} 1885 -435 0 0 0.2 0.2 {}
T {CASCODE BIAS FILTER CAPACITORS} 2100 -720 0 0 0.3 0.3 {}
T {Noise on the cascode gates reaches the output through the short-L input device and the load, so both gates are filtered too.} 2100 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -620 0 0 {name=M28 W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -650 2 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 2520 -620 0 0 {name=l234 lab=vcasn}
C {devices/lab_pin.sym} 2560 -590 2 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2560 -620 2 0 {name=l236 lab=vss}
T {gate cap to vss, 3.4 pF} 2585 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -520 0 0 {name=M29 W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -550 2 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 2520 -520 0 0 {name=l238 lab=vcasn}
C {devices/lab_pin.sym} 2560 -490 2 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2560 -520 2 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -620 0 0 {name=M38 W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -650 2 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 3120 -620 0 0 {name=l274 lab=vcasp}
C {devices/lab_pin.sym} 3160 -590 2 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 3160 -620 2 0 {name=l276 lab=vdd}
T {gate cap to vdd, 3.4 pF} 3185 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -520 0 0 {name=M39 W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -550 2 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 3120 -520 0 0 {name=l278 lab=vcasp}
C {devices/lab_pin.sym} 3160 -490 2 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 3160 -520 2 0 {name=l280 lab=vdd}
