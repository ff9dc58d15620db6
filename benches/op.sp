tacrx op: HBT collector-emitter voltages with the LO running
* ---------------------------------------------------------------------------
* op.sp  whole receiver at its operating point, every HBT listed
* ---------------------------------------------------------------------------
.include ../cells/tacrx.spice

.param flo    = 11.65e9
.param lo_emf = 0.6

vsupply vdd  0 {vdd}
iref    vdd  iref 100u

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

cbip bbip 0 1p
cbin bbin 0 1p
cbqp bbqp 0 1p
cbqn bbqn 0 1p
rbbi bbip bbin 10k
rbbq bbqp bbqn 10k

vmark_flo mark_flo 0 {flo}

* Output is interpolated to a 2 ps grid with the internal step held under
* 1 ps, so every node can be kept. The sparse solver took its pivot order
* from the gmin stepping of the operating point, which at tt made every
* factorization 8 times slower once the control cell was in, so the deck
* takes KLU.
.options method=gear reltol=1e-4 interp klu
.control
save all
tran 2p 3n 0 1p
write op.raw
.endc
.end
