tacrx off: supply current and HBT stress with en low and the LO running
* ---------------------------------------------------------------------------
* off.sp  whole receiver in power-down, every HBT listed
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

* stimulus
* rf_emf = 0.632 is 0 dBm available from 50 ohm. The tone lies 20 MHz under
* LO/2, as at the top of the band.
.param flo    = 11.65e9
.param lo_emf = 0.6
.param rf_emf = 0
.param frf    = {flo/2 - 20e6}
.param nper   = 60
.param tjudge = 0

vsupply vdd    0 {vdd}

* The reference current may stay on while the receiver is off. It comes
* from its own supply, so that vsupply carries the receiver's own current.
vrefsup vddref 0 {vdd}
iref    vddref iref 100u

vrf   rfsrc  0 dc 0 sin(0 {rf_emf} {frf})
rrf   rfsrc  rfin 50
vlop  lopsrc 0 dc 0 sin(0 {lo_emf} {flo})
vlon  lonsrc 0 dc 0 sin(0 {-lo_emf} {flo})
rlop  lopsrc lop 50
rlon  lonsrc lon 50

* en held low by a CMOS driver at the vdd level
ven   ensrc  0 0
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

vmark_flo mark_flo 0 {flo}
vmark_tjudge mark_tjudge 0 {tjudge}

* The record and its output grid hold whole LO periods, 20 points each, so
* the displacement current of the LO averages out of the supply current.
.csparam tstep = {1/(20*flo)}
.csparam tstop = {nper/flo}
.options method=gear reltol=1e-4 interp

* From the zero guess the operating point in power-down ran into the HBT's
* temperature limit (NaN) at tt; the off state of the decode is the guess.
.nodeset v(xrx.xctrl.off)={vdd} v(xrx.xctrl.on)=0 v(xrx.xctrl.offa)={vdd} v(xrx.vsw)=0 v(xrx.foot)={vdd-0.25}
.control
save all
tran $&tstep $&tstop 0 $&tstep
write off.raw
.endc
.end
