* The drawn part of the channel: CSA, feedback transistor and pole-zero network.
.subckt core in out vg1 vref ib_ref vgr vdr vbp vcasp vcasn vdd vss
xcsa in out vref ib_ref vbp vcasp vcasn vdd vss csa
xfb in out vgf vref vgr vdr vss fbres
xpz out vg1 vgf vdd vss pz
.ends core
