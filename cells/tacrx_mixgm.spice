*===============================================================================
* tacrx_mixgm.spice    degenerated input pair, single-ended to differential
*===============================================================================

.subckt tacrx_mixgm rf cp cn vbm vbn vdd vss

*-------------------------------------------------------------------------------
* Input bias
*-------------------------------------------------------------------------------
* 700 ohm with the 1 pF coupler puts the high-pass corner at 230 MHz, so supply
* ripple on the LNA output is rejected. The reference side copies the resistor
* so both bases drop alike.
XRbp    vbm   rf    vss   rppd w=1u l=2.45u              ; 700 ohm
XRbn    vbm   bref  vss   rppd w=1u l=2.45u              ; 700 ohm
XCbref  bref  vdd   cap_cmim w=40u l=40u                 ; 2.4 pF, AC ground at 5.8 GHz, on the LNA tank's rail

*-------------------------------------------------------------------------------
* Input pair, four instances a side
*-------------------------------------------------------------------------------
XQp1    cp    rf    ep    vss  npn13G2 Nx=1              ; 0.275 mA each, fT 185 GHz (device table, tt)
XQp2    cp    rf    ep    vss  npn13G2 Nx=1
XQp3    cp    rf    ep    vss  npn13G2 Nx=1
XQp4    cp    rf    ep    vss  npn13G2 Nx=1
XQn1    cn    bref  en    vss  npn13G2 Nx=1
XQn2    cn    bref  en    vss  npn13G2 Nx=1
XQn3    cn    bref  en    vss  npn13G2 Nx=1
XQn4    cn    bref  en    vss  npn13G2 Nx=1

*-------------------------------------------------------------------------------
* Degeneration
*-------------------------------------------------------------------------------
XREp    ep    tail  vss   rppd w=22u l=2.75u             ; 36 ohm, 60 um2, RE + 1/gm + re near 70 ohm
XREn    en    tail  vss   rppd w=22u l=2.75u

*-------------------------------------------------------------------------------
* Tail, four units of 0.55 mA
*-------------------------------------------------------------------------------
XQt1    tail  vbn   et1   vss  npn13G2 Nx=1
XRt1    et1   vss   vss   rsil w=2u l=40.3u              ; 145 ohm, 80 mV, same unit as the bias mirror
XQt2    tail  vbn   et2   vss  npn13G2 Nx=1
XRt2    et2   vss   vss   rsil w=2u l=40.3u
XQt3    tail  vbn   et3   vss  npn13G2 Nx=1
XRt3    et3   vss   vss   rsil w=2u l=40.3u
XQt4    tail  vbn   et4   vss  npn13G2 Nx=1
XRt4    et4   vss   vss   rsil w=2u l=40.3u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
Cwrf    rf    vss   10f
Cwcp    cp    vss   8f
Cwcn    cn    vss   8f
Cwtail  tail  vss   5f

.ends tacrx_mixgm
