tacrx rx: downconversion of a -50 dBm tone 20 MHz inside the band
* ---------------------------------------------------------------------------
* rx.sp  whole receiver, conversion gain, I/Q balance, power
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

* stimulus
* The tone sits 20 MHz inside the band: above LO/2 at the bottom of the LO
* range and below it at the top, so both sides of LO/2 are exercised in each
* band. flo_mid is the centre of the row's LO range (10.5e9 for the low band).
.param flo     = 11.45e9
.param flo_mid = 11.55e9
.param lo_emf  = 0.6
.param rf_emf  = 2m
.param frf     = {flo/2 + (flo < flo_mid ? 20e6 : -20e6)}

vsupply vdd  0 {vdd}
iref    vdd  iref 100u

vrf   rfsrc 0 dc 0 sin(0 {rf_emf} {frf})
rrf   rfsrc rfin 50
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

* markers: the raw file carries its own frequencies and supply
vmark_flo mark_flo 0 {flo}
vmark_frf mark_frf 0 {frf}
vmark_vdd mark_vdd 0 {vdd}
vmark_flo_mid mark_flo_mid 0 {flo_mid}

* Time step, settling and solver, checked against a run at 1 ps and 10 ns
* with the sparse solver at reltol 1e-4. The trapezoidal rule holds the gain
* within 0.02 dB of that run at a 3 ps step, where gear needs 2 ps. At 4 ps
* the I/Q phase at ff_hot read 0.19 degrees against 0.006. With 5 ns of
* settling the gain at ss_cold, 11.45 GHz and 0.3 V LO read 0.021 dB low,
* with 7 ns 0.011 dB. KLU with reltol 1e-3 reads the gain within 0.001 dB
* and the phase within 0.003 degrees of the sparse solver at 1e-4, at about
* 30 % less CPU. KLU breaks .noise, which this deck does not run.
.param tmax    = 3p
.param tsettle = 7n
.csparam tmax  = {tmax}
.csparam tstop = {tsettle + 50n}
.csparam tsave = {tsettle - 50p}

* Only the vectors that tacrx/measure.py reads are kept: the ports, the
* supply current, the LNA current, the bias switch and the shunt currents,
* and the terminals of every mixer and core
* HBT for vce_min_v, named by net so that an extracted core keeps them.
* 1 Gohm from every node to ground gives a net that a wiring slip leaves
* floating (only capacitors) an operating point, so the slip reads as a
* figure rather than a failed run. With 1 Tohm the chain with the Q input
* stage on rfin still stopped at its last step at ss_cold and 11.65 GHz.
.options method=trap reltol=1e-3 klu interp rshunt=1e9
.control
save v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vsupply) v(vdd)
save v(mark_flo) v(mark_frf) v(mark_vdd) @q.xrx.xlna.xq1.qnpn13g2[ic]
save v(xrx.vsw) @q.xrx.xbias.xqm.qnpn13g2[ic] @q.xrx.xbias.xqc.qnpn13g2[ic] @q.xrx.xbias.xqq.qnpn13g2[ic]
save v(xrx.ip) v(xrx.in) v(xrx.qp) v(xrx.qn)
save v(xrx.xmixi.ep) v(xrx.xmixi.en) v(xrx.xmixi.tail)
save v(xrx.xmixi.et1) v(xrx.xmixi.et2) v(xrx.xmixi.et3) v(xrx.xmixi.et4)
save v(xrx.xmixq.ep) v(xrx.xmixq.en) v(xrx.xmixq.tail)
save v(xrx.xmixq.et1) v(xrx.xmixq.et2) v(xrx.xmixq.et3) v(xrx.xmixq.et4)
save v(xrx.xcore.mp) v(xrx.xcore.mn) v(xrx.xcore.sp) v(xrx.xcore.sn)
save v(xrx.xcore.mtrack) v(xrx.xcore.mhold) v(xrx.xcore.mtail)
save v(xrx.xcore.strack) v(xrx.xcore.shold) v(xrx.xcore.stail)
save v(xrx.xcore.fip) v(xrx.xcore.fin) v(xrx.xcore.fqp) v(xrx.xcore.fqn)
tran 5p $&tstop $&tsave $&tmax
write rx.raw
.endc
.end
