tacrx model lo: quad switching functions and baseband offset
* ---------------------------------------------------------------------------
* model_lo.sp  receiver with the RF port terminated, LO running
* ---------------------------------------------------------------------------
* Run by tacrx/model_bench.py, which adds the corner, the cells and the
* parameters. The quads switch the input-stage DC currents. A differential
* current pulse at the quad emitters lasts five LO/2 periods, and windows A,
* B and C of four periods each lie before, on and after it. B less the mean
* of A and C is the switching function p(t) of each quad, free of the slow
* settling that a single step would leave in its mean.

.param flo     = 11.45e9
.param lo_emf  = 0.6
.param tsettle = 4n
.param tper    = {2/flo}
.param ton     = {tsettle + 4*tper}
.param toff    = {tsettle + 9*tper}
.param iinj    = 100u
.csparam tstop = {tsettle + 14*tper}

* ============================================================================
* Supply, bias and LO
* ============================================================================
* The kit draws mismatch device by device in netlist order, so the blocks
* stand in the top cell's order (bias, LNA, input stages, LO input, core,
* decoupling, loads), as in model_rf. A sample then holds the same devices
* as the rx and supply decks under the same seed.
vsupply vdd    0      {vdd}
iref    vdd    iref   100u
xbias   iref   vblna  vcas   vbm    vbn    vq     vclk   vsw    vdd    0      tacrx_bias

vlop    lopsrc 0      dc 0 sin(0 {lo_emf} {flo})
vlon    lonsrc 0      dc 0 sin(0 {-lo_emf} {flo})
rlop    lopsrc lop    50
rlon    lonsrc lon    50

* ============================================================================
* LNA with its RF port terminated, input stages
* ============================================================================
rrf     rfin   0      50
xlna    rfin   rfi    rfq    vblna  vcas   vdd    0      vsslna tacrx_lna
xmixi   rfi    ipm    inm    vbm    vbn    vdd    0      tacrx_mixgm
xmixq   rfq    qpm    qnm    vbm    vbn    vdd    0      tacrx_mixgm
xloin   lop    lon    clkp   clkn   vclk   0      tacrx_loin

* differential pulse of 2 x iinj at the quad emitters
iinji   ipm    inm    pwl(0 0 {ton} 0 {ton+20p} {iinj} {toff} {iinj} {toff+20p} 0)
iinjq   qpm    qnm    pwl(0 0 {ton} 0 {ton+20p} {iinj} {toff} {iinj} {toff+20p} 0)

* ============================================================================
* Core and loads, with current sense at every quad terminal
* ============================================================================
vsip    ip     ipm    0
vsin    in     inm    0
vsqp    qp     qpm    0
vsqn    qn     qnm    0
vsbip   bbip   bbipc  0
vsbin   bbin   bbinc  0
vsbqp   bbqp   bbqpc  0
vsbqn   bbqn   bbqnc  0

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

* Both latches start 1 mV apart about their rest level, not 200 mV apart as
* in rx. A latch left to settle in the operating point rests at full swing,
* and the charge difference that this leaves on its quad couplers decays
* with 1.2 ns and shifts the LO at the quad bases by millivolts.
.ic v(xcore.mp)={vdd-0.1155} v(xcore.mn)={vdd-0.1165}
.ic v(xcore.sp)={vdd-0.1155} v(xcore.sn)={vdd-0.1165}

* .options interp lost the record after 4 ns here, so the raw points are kept.
* KLU read every figure of the deck to the printed digit at 13 % less CPU.
.options method=trap reltol=1e-4 klu

* The control cell's inverters send the operating point into gmin stepping,
* where KLU fails; their enabled state is a starting guess.
.nodeset v(vsw)={vdd} v(xctrl.off)=0 v(xctrl.on)={vdd} v(xctrl.offa)=0
.control
save i(vsip) i(vsin) i(vsqp) i(vsqn) i(vsbip) i(vsbin) i(vsbqp) i(vsbqn)
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xcore.lip) v(xcore.lin) v(xcore.lqp) v(xcore.lqn)
tran 5p $&tstop 0 3p
write lo.raw
.endc
.end
