tacrx lna: input match, noise figure, stability and gain of the LNA
* ----------------------------------------------------------------------------
* lna.sp   LNA into the two mixer input loads
* ----------------------------------------------------------------------------

.param vqe = 1.15
.param rqe = 24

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

xlna     rfin    outi    outq    vblna   vcas    vdd     0       tacrx_lna

* both mixer input stages as the load
xmixi    outi    cpi     cni     vbm     vbn     vdd     0       tacrx_mixgm
xmixq    outq    cpq     cnq     vbm     vbn     vdd     0       tacrx_mixgm

* Each mixer collector returns to 1.15 V through 24 ohm, the emitter
* impedance of a quad pair at its crossing.
vqe      qe      0       {vqe}
rcpi     cpi     qe      {rqe}
rcni     cni     qe      {rqe}
rcpq     cpq     qe      {rqe}
rcnq     cnq     qe      {rqe}

* route to each mixer, estimate
cwouti   outi    0       20f
cwoutq   outq    0       20f

* ============================================================================
* S-parameter copy
* ============================================================================
vsupsp   vddsp   0       {vdd}
irefsp   vddsp   irefsp  100u
xbiassp  irefsp  vblnasp vcassp  vbmsp   vbnsp   vqsp    vclksp  vddsp   0       tacrx_bias

vport1   rfinsp  0       dc 0 ac 1 portnum 1 z0 50
xlnasp   rfinsp  outisp  outqsp  vblnasp vcassp  vddsp   0       tacrx_lna

xmixisp  outisp  cpisp   cnisp   vbmsp   vbnsp   vddsp   0       tacrx_mixgm
xmixqsp  outqsp  cpqsp   cnqsp   vbmsp   vbnsp   vddsp   0       tacrx_mixgm
rcpisp   cpisp   qe      {rqe}
rcnisp   cnisp   qe      {rqe}
rcpqsp   cpqsp   qe      {rqe}
rcnqsp   cnqsp   qe      {rqe}
cwoutisp outisp  0       20f
cwoutqsp outqsp  0       20f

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

* match across the band
sp lin 21 5.725g 5.825g
let s11_db = 20*log10(vecmax(mag(s_1_1)))
echo "s11_db = $&s11_db"

* stability, port 2 renormalised from 1 kohm to 50 ohm
sp lin 291 1g 30g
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
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

* gain from the pad to the mixer base
ac lin 1 5.775g 5.775g
let gain_db = db(v(outi)/v(rfin))
echo "gain_db = $&gain_db"

* noise figure, worst across the band
noise v(outi) vsrc lin 11 5.725g 5.825g
setplot previous
let fnoise = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(vecmax(fnoise))
echo "nf_db = $&nf_db"
.endc

.end
