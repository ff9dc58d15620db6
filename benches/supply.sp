tacrx supply: rejection of a 10 mV, 20 MHz ripple on vdd
* ---------------------------------------------------------------------------
* supply.sp  supply ripple to the differential baseband, LO running
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

* stimulus
.param flo      = 11.55e9
.param lo_emf   = 0.6
.param fripple  = 20e6
.param ripple   = 10m

vsupply vdd  0 dc {vdd} sin({vdd} {ripple} {fripple})
iref    vdd  iref 100u

* RF port terminated in 50 ohm
rrf   rfin 0 50
vlop  lopsrc 0 dc 0 sin(0 {lo_emf} {flo})
vlon  lonsrc 0 dc 0 sin(0 {-lo_emf} {flo})
rlop  lopsrc lop 50
rlon  lonsrc lon 50

* en from a CMOS driver at the vdd level, high since before the run
ven     ensrc   0       {vdd}
ren     ensrc   en      100

xrx rfin lop lon iref en bbip bbin bbqp bbqn vdd 0 vsslna tacrx
xgret vsslna 0 tacrx_gndret

* The master latch starts from a set state held only in the operating
* point, because an exactly symmetric divider rests at its metastable point.
* The transient releases the node at once, and the LO takes over.
.ic v(xrx.xcore.mp)={vdd-0.02} v(xrx.xcore.mn)={vdd-0.22}

* The control cell's inverters send the operating point into gmin stepping,
* where KLU fails at ss_cold; their enabled state is a starting guess.
.nodeset v(xrx.vsw)={vdd} v(xrx.xctrl.off)=0 v(xrx.xctrl.on)={vdd} v(xrx.xctrl.offa)=0

* output loads
cbip bbip 0 1p
cbin bbin 0 1p
cbqp bbqp 0 1p
cbqn bbqn 0 1p
rbbi bbip bbin 10k
rbbq bbqp bbqn 10k

vmark_fripple mark_fripple 0 {fripple}

* Time step, settling and solver, checked against a run at 1 ps and 10 ns.
* The ripple starts with the run, and the bias lines need the whole 10 ns.
* At 2 ps the rejection reads within 0.08 dB of the 1 ps run at ss_cold. KLU
* reads it to the digit at 2 ps, but KLU at 2.5 or 3 ps moved it by 0.19 and
* 0.16 dB there, and reltol moves it more (0.2 dB from 1e-4 to 1e-5),
* because the output ripple is some 3e-5 of the node voltages. KLU breaks
* .noise, which this deck does not run.
.param tmax    = 2p
.param tsettle = 10n
.csparam tmax  = {tmax}
.csparam tstop = {tsettle + 50n}
.csparam tsave = {tsettle - 50p}

.options method=trap reltol=1e-4 klu interp
.control
save v(vdd) v(bbip) v(bbin) v(bbqp) v(bbqn) v(mark_fripple)
tran 5p $&tstop $&tsave $&tmax
write supply.raw
.endc
.end
