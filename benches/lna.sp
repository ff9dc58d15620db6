tacrx lna: input match, noise figure, stability and gain of the LNA
* ----------------------------------------------------------------------------
* lna.sp   LNA into the input stages, core at rest and loads
* ----------------------------------------------------------------------------

* esd = 1 puts the kit's ESD diodes beside the rfin pad (esd = 0 leaves
* them out, because the kit's diodes do not converge at m = 0). gret scales
* the ground-return estimate between vsslna and the bench ground. rail
* scales the bond estimate of vdd and vss, 1 nH and 0.5 ohm a rail at 1
* (tacrx_supply note, section 7.2). rail = 0 holds both rails ideal at the
* pins, as every row but the rail rows.
.param esd  = 0
.param gret = 1
.param rail = 0

* KLU gives wrong .noise results, so hold the sparse solver.
.options sparse

* ============================================================================
* Noise and gain copy
* ============================================================================
vsupply  vddpcb  0       {vdd}
iref     vddpcb  iref    100u

* Die rails. With rail > 0 each rail sits behind its bond and the source,
* the LO terminations and the vsslna return stay at the board ground. The
* 0 V sources of rail = 0 join die and board, so those rows keep their
* circuit.
.if (rail > 0)
lbondvdd vddpcb  bondvdd {rail*1n}
rbondvdd bondvdd vdd     {rail*0.5}
lbondvss vss     bondvss {rail*1n}
rbondvss bondvss 0       {rail*0.5}
xdecap   vdd     vss     tacrx_decap
.else
vpinvdd  vddpcb  vdd     0
vpinvss  vss     0       0
.endif

* en from a CMOS driver at the vdd level, high
ven      ensrc   0       {vdd}
ren      ensrc   en      100
xctrl    en      vsw     foot    vclk    vq      vbm     vblna   vcas    vbn     iref    vdd     vss     tacrx_ctrl
xbias    iref    vblna   vcas    vbm     vbn     vq      vclk    vsw     vdd     vss     tacrx_bias

* The source resistor is noiseless and the figure adds kT0 at 290 K for it,
* so the figure does not follow the corner temperature.
vsrc     src     0       dc 0 ac 1
rsrc     src     rfin    50 noisy=0

xlna     rfin    outi    outq    vblna   vcas    vdd     vss     vsslna  tacrx_lna
xgret    vsslna  0       tacrx_gndret scale={gret}

.if (esd > 0)
xesdvdd  vdd     rfin    vss     diodevdd_2kv m={esd}
xesdvss  vdd     rfin    vss     diodevss_2kv m={esd}
.endif

* both input stages into the core, LO at rest
xmixi    outi    ip      in      vbm     vbn     vdd     vss     tacrx_mixgm
xmixq    outq    qp      qn      vbm     vbn     vdd     vss     tacrx_mixgm

rlop     lop     0       50
rlon     lon     0       50
xloin    lop     lon     clkp    clkn    vclk    vss     tacrx_loin
xcore    clkp clkn ip in qp qn bbip bbin bbqp bbqn vq foot vdd vss tacrx_core
xloadi   bbip    bbin    vdd     vss     tacrx_bbload
xloadq   bbqp    bbqn    vdd     vss     tacrx_bbload

* wire estimates of the top cell
cwouti   outi    vss     20f
cwoutq   outq    vss     20f
cwip     ip      vss     15f
cwin     in      vss     15f
cwqp     qp      vss     15f
cwqn     qn      vss     15f
cwclkp   clkp    vss     15f
cwclkn   clkn    vss     15f
cwbbip   bbip    vss     30f
cwbbin   bbin    vss     30f
cwbbqp   bbqp    vss     30f
cwbbqn   bbqn    vss     30f

* rx bench loads
cbip     bbip    vss     1p
cbin     bbin    vss     1p
cbqp     bbqp    vss     1p
cbqn     bbqn    vss     1p
rbbi     bbip    bbin    10k
rbbq     bbqp    bbqn    10k

* ============================================================================
* S-parameter copy
* ============================================================================
vsupsp   vddpcbsp 0      {vdd}
irefsp   vddpcbsp irefsp 100u

.if (rail > 0)
lbvddsp  vddpcbsp bvddsp {rail*1n}
rbvddsp  bvddsp  vddsp   {rail*0.5}
lbvsssp  vsssp   bvsssp  {rail*1n}
rbvsssp  bvsssp  0       {rail*0.5}
xdecapsp vddsp   vsssp   tacrx_decap
.else
vpvddsp  vddpcbsp vddsp  0
vpvsssp  vsssp   0       0
.endif

ven_sp   ensrcsp 0       {vdd}
ren_sp   ensrcsp ensp    100
xctrlsp  ensp    vswsp   footsp  vclksp  vqsp    vbmsp   vblnasp vcassp  vbnsp   irefsp  vddsp   vsssp   tacrx_ctrl
xbiassp  irefsp  vblnasp vcassp  vbmsp   vbnsp   vqsp    vclksp  vswsp   vddsp   vsssp   tacrx_bias

vport1   rfinsp  0       dc 0 ac 1 portnum 1 z0 50
xlnasp   rfinsp  outisp  outqsp  vblnasp vcassp  vddsp   vsssp   vsslnasp tacrx_lna
xgretsp  vsslnasp 0      tacrx_gndret scale={gret}

.if (esd > 0)
xesdvddsp vddsp  rfinsp  vsssp   diodevdd_2kv m={esd}
xesdvsssp vddsp  rfinsp  vsssp   diodevss_2kv m={esd}
.endif

xmixisp  outisp  ipsp    insp    vbmsp   vbnsp   vddsp   vsssp   tacrx_mixgm
xmixqsp  outqsp  qpsp    qnsp    vbmsp   vbnsp   vddsp   vsssp   tacrx_mixgm

rlopsp   lopsp   0       50
rlonsp   lonsp   0       50
xloinsp  lopsp   lonsp   clkpsp  clknsp  vclksp  vsssp   tacrx_loin
xcoresp  clkpsp clknsp ipsp insp qpsp qnsp bbipsp bbinsp bbqpsp bbqnsp vqsp footsp vddsp vsssp tacrx_core
xloadisp bbipsp  bbinsp  vddsp   vsssp   tacrx_bbload
xloadqsp bbqpsp  bbqnsp  vddsp   vsssp   tacrx_bbload

cwoutisp outisp  vsssp   20f
cwoutqsp outqsp  vsssp   20f
cwipsp   ipsp    vsssp   15f
cwinsp   insp    vsssp   15f
cwqpsp   qpsp    vsssp   15f
cwqnsp   qnsp    vsssp   15f
cwclkpsp clkpsp  vsssp   15f
cwclknsp clknsp  vsssp   15f
cwbbipsp bbipsp  vsssp   30f
cwbbinsp bbinsp  vsssp   30f
cwbbqpsp bbqpsp  vsssp   30f
cwbbqnsp bbqnsp  vsssp   30f
cbipsp   bbipsp  vsssp   1p
cbinsp   bbinsp  vsssp   1p
cbqpsp   bbqpsp  vsssp   1p
cbqnsp   bbqnsp  vsssp   1p
rbbisp   bbipsp  bbinsp  10k
rbbqsp   bbqpsp  bbqnsp  10k

* Port 2 is 1 kohm behind a DC block, so it loads outi about as a probe
* would. Stability is judged after renormalising port 2 to 50 ohm. It returns
* to the die's vss like the mixer it stands for, because a return to the
* board ground would add a path from the die to the board that no chip has.
cport2   outisp  port2   20p
vport2   port2   vsssp   dc 0 ac 0 portnum 2 z0 1k

* Each analysis finds its own operating point, and the control cells'
* inverters sent every one of them into gmin stepping, which took four fifths
* of the deck's CPU. Their enabled state is a starting guess, with the bias
* lines near their levels, without which the planted fault's LNA (Le ten
* times its value) found no operating point at ff_hot.
.nodeset v(vsw)={vdd} v(xctrl.off)=0 v(xctrl.on)={vdd} v(xctrl.offa)=0
.nodeset v(vbn)=0.87 v(vblna)=0.81 v(vcas)=2.2 v(vbm)=1.4 v(vq)=1.9 v(vclk)=1.25
.nodeset v(vswsp)={vdd} v(xctrlsp.off)=0 v(xctrlsp.on)={vdd} v(xctrlsp.offa)=0
.nodeset v(vbnsp)=0.87 v(vblnasp)=0.81 v(vcassp)=2.2 v(vbmsp)=1.4 v(vqsp)=1.9 v(vclksp)=1.25

* ============================================================================
* Measurements
* ============================================================================
.control
op
let ic_ma = @q.xlna.xq1.qnpn13g2[ic]*1000
echo "ic_ma = $&ic_ma"

* splits of the latches and of the quad drive at rest
let master_rest_mv = 1000*abs(v(xcore.mp) - v(xcore.mn))
let slave_rest_mv = 1000*abs(v(xcore.sp) - v(xcore.sn))
let quad_i_rest_mv = 1000*abs(v(xcore.fip) - v(xcore.fin))
let quad_q_rest_mv = 1000*abs(v(xcore.fqp) - v(xcore.fqn))
let bb_i_rest_mv = 1000*abs(v(bbip) - v(bbin))
let bb_q_rest_mv = 1000*abs(v(bbqp) - v(bbqn))
echo "master_rest_mv = $&master_rest_mv"
echo "slave_rest_mv = $&slave_rest_mv"
echo "quad_i_rest_mv = $&quad_i_rest_mv"
echo "quad_q_rest_mv = $&quad_q_rest_mv"
echo "bb_i_rest_mv = $&bb_i_rest_mv"
echo "bb_q_rest_mv = $&bb_q_rest_mv"

* pin levels for the datasheet, at rest
let iref_v = v(iref) - v(vss)
let bb_cm_drop_v = v(vdd) - (v(bbip) + v(bbin) + v(bbqp) + v(bbqn))/4
echo "iref_v = $&iref_v"
echo "bb_cm_drop_v = $&bb_cm_drop_v"

* Every analysis repeats the operating point, which needs gmin stepping at
* ss_cold and ff_hot, so each sweep of the band and the span is one
* analysis. Points 115 to 135 of the 5 MHz grid are the band.

* match, the band and the whole span
sp lin 141 5.15g 5.85g
let s11_mag = mag(s_1_1)
let s11_db = 20*log10(vecmax(s11_mag[115,135]))
let s11_span_db = 20*log10(vecmax(s11_mag))
echo "s11_db = $&s11_db"
echo "s11_span_db = $&s11_span_db"

* stability, port 2 renormalised from 1 kohm to 50 ohm. The log sweep takes
* 200 points a decade (1.2 % steps), because the series resonance of the
* rail decoupling with the bonds lies near 1 GHz and is narrow. It starts at
* 40 GHz / 10^2.6 so that its last point is 40 GHz. The linear sweep goes
* second, so setplot previous returns to the log sweep.
foreach sweep 'dec 200 0.1004755g 40g' 'lin 391 1g 40g'
  sp $sweep
  let zref2 = 1000
  let a11 = 1 - s_1_1
  let a12 = -s_1_2
  let a21 = -s_2_1
  let a22 = 1 - s_2_2
  let adet = a11*a22 - a12*a21
  let z11 = (a22*(1 + s_1_1) - a12*s_2_1)/adet
  let z12 = sqrt(zref2/50)*(a22*s_1_2 - a12*(1 + s_2_2))/adet
  let z21 = sqrt(zref2/50)*(a11*s_2_1 - a21*(1 + s_1_1))/adet
  let z22 = (zref2/50)*(a11*(1 + s_2_2) - a21*s_1_2)/adet
  let zdet = (z11 + 1)*(z22 + 1) - z12*z21
  let t11 = ((z11 - 1)*(z22 + 1) - z12*z21)/zdet
  let t12 = 2*z12/zdet
  let t21 = 2*z21/zdet
  let t22 = ((z22 - 1)*(z11 + 1) - z21*z12)/zdet
  let tdet = t11*t22 - t12*t21
  let mu = (1 - mag(t11)^2)/(mag(t22 - tdet*conj(t11)) + mag(t12*t21))
end

* points 0 to 290 are 1 to 30 GHz
let mu_band = mu[0,290]
let mu_min = vecmin(mu_band)
let mu_min_40 = vecmin(mu)
let mu_30g = mu[290]
let mu_40g = mu[390]
echo "mu_min = $&mu_min"
echo "mu_min_40 = $&mu_min_40"
echo "mu_30g = $&mu_30g"
echo "mu_40g = $&mu_40g"

* least mu and largest |S11| on the log sweep, each with its frequency
setplot previous
let fsweep = real(frequency)
let mu_wide_min = vecmin(mu)
let mu_wide_ghz = vecmax(fsweep*(mu eq mu_wide_min))/1e9
let s11_mag = mag(s_1_1)
let s11_wide_mag = vecmax(s11_mag)
let s11_wide_ghz = vecmax(fsweep*(s11_mag eq s11_wide_mag))/1e9
echo "mu_wide_min = $&mu_wide_min"
echo "mu_wide_ghz = $&mu_wide_ghz"
echo "s11_wide_mag = $&s11_wide_mag"
echo "s11_wide_ghz = $&s11_wide_ghz"

* least mu from 1 to 29 GHz, clear of the fall towards 1/|S22| at 30 GHz
let inside = (fsweep ge 1e9) and (fsweep le 29e9)
let mu_inside = mu*inside + 1e6*(1 - inside)
let mu_min_29 = vecmin(mu_inside)
let mu_min_29_ghz = vecmax(fsweep*(mu_inside eq mu_min_29))/1e9
echo "mu_min_29 = $&mu_min_29"
echo "mu_min_29_ghz = $&mu_min_29_ghz"

* gain from the pad to the mixer base, centre (point 25) and the span. The output is
* read against the die's vdd, the rail of the tank and of the mixer reference
* base, which with rail = 0 is the bench ground.
ac lin 29 5.15g 5.85g
let gain_span = db((v(outi) - v(vdd))/v(rfin))
let gain_db = gain_span[25]
echo "gain_db = $&gain_db"
let gain_span_min_db = vecmin(gain_span)
let gain_span_max_db = vecmax(gain_span)
echo "gain_span_min_db = $&gain_span_min_db"
echo "gain_span_max_db = $&gain_span_max_db"

* noise figure, worst across the band and the span
noise v(outi, vdd) vsrc lin 141 5.15g 5.85g
setplot previous
let fnoise = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(vecmax(fnoise[115,135]))
let nf_span_db = 10*log10(vecmax(fnoise))
echo "nf_db = $&nf_db"
echo "nf_span_db = $&nf_span_db"
.endc

.end
