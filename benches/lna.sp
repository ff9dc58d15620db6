tacrx lna: input match, noise figure, stability and gain of the LNA
* ----------------------------------------------------------------------------
* lna.sp   LNA into the input stages, core at rest and loads
* ----------------------------------------------------------------------------

* esd = 1 puts the kit's ESD diodes beside the rfin pad (esd = 0 leaves
* them out, because the kit's diodes do not converge at m = 0). gret scales
* the ground-return estimate between vsslna and the bench ground.
.param esd  = 0
.param gret = 1

* KLU gives wrong .noise results, so hold the sparse solver.
.options sparse

* ============================================================================
* Noise and gain copy
* ============================================================================
vsupply  vdd     0       {vdd}
iref     vdd     iref    100u
xbias    iref    vblna   vcas    vbm     vbn     vq      vclk    vdd     0       tacrx_bias

* The source resistor is noiseless and the figure adds kT0 at 290 K for it,
* so the figure does not follow the corner temperature.
vsrc     src     0       dc 0 ac 1
rsrc     src     rfin    50 noisy=0

xlna     rfin    outi    outq    vblna   vcas    vdd     0       vsslna  tacrx_lna
xgret    vsslna  0       tacrx_gndret scale={gret}

.if (esd > 0)
xesdvdd  vdd     rfin    0       diodevdd_2kv m={esd}
xesdvss  vdd     rfin    0       diodevss_2kv m={esd}
.endif

* both input stages into the core, LO at rest
xmixi    outi    ip      in      vbm     vbn     vdd     0       tacrx_mixgm
xmixq    outq    qp      qn      vbm     vbn     vdd     0       tacrx_mixgm

rlop     lop     0       50
rlon     lon     0       50
xloin    lop     lon     clkp    clkn    vclk    0       tacrx_loin
xcore    clkp clkn ip in qp qn bbip bbin bbqp bbqn vq vdd 0 tacrx_core
xloadi   bbip    bbin    vdd     0       tacrx_bbload
xloadq   bbqp    bbqn    vdd     0       tacrx_bbload

* wire estimates of the top cell
cwouti   outi    0       20f
cwoutq   outq    0       20f
cwip     ip      0       15f
cwin     in      0       15f
cwqp     qp      0       15f
cwqn     qn      0       15f
cwclkp   clkp    0       15f
cwclkn   clkn    0       15f
cwbbip   bbip    0       30f
cwbbin   bbin    0       30f
cwbbqp   bbqp    0       30f
cwbbqn   bbqn    0       30f

* rx bench loads
cbip     bbip    0       1p
cbin     bbin    0       1p
cbqp     bbqp    0       1p
cbqn     bbqn    0       1p
rbbi     bbip    bbin    10k
rbbq     bbqp    bbqn    10k

* ============================================================================
* S-parameter copy
* ============================================================================
vsupsp   vddsp   0       {vdd}
irefsp   vddsp   irefsp  100u
xbiassp  irefsp  vblnasp vcassp  vbmsp   vbnsp   vqsp    vclksp  vddsp   0       tacrx_bias

vport1   rfinsp  0       dc 0 ac 1 portnum 1 z0 50
xlnasp   rfinsp  outisp  outqsp  vblnasp vcassp  vddsp   0       vsslnasp tacrx_lna
xgretsp  vsslnasp 0      tacrx_gndret scale={gret}

.if (esd > 0)
xesdvddsp vddsp  rfinsp  0       diodevdd_2kv m={esd}
xesdvsssp vddsp  rfinsp  0       diodevss_2kv m={esd}
.endif

xmixisp  outisp  ipsp    insp    vbmsp   vbnsp   vddsp   0       tacrx_mixgm
xmixqsp  outqsp  qpsp    qnsp    vbmsp   vbnsp   vddsp   0       tacrx_mixgm

rlopsp   lopsp   0       50
rlonsp   lonsp   0       50
xloinsp  lopsp   lonsp   clkpsp  clknsp  vclksp  0       tacrx_loin
xcoresp  clkpsp clknsp ipsp insp qpsp qnsp bbipsp bbinsp bbqpsp bbqnsp vqsp vddsp 0 tacrx_core
xloadisp bbipsp  bbinsp  vddsp   0       tacrx_bbload
xloadqsp bbqpsp  bbqnsp  vddsp   0       tacrx_bbload

cwoutisp outisp  0       20f
cwoutqsp outqsp  0       20f
cwipsp   ipsp    0       15f
cwinsp   insp    0       15f
cwqpsp   qpsp    0       15f
cwqnsp   qnsp    0       15f
cwclkpsp clkpsp  0       15f
cwclknsp clknsp  0       15f
cwbbipsp bbipsp  0       30f
cwbbinsp bbinsp  0       30f
cwbbqpsp bbqpsp  0       30f
cwbbqnsp bbqnsp  0       30f
cbipsp   bbipsp  0       1p
cbinsp   bbinsp  0       1p
cbqpsp   bbqpsp  0       1p
cbqnsp   bbqnsp  0       1p
rbbisp   bbipsp  bbinsp  10k
rbbqsp   bbqpsp  bbqnsp  10k

* Port 2 is 1 kohm behind a DC block, so it loads outi about as a probe
* would. Stability is judged after renormalising port 2 to 50 ohm.
cport2   outisp  port2   20p
vport2   port2   0       dc 0 ac 0 portnum 2 z0 1k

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

* match, the band and the whole span
sp lin 21 5.725g 5.825g
let s11_db = 20*log10(vecmax(mag(s_1_1)))
echo "s11_db = $&s11_db"
sp lin 71 5.15g 5.85g
let s11_span_db = 20*log10(vecmax(mag(s_1_1)))
echo "s11_span_db = $&s11_span_db"

* stability, port 2 renormalised from 1 kohm to 50 ohm, 1 to 40 GHz
sp lin 391 1g 40g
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

* gain from the pad to the mixer base, centre and the span
ac lin 1 5.775g 5.775g
let gain_db = db(v(outi)/v(rfin))
echo "gain_db = $&gain_db"
ac lin 15 5.15g 5.85g
let gain_span = db(v(outi)/v(rfin))
let gain_span_min_db = vecmin(gain_span)
let gain_span_max_db = vecmax(gain_span)
echo "gain_span_min_db = $&gain_span_min_db"
echo "gain_span_max_db = $&gain_span_max_db"

* noise figure, worst across the band and the span
noise v(outi) vsrc lin 11 5.725g 5.825g
setplot previous
let fnoise = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(vecmax(fnoise))
echo "nf_db = $&nf_db"
noise v(outi) vsrc lin 15 5.15g 5.85g
setplot previous
let fnoise_span = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_span_db = 10*log10(vecmax(fnoise_span))
echo "nf_span_db = $&nf_span_db"
.endc

.end
