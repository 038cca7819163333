* CHANNEL
xdut vdd 0 in tp_hi tp_lo sel en ith c3 c2 c1 c0 hit out tout ten tilpz

* OPERATING POINT
* Mf's gate vgf is fed by a few nA, and from ground the solver finds no operating point at
* some corners. A first guess near its level steers it; the startup bench shows the real
* power-up.
.nodeset v(xdut.xcore.vgf)=0.25
