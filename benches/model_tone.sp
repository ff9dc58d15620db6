tacrx model tone: two tones through the LNA and both input stages
* ---------------------------------------------------------------------------
* model_tone.sp  LNA and input stages, third- and second-order products
* ---------------------------------------------------------------------------
* Run by tacrx/model_bench.py, which adds the corner and the cells and sets
* the quad stand-in from the operating point of the rf block run, and the
* tones of each band. Both tones and every product (2 f1 - f2, 2 f2 - f1 and
* f2 - f1) must hold whole periods in the 20 ns window, so the tones lie on
* a 50 MHz grid.

.param f1      = 5.75e9
.param f2      = 5.80e9
.param emf     = 6.325m
.param vqe     = 1.25
.param rqe     = 24
.param tsettle = 2n
.csparam tstop = {tsettle + 20n}
.csparam tsave = {tsettle - 50p}

vsupply vdd    0      {vdd}
iref    vdd    iref   100u
xbias   iref   vblna  vcas   vbm    vbn    vq     vclk   vsw    vdd    0      tacrx_bias

vrf1    src1   0      dc 0 sin(0 {emf} {f1})
vrf2    src    src1   dc 0 sin(0 {emf} {f2})
rsrc    src    rfin   50
xlna    rfin   rfi    rfq    vblna  vcas   vdd    0      vsslna tacrx_lna
xgret   vsslna 0      tacrx_gndret

xmixi   rfi    ipm    inm    vbm    vbn    vdd    0      tacrx_mixgm
xmixq   rfq    qpm    qnm    vbm    vbn    vdd    0      tacrx_mixgm

* en from a CMOS driver at the vdd level, high; the cell stands last, as in
* the top cell
ven     ensrc  0      {vdd}
ren     ensrc  en     100
xctrl   en     vsw    foot   vclk   vq     vbm    vblna  vcas   vbn    iref   vdd    0      tacrx_ctrl

* The core cannot take the stand-in's place. With its LO at rest its latches
* run as a ring within 0.5 ns of a transient, and the AC-coupled LO port
* cannot hold them. Held at rest, the core moved the model's IIP3 and IIP2 by
* less than 0.2 dB at every corner (tacrx_model note, section 4.1).

* quad emitters: the crossing impedance of the quad to its emitter voltage
vqe     qe     0      {vqe}
vsip    ip     ipm    0
vsin    in     inm    0
vsqp    qp     qpm    0
vsqn    qn     qnm    0
rqip    qe     ip     {rqe}
rqin    qe     in     {rqe}
rqqp    qe     qp     {rqe}
rqqn    qe     qn     {rqe}

* wire estimates of the top cell
cw_rfi  rfi    0      20f
cw_rfq  rfq    0      20f
cw_ip   ip     0      15f
cw_in   in     0      15f
cw_qp   qp     0      15f
cw_qn   qn     0      15f

* The control cell's inverters send the operating point into gmin stepping,
* so their enabled state is a starting guess. KLU saves nothing here, because
* the device models take nearly all of the time.
.options method=trap reltol=1e-4
.nodeset v(vsw)={vdd} v(xctrl.off)=0 v(xctrl.on)={vdd} v(xctrl.offa)=0
.control
save v(rfin) v(rfi) v(rfq) i(vsip) i(vsin) i(vsqp) i(vsqn)
tran 5p $&tstop $&tsave 3p
write tone.raw
.endc
.end
