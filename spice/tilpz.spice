* One readout channel: the drawn core and the blocks around it.
.subckt tilpz vdd vss in tp_hi tp_lo inj_sel inj_en ith tp_code[3] tp_code[2] tp_code[1] tp_code[0] hit out tout ten
xcore in csa_out vg1 vref ib_ref vgr vdr vbp vcasp vcasn vdd vss core
xp vdd vss in tp_hi tp_lo inj_sel inj_en ith tp_code[3] tp_code[2] tp_code[1] tp_code[0] hit out tout ten
+ vg1 vref ib_ref vgr vdr vbp vcasp vcasn periphery
.ends tilpz

* Shaper, comparator, test buffer, bias and injector.
.subckt periphery vdd vss in tp_hi tp_lo inj_sel inj_en ith tp_code[3] tp_code[2] tp_code[1] tp_code[0] hit out tout ten
+ vg1 vref ib_ref vgr vdr vbp vcasp vcasn
xshaper vg1 out vref tp_code[3] tp_code[2] tp_code[1] tp_code[0] ib1 ib2 boot vdd vss shaper
xdisc out vref ith hit ib_disc vdd vss disc
xtbuf out tout ten ib_tbuf vdd vss tbuf
xbias vbp vcasp vcasn ib_ref ib_fb ib1 ib2 ib_disc ib_tbuf ten boot vdd vss bias
xinj in tp_hi tp_lo inj_sel inj_en vdd vss inj
xfbias vgr vdr vref ib_fb boot vdd vss fbias

* WIRE ESTIMATES
* Routing between blocks placed a few hundred um apart.
cw_vg1 vg1 vss 50f
cw_vref vref vss 100f
cw_out out vss 150f
cw_hit hit vss 20f
cw_tout tout vss 50f
cw_vbp vbp vss 50f
cw_vcasp vcasp vss 50f
cw_vcasn vcasn vss 50f
cw_ib_ref ib_ref vss 50f
cw_ib_fb ib_fb vss 50f
cw_vgr vgr vss 50f
cw_vdr vdr vss 50f
cw_ib1 ib1 vss 50f
cw_ib2 ib2 vss 50f
cw_ib_disc ib_disc vss 50f
cw_ib_tbuf ib_tbuf vss 50f
cw_boot boot vss 20f
.ends periphery
