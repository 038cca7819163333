ideal CR-RC shaper for the calibration search
.param b0=0 b1=0 b2=1 b3=1 qcal=4f base=100n ten_on=0
.param tau={base * 0.45 * (1.2 / 0.45) ** ((b0 + 2 * b1 + 4 * b2 + 8 * b3) / 15)}
vstep step 0 pwl(0 0 1u 0 1.002u {-qcal / 100f})
cdiff step a 1p
rdiff a 0 {tau / 1p}
ebuf b 0 a 0 -1
rint b out 100k
cint out 0 {tau / 100k}
* The test pin copies out, 1.2 ns late as the buffer does at tt, only while ten is raised.
etout buffer 0 out 0 {ten_on}
rsource buffer line 50
tbuffer line 0 tout 0 z0=50 td=1.2n
rload tout 0 50
.control
set num_threads=1
.include ../../benches/lib/calibrate.ctl
.endc
.end
