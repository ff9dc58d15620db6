tacrx_bias testbench
*===============================================================================
* bias.sp     bias lines, supply current and mirror copies
*===============================================================================

.param tramp=200p

*-------------------------------------------------------------------------------
* Supply and reference
*-------------------------------------------------------------------------------
* vdd rises from zero with a 200 ps edge so start-up is part of every run.
Vsup    vdd   0     dc {vdd} pwl(0 0 0.1n 0 {0.1n+tramp} {vdd})
Iref    vdd   iref  dc 100u
Istep   vdd   iref  dc 0 pwl(0 0 100n 0 100.05n 10u)   ; 10 % reference step for the loop check

* en from a CMOS driver at the vdd level, high
Ven     ensrc 0     dc {vdd}
Ren     ensrc en    100
Xctrl   en vsw foot vclk vq vbm vblna vcas vbn iref vdd 0 tacrx_ctrl
Xbias   iref vblna vcas vbm vbn vq vclk vsw vdd 0 tacrx_bias

*-------------------------------------------------------------------------------
* Line loads at their planned currents
*-------------------------------------------------------------------------------
Rlna    vblna 0     85k                                  ; 10 uA, LNA base through 5 kohm
Rlcas   vcas  0     200k                                 ; 10 uA, cascode base
Rlbm    vbm   0     50k                                  ; 30 uA, mixer bias resistors
Rlq     vq    0     50k                                  ; 40 uA, quad base resistors
Rlclk   vclk  0     44k                                  ; 30 uA, LO terminations

*-------------------------------------------------------------------------------
* Eight tail units on vbn, as in the two mixers
*-------------------------------------------------------------------------------
Vtail   ctail 0     0.6
XQu1    ctail vbn eu1 0 npn13G2 Nx=1
XRu1    eu1   0   0   rsil w=2u l=40.3u
XQu2    ctail vbn eu2 0 npn13G2 Nx=1
XRu2    eu2   0   0   rsil w=2u l=40.3u
XQu3    ctail vbn eu3 0 npn13G2 Nx=1
XRu3    eu3   0   0   rsil w=2u l=40.3u
XQu4    ctail vbn eu4 0 npn13G2 Nx=1
XRu4    eu4   0   0   rsil w=2u l=40.3u
XQu5    ctail vbn eu5 0 npn13G2 Nx=1
XRu5    eu5   0   0   rsil w=2u l=40.3u
XQu6    ctail vbn eu6 0 npn13G2 Nx=1
XRu6    eu6   0   0   rsil w=2u l=40.3u
XQu7    ctail vbn eu7 0 npn13G2 Nx=1
XRu7    eu7   0   0   rsil w=2u l=40.3u
XQu8    ctail vbn eu8 0 npn13G2 Nx=1
XRu8    eu8   0   0   rsil w=2u l=40.3u

*-------------------------------------------------------------------------------
* LNA replica check, Nx=1 fed through 50 kohm
*-------------------------------------------------------------------------------
Vrep    crep  0     1.2
XQrchk  crep  brchk 0 0 npn13G2 Nx=1
XRrchk  vblna brchk 0 rppd w=0.5u l=96u

.control
save v(vblna) v(vcas) v(vbm) v(vbn) v(vq) v(vclk) i(vsup) i(vtail) i(vrep)
op
echo "op: vbn $&v(vbn) vblna $&v(vblna) vcas $&v(vcas) vbm $&v(vbm) vq $&v(vq) vclk $&v(vclk)"
echo "op: supply $&i(vsup) tail8 $&i(vtail) replica $&i(vrep)"

* Start-up from the vdd edge, figures at the end of the run
tran 10p 80n
let last       = length(time) - 1
let vbn_v      = v(vbn)[last]
let vblna_v    = v(vblna)[last]
let vcas_v     = v(vcas)[last]
let vbm_v      = v(vbm)[last]
let vq_v       = v(vq)[last]
let vclk_v     = v(vclk)[last]
let ibias_ma   = -1000 * i(vsup)[last]
let unit_ma    = -1000 * i(vtail)[last] / 8
let replica_ma = -1000 * i(vrep)[last]
echo "vbn_v = $&vbn_v"
echo "vblna_v = $&vblna_v"
echo "vcas_v = $&vcas_v"
echo "vbm_v = $&vbm_v"
echo "vq_v = $&vq_v"
echo "vclk_v = $&vclk_v"
echo "ibias_ma = $&ibias_ma"
echo "unit_ma = $&unit_ma"
echo "replica_ma = $&replica_ma"

* Helper loop, response of vbn to the reference step
tran 10p 140n
meas tran vbn_before find v(vbn) at=99n
meas tran vbn_peak max v(vbn) from=100n to=140n
meas tran vbn_after find v(vbn) at=139n
let vbn_overshoot_pct = 100 * (vbn_peak - vbn_after) / (vbn_after - vbn_before)
echo "vbn_overshoot_pct = $&vbn_overshoot_pct"
quit
.endc

.end
