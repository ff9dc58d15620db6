tacrx rx: downconversion of a -50 dBm tone 20 MHz inside the band
* ---------------------------------------------------------------------------
* rx.sp  whole receiver, conversion gain, I/Q balance, power
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

* stimulus
* The tone sits 20 MHz inside the band: above LO/2 at the bottom of the LO
* range and below it at the top, so both sides of LO/2 are exercised.
.param flo     = 11.45e9
.param lo_emf  = 0.6
.param rf_emf  = 2m
.param frf     = {flo/2 + (flo < 11.55e9 ? 20e6 : -20e6)}

vsupply vdd  0 {vdd}
iref    vdd  iref 100u

vrf   rfsrc 0 dc 0 sin(0 {rf_emf} {frf})
rrf   rfsrc rfin 50
vlop  lopsrc 0 dc 0 sin(0 {lo_emf} {flo})
vlon  lonsrc 0 dc 0 sin(0 {-lo_emf} {flo})
rlop  lopsrc lop 50
rlon  lonsrc lon 50

xrx rfin lop lon iref bbip bbin bbqp bbqn vdd 0 tacrx

* The master latch starts from a set state held only in the operating
* point, because an exactly symmetric divider rests at its metastable point.
* The transient releases the node at once, and the LO takes over.
.ic v(xrx.xcore.mp)={vdd-0.02} v(xrx.xcore.mn)={vdd-0.22}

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

* Output is interpolated to a 5 ps grid with the internal step held under
* 2 ps, so the saved record stays small while every node is kept.
.options method=gear reltol=1e-4 interp
.control
save all @q.xrx.xlna.xq1.qnpn13g2[ic]
tran 5p 60n 9.95n 2p
write rx.raw
.endc
.end
