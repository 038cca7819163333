* The drawn part of the channel: CSA, feedback transistor and pole-zero network.
.subckt core in out vg1 vref ib_ref ib_fb vbp vcasp vcasn vdd vss
xcsa in out vref ib_ref vbp vcasp vcasn vdd vss csa
xfb in out vgf vref ib_fb vdd vss fbres
xpz out vg1 vgf vdd vss pz
.ends core
