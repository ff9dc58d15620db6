tacrx rx wake: conversion gain 1 us after en rises, -50 dBm tone
* ---------------------------------------------------------------------------
* rx_wake.sp  whole receiver started from power-down, LO and tone running
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

* stimulus as in the rx deck
.param flo     = 11.45e9
.param flo_mid = 11.55e9
.param lo_emf  = 0.6
.param rf_emf  = 2m
.param frf     = {flo/2 + (flo < flo_mid ? 20e6 : -20e6)}

* en rises at ten with a 1 ns edge. The gain window ends tgain after en
* crosses half the supply, and the record runs a little past it.
.param ten     = 2n
.param tedge   = 1n
.param tgain   = 1u

vsupply vdd  0 {vdd}
iref    vdd  iref 100u

vrf   rfsrc 0 dc 0 sin(0 {rf_emf} {frf})
rrf   rfsrc rfin 50
vlop  lopsrc 0 dc 0 sin(0 {lo_emf} {flo})
vlon  lonsrc 0 dc 0 sin(0 {-lo_emf} {flo})
rlop  lopsrc lop 50
rlon  lonsrc lon 50

* en from a CMOS driver at the vdd level, low in the operating point
ven     ensrc   0       pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren     ensrc   en      100

xrx rfin lop lon iref en bbip bbin bbqp bbqn vdd 0 vsslna tacrx
xgret vsslna 0 tacrx_gndret

* No initial condition splits the master latch: the core is off until en
* rises, and the divider starts from the mismatch of the sample.
.nodeset v(xrx.vsw)=0 v(xrx.xctrl.off)={vdd} v(xrx.xctrl.on)=0 v(xrx.xctrl.offa)={vdd}

* output loads
cbip bbip 0 1p
cbin bbin 0 1p
cbqp bbqp 0 1p
cbqn bbqn 0 1p
rbbi bbip bbin 10k
rbbq bbqp bbqn 10k

* markers: the raw file carries its own frequencies, supply and gain delay
vmark_flo mark_flo 0 {flo}
vmark_frf mark_frf 0 {frf}
vmark_vdd mark_vdd 0 {vdd}
vmark_flo_mid mark_flo_mid 0 {flo_mid}
vmark_tgain mark_tgain 0 {tgain}

* Step and solver as in the rx deck. The record is kept from t = 0 on a 5 ps
* grid, so that en's crossing is in it, with only the vectors that
* tacrx/measure.py reads.
.param tmax    = 3p
.csparam tmax  = {tmax}
.csparam tstop = {ten+tedge+tgain+5n}
.options method=trap reltol=1e-3 klu interp rshunt=1e9
.control
save v(en) v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vsupply)
save v(mark_flo) v(mark_frf) v(mark_vdd) v(mark_tgain) @q.xrx.xlna.xq1.qnpn13g2[ic]
tran 5p $&tstop 0 $&tmax
write rx_wake.raw
.endc
.end
