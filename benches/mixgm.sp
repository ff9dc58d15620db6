tacrx_mixgm testbench
*===============================================================================
* mixgm.sp     input-stage transconductance, balance and tail current
*===============================================================================

.param fin=5.775e9 vqe=1.15 rqe=24

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
Vsup    vdd   0     dc {vdd}
Iref    vdd   iref  dc 100u
Xbias   iref vblna vcas vbm vbn vq vclk vdd 0 tacrx_bias

*-------------------------------------------------------------------------------
* RF source through the LNA coupler
*-------------------------------------------------------------------------------
Vrf     src   0     dc 0 ac 1
Rsrc    src   srcr  50
Xcc     srcr  rf    cap_cmim w=26u l=26u                 ; 1 pF coupler, as in the LNA

Xmix    rf cp cn vbm vbn vdd 0 tacrx_mixgm

*-------------------------------------------------------------------------------
* Quad emitter stand-in
*-------------------------------------------------------------------------------
* Each collector returns to 1.15 V through 24 ohm, the emitter impedance of a
* quad pair at its crossing (two devices of 0.55 mA in parallel).
Vqe     qe    0     dc {vqe}
Rqp     cp    cpm   {rqe}
Vmp     cpm   qe    dc 0
Rqn     cn    cnm   {rqe}
Vmn     cnm   qe    dc 0

.control
op
let tail_ma = -1000 * (i(vmp) + i(vmn))
echo "tail_ma = $&tail_ma"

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
