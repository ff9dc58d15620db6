tacrx_mixgm testbench
*===============================================================================
* mixgm.sp     input-stage transconductance, balance and tail current
*===============================================================================

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
Vsup    vdd   0     dc {vdd}
Iref    vdd   iref  dc 100u
* en from a CMOS driver at the vdd level, high
Ven     ensrc 0     dc {vdd}
Ren     ensrc en    100
Xctrl   en vsw foot vclk vq vbm vblna vcas vbn iref vdd 0 tacrx_ctrl
Xbias   iref vblna vcas vbm vbn vq vclk vsw vdd 0 tacrx_bias

*-------------------------------------------------------------------------------
* RF source through the LNA coupler
*-------------------------------------------------------------------------------
Vrf     src   0     dc 0 ac 1
Rsrc    src   srcr  50
Xcc     srcr  rf    cap_cmim w=26u l=26u                 ; 1 pF coupler, as in the LNA

Xmix    rf cp cn vbm vbn vdd 0 tacrx_mixgm

*-------------------------------------------------------------------------------
* Core at rest and baseband loads
*-------------------------------------------------------------------------------
* Each collector feeds its quad in the core through an ammeter. The LO pins
* are terminated in 50 ohm, so the quads rest at their crossing. The Q stage
* sees its own coupler into 50 ohm with no drive.
Vmp     cp    ip    dc 0
Vmn     cn    in    dc 0

Rsrcq   srcq  0     50
Xccq    srcq  rfq   cap_cmim w=26u l=26u
Xmixq   rfq qp qn vbm vbn vdd 0 tacrx_mixgm

Rlop    lop   0     50
Rlon    lon   0     50
Xloin   lop lon clkp clkn vclk 0 tacrx_loin
Xcore   clkp clkn ip in qp qn bbip bbin bbqp bbqn vq foot vdd 0 tacrx_core
Xloadi  bbip bbin vdd 0 tacrx_bbload
Xloadq  bbqp bbqn vdd 0 tacrx_bbload

* wire estimates of the top cell, rx bench loads
Cwrf    rf    0     20f
Cwrfq   rfq   0     20f
Cwip    ip    0     15f
Cwin    in    0     15f
Cwqp    qp    0     15f
Cwqn    qn    0     15f
Cwclkp  clkp  0     15f
Cwclkn  clkn  0     15f
Cwbbip  bbip  0     30f
Cwbbin  bbin  0     30f
Cwbbqp  bbqp  0     30f
Cwbbqn  bbqn  0     30f
Cbip    bbip  0     1p
Cbin    bbin  0     1p
Cbqp    bbqp  0     1p
Cbqn    bbqn  0     1p
Rbbi    bbip  bbin  10k
Rbbq    bbqp  bbqn  10k

.control
op
let tail_ma = -1000 * (i(vmp) + i(vmn))
let quad_emitter_v = (v(ip) + v(in)) / 2
echo "tail_ma = $&tail_ma"
echo "quad_emitter_v = $&quad_emitter_v"

ac lin 1 5.775e9 5.775e9
let idiff = i(vmn) - i(vmp)
let icm   = (i(vmp) + i(vmn)) / 2
let gm_ms = 1000 * mag(idiff) / mag(v(rf))
let cm_ratio_db = db(mag(icm) / mag(idiff))
echo "gm_ms = $&gm_ms"
echo "cm_ratio_db = $&cm_ratio_db"
quit
.endc

.end
