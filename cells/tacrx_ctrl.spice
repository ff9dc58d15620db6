*===============================================================================
* tacrx_ctrl.spice     enable decode, bias switch, holds and follower feet
*===============================================================================

.subckt tacrx_ctrl en vsw foot vclk vq vbm vblna vcas vbn iref vdd vss

* Every device here is a 3.3 V hv MOS, because its gate or drain sees the
* full supply. Nothing in this cell carries RF.

*-------------------------------------------------------------------------------
* Enable input
*-------------------------------------------------------------------------------
XRpd    en     vss    vss  rhigh w=0.5u l=180u             ; weak pull-down, open pin reads off
XMip    offa   en     vdd  vdd  sg13_hv_pmos w=6u l=0.45u   ; Wp/Wn = 3 puts the trip near 0.48 vdd
XMin    offa   en     vss  vss  sg13_hv_nmos w=2u l=0.45u

* buffers: on drives the feet, off the switch and the holds
XMbp    on     offa   vdd  vdd  sg13_hv_pmos w=12u l=0.45u
XMbn    on     offa   vss  vss  sg13_hv_nmos w=4u l=0.45u
XMcp    off    on     vdd  vdd  sg13_hv_pmos w=24u l=0.45u ng=2  ; 1.5 pF of switch gate in a few ns
XMcn    off    on     vss  vss  sg13_hv_nmos w=8u l=0.45u

*-------------------------------------------------------------------------------
* Bias switch
*-------------------------------------------------------------------------------
* Feeds the shunt regulators, the beta helper and the vcas drop. The drop
* comes off vq's 0.2 V of feed headroom at ss_cold, so the device is wide.
XMsw    vsw    off    vdd  vdd  sg13_hv_pmos w=600u l=0.45u ng=60  ; 12.5 ohm at ss_cold

*-------------------------------------------------------------------------------
* Follower feet
*-------------------------------------------------------------------------------
* The four follower pull-downs of the core return here. Opening the foot
* stops the followers, which would draw 5 mA with the latch at rest.
XMft    foot   on     vss  vss  sg13_hv_nmos w=200u l=0.45u ng=20  ; 8 ohm, 40 mV at 4.8 mA

*-------------------------------------------------------------------------------
* Holds in power-down
*-------------------------------------------------------------------------------
* Each line is pulled to vss, so the bases of the clock pairs, quads, mixer
* pairs and both LNA devices sit at their emitters, and the stacks that keep
* the full supply across them stand at BVCES rather than BVCEO.
XMhclk  vclk   off    vss  vss  sg13_hv_nmos w=10u l=0.45u  ; about 170 ohm, empties 3.4 pF in under 1 ns
XMhq    vq     off    vss  vss  sg13_hv_nmos w=10u l=0.45u
XMhbm   vbm    off    vss  vss  sg13_hv_nmos w=10u l=0.45u
XMhlna  vblna  off    vss  vss  sg13_hv_nmos w=10u l=0.45u
XMhcas  vcas   off    vss  vss  sg13_hv_nmos w=10u l=0.45u

* The reference may stay on. Held here it flows to vss, so the beta helper
* and the reference device are off rather than saturated, and vbn keeps the
* mirror devices off.
XMhref  iref   off    vss  vss  sg13_hv_nmos w=10u l=0.45u  ; 100 uA of reference at under 40 mV
XMhbn   vbn    off    vss  vss  sg13_hv_nmos w=10u l=0.45u

.ends tacrx_ctrl
