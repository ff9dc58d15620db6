tacrx model rf: small-signal gains, noise and supply paths of the blocks
* ---------------------------------------------------------------------------
* model_rf.sp  LNA, input stages, core at rest and loads
* ---------------------------------------------------------------------------
* Run by tacrx/model_bench.py, which adds the corner and the cells. With the
* LO at rest the quads sit at their crossing, where each quad emitter sees
* the same impedance as when switched, so the input stages work into their
* real load.

* KLU gives wrong .noise results, so hold the sparse solver.
.options sparse

* ============================================================================
* Supply, bias and RF source
* ============================================================================
* The kit draws mismatch device by device in netlist order, so the blocks
* stand in the top cell's order (bias, LNA, input stages, LO input, core,
* decoupling, loads) and the deck's own kit devices come last. A sample then
* holds the same devices as the rx and supply decks under the same seed.
vsupply vdd    0      dc {vdd} ac 0
iref    vdd    iref   100u
xbias   iref   vblna  vcas   vbm    vbn    vq     vclk   vsw    vdd    0      tacrx_bias

* The source resistor is noiseless; the noise factor adds kT0 for it.
vsrc    src    0      dc 0 ac 1
rsrc    src    rfin   50 noisy=0
xlna    rfin   rfi    rfq    vblna  vcas   vdd    0      vsslna tacrx_lna

* ============================================================================
* Input stages, core and loads
* ============================================================================
rlop    lop    0      50
rlon    lon    0      50

xmixi   rfi    ipm    inm    vbm    vbn    vdd    0      tacrx_mixgm
xmixq   rfq    qpm    qnm    vbm    vbn    vdd    0      tacrx_mixgm
xloin   lop    lon    clkp   clkn   vclk   0      tacrx_loin
vsip    ip     ipm    0
vsin    in     inm    0
vsqp    qp     qpm    0
vsqn    qn     qnm    0
vsbip   bbip   bbipc  0
vsbin   bbin   bbinc  0
vsbqp   bbqp   bbqpc  0
vsbqn   bbqn   bbqnc  0

* differential DC test currents at the quad emitters, for the pair offsets
iinji   ipm    inm    dc 0
iinjq   qpm    qnm    dc 0

xcore   clkp clkn ip in qp qn bbipc bbinc bbqpc bbqnc vq foot vdd 0 tacrx_core
xdecap  vdd    0      tacrx_decap
xloadi  bbip   bbin   vdd    0      tacrx_bbload
xloadq  bbqp   bbqn   vdd    0      tacrx_bbload

* en from a CMOS driver at the vdd level, high; the cell stands last, as in
* the top cell
ven     ensrc  0      {vdd}
ren     ensrc  en     100
xctrl   en     vsw    foot   vclk   vq     vbm    vblna  vcas   vbn    iref   vdd    0      tacrx_ctrl
xgret   vsslna 0      tacrx_gndret

* differential test currents into each load, for Z_L
izli    bbin   bbip   dc 0 ac 0
izlq    bbqn   bbqp   dc 0 ac 0

* wire estimates of the top cell
cw_rfi  rfi    0      20f
cw_rfq  rfq    0      20f
cw_ip   ip     0      15f
cw_in   in     0      15f
cw_qp   qp     0      15f
cw_qn   qn     0      15f
cw_clkp clkp   0      15f
cw_clkn clkn   0      15f
cw_bbip bbip   0      30f
cw_bbin bbin   0      30f
cw_bbqp bbqp   0      30f
cw_bbqn bbqn   0      30f

* rx bench loads
cbip    bbip   0      1p
cbin    bbin   0      1p
cbqp    bbqp   0      1p
cbqn    bbqn   0      1p
rbbi    bbip   bbin   10k
rbbq    bbqp   bbqn   10k

* input-stage differential currents as voltages, for .noise
hix     hix    0      vsip   1
hid     hid    hix    vsin   -1
hqx     hqx    0      vsqp   1
hqd     hqd    hqx    vsqn   -1

* ============================================================================
* Baseband load alone, for its own noise and supply path
* ============================================================================
xloadz  zp     zn     vdd    0      tacrx_bbload
czp     zp     0      1p
czn     zn     0      1p
rzz     zp     zn     10k

* Both latches start from their rest level, so that the operating point is
* found at the crossing of every quad pair and not at a latched state.
.nodeset v(xcore.mp)={vdd-0.116} v(xcore.mn)={vdd-0.116}
.nodeset v(xcore.sp)={vdd-0.116} v(xcore.sn)={vdd-0.116}

* Every analysis finds its own operating point, and the control cell's
* inverters sent each of them into gmin stepping. Their enabled state is a
* starting guess.
.nodeset v(vsw)={vdd} v(xctrl.off)=0 v(xctrl.on)={vdd} v(xctrl.offa)=0

.control
set filetype=binary
op
write rf_op.raw v(ip) v(in) v(qp) v(qn) i(vsip) i(vsin) i(vsqp) i(vsqn) i(vsbip) i(vsbin) i(vsbqp) i(vsbqn) v(xcore.lip) v(xcore.lin) v(xcore.lqp) v(xcore.lqn)

* the same with 10 uA more in each p emitter and less in each n emitter
alter iinji dc = 10u
alter iinjq dc = 10u
op
write rf_op_step.raw i(vsip) i(vsin) i(vsqp) i(vsqn) i(vsbip) i(vsbin) i(vsbqp) i(vsbqn)
alter iinji dc = 0
alter iinjq dc = 0

* the whole span, 5 MHz steps
ac lin 141 5.15g 5.85g
write rf_ac.raw v(src) v(rfin) v(rfi) v(rfq) i(vsip) i(vsin) i(vsqp) i(vsqn)

* LNA noise at each mixer base, then each input stage's output current
noise v(rfi) vsrc lin 141 5.15g 5.85g
setplot previous
write rf_noise_lna_i.raw inoise_spectrum onoise_spectrum
noise v(rfq) vsrc lin 141 5.15g 5.85g
setplot previous
write rf_noise_lna_q.raw inoise_spectrum onoise_spectrum
noise v(hid) vsrc lin 141 5.15g 5.85g
setplot previous
write rf_noise_gm_i.raw onoise_spectrum
noise v(hqd) vsrc lin 141 5.15g 5.85g
setplot previous
write rf_noise_gm_q.raw onoise_spectrum

* baseband noise with the quads at their crossing, then of the load alone
noise v(bbip,bbin) vsrc lin 2 20e6 21e6
setplot previous
write rf_noise_cross_i.raw onoise_spectrum
noise v(bbqp,bbqn) vsrc lin 2 20e6 21e6
setplot previous
write rf_noise_cross_q.raw onoise_spectrum
noise v(zp,zn) vsrc lin 2 20e6 21e6
setplot previous
write rf_noise_load.raw onoise_spectrum

* load impedance of each path
alter vsrc acmag=0
alter izli acmag=1
ac dec 10 1e6 1e9
write rf_zl_i.raw v(bbip) v(bbin)
ac lin 2 20e6 21e6
write rf_zl_i20.raw v(bbip) v(bbin)
alter izli acmag=0
alter izlq acmag=1
ac dec 10 1e6 1e9
write rf_zl_q.raw v(bbqp) v(bbqn)
ac lin 2 20e6 21e6
write rf_zl_q20.raw v(bbqp) v(bbqn)

* paths from vdd
alter izlq acmag=0
alter vsupply acmag=1
ac dec 10 1e6 1e9
write rf_vdd.raw i(vsip) i(vsin) i(vsqp) i(vsqn) v(zp) v(zn)
ac lin 2 20e6 21e6
write rf_vdd20.raw i(vsip) i(vsin) i(vsqp) i(vsqn) v(zp) v(zn)
.endc
.end
