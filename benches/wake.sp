tacrx wake: bias lines, LNA current and output common mode after en rises
* ---------------------------------------------------------------------------
* wake.sp  whole receiver from power-down, LO at rest
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

* en rises at ten with a 1 ns edge and the run goes on to tstop
.param ten    = 10n
.param tedge  = 1n
.param tstop  = 1.2u
.param tmax   = 500p

vsupply vdd    0 {vdd}
iref    vdd    iref 100u

* RF port and LO pads terminated, sources at rest
rrf   rfin   0 50
rlop  lop    0 50
rlon  lon    0 50

* en from a CMOS driver at the vdd level
ven   ensrc  0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren   ensrc  en 100

xrx rfin lop lon iref en bbip bbin bbqp bbqn vdd 0 vsslna tacrx
xgret vsslna 0 tacrx_gndret

* output loads
cbip bbip 0 1p
cbin bbin 0 1p
cbqp bbqp 0 1p
cbqn bbqn 0 1p
rbbi bbip bbin 10k
rbbq bbqp bbqn 10k

vmark_vdd mark_vdd 0 {vdd}

* The bias network settles in tens of nanoseconds, so the step is coarse.
* With the LO at rest the latches run as a ring, whose edges the step
* control still follows.
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.options method=gear reltol=1e-3 klu interp
.control
save v(en) v(mark_vdd) @q.xrx.xlna.xq1.qnpn13g2[ic]
save v(xrx.vblna) v(xrx.vcas) v(xrx.vbm) v(xrx.vbn) v(xrx.vq) v(xrx.vclk)
save v(bbip) v(bbin) v(bbqp) v(bbqn)
tran 1n $&tstop 0 $&tmax
write wake.raw
.endc
.end
