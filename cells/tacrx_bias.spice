*===============================================================================
* tacrx_bias.spice     all-NPN bias lines from the reference current
*===============================================================================

.subckt tacrx_bias iref vblna vcas vbm vbn vq vclk vsw vdd vss

* Every feed from the supply comes through the bias switch of tacrx_ctrl
* (vsw), so the bias lines fall when the receiver is off.

*-------------------------------------------------------------------------------
* Reference and tail mirror line (vbn)
*-------------------------------------------------------------------------------
* vbn = Vbe(100 uA) + 100 uA x Rref must equal Vbe(0.55 mA) + 0.55 mA x 145 ohm
* in a tail unit. The gap is mostly Vt ln 5.5, which is PTAT, so Rref and the unit
* resistor are both rsil: its +3100 ppm/K nearly cancels the PTAT term.
XRcref  iref  cref  vss   rppd w=0.5u l=9.5u             ; 5 kohm, holds reference Vce near 1.1 V
XQref   cref  vbn   eref  vss  npn13G2 Nx=1
XRref   eref  vss   vss   rsil w=0.5u l=103u             ; 1.40 kohm, sets 0.55 mA a unit
XQhelp  chelp iref  vbn   vss  npn13G2 Nx=1              ; beta helper for 8 tail bases
XRhelp  vsw   chelp vss   rppd w=0.5u l=19u              ; 9.8 kohm, keeps helper Vce < 1.5 V
XRbleed vbn   vss   vss   rppd w=0.5u l=39u              ; 20 kohm, 45 uA helper floor
XCref   iref  vss   cap_cmim w=40u l=40u                 ; dominant pole of the helper loop
XCbn    vbn   vss   cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* Offset sinks, 57 uA each
*-------------------------------------------------------------------------------
XQsm    mbm   vbn   esm   vss  npn13G2 Nx=1
XRsm    esm   vss   vss   rsil w=0.5u l=200u             ; 2.7 kohm rsil, temperature-flat 57 uA
XQsc    mclk  vbn   esc   vss  npn13G2 Nx=1
XRsc    esc   vss   vss   rsil w=0.5u l=200u
XQsq    mq    vbn   esq   vss  npn13G2 Nx=1
XRsq    esq   vss   vss   rsil w=0.5u l=200u

*-------------------------------------------------------------------------------
* Mixer pair base (vbm), shunt regulator Vbe + I x R
*-------------------------------------------------------------------------------
XRfm    vsw   vbm   vss   rppd w=2u l=8.2u               ; 1.1 kohm feed, covers the LNA replica
XDm     vbm   vbm   cm    vss  npn13G2 Nx=1              ; stacked diode keeps shunt Vce < 1 V
XQm     cm    mbm   vss   vss  npn13G2 Nx=2
XR0m    vbm   mbm   vss   rppd w=0.5u l=22.9u            ; 11.8 kohm x 57 uA offset
XCbm    vbm   vss   cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* Clock pair common mode (vclk)
*-------------------------------------------------------------------------------
XRfc    vsw   vclk  vss   rppd w=0.5u l=10u              ; 5.2 kohm feed
XRcc    vclk  cc    vss   rppd w=0.5u l=3.6u             ; 2 kohm, shunt Vce under 1.3 V
XQc     cc    mclk  vss   vss  npn13G2 Nx=1
XR0c    vclk  mclk  vss   rppd w=0.5u l=18u              ; 9.3 kohm x 57 uA offset
XCclk   vclk  vss   cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* Quad base (vq)
*-------------------------------------------------------------------------------
* vq sits about 0.2 V under vdd at ss_cold, so the feed resistor is small and
* the shunt current grows with vdd.
XRfq    vsw   vq    vss   rppd w=2u l=9u                 ; 1.2 kohm feed
XDq     vq    vq    cq    vss  npn13G2 Nx=1              ; stacked diode keeps shunt Vce < 1.3 V
XQq     cq    mq    vss   vss  npn13G2 Nx=1
XR0q    vq    mq    vss   rppd w=0.5u l=40.6u            ; 20.8 kohm x 57 uA offset
XCq     vq    vss   cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* LNA base bias (vblna), replica fed from vbm
*-------------------------------------------------------------------------------
* The replica current is (vbm - vblna) / Rrep, where the Vbe terms cancel, so
* it is set by the offset of vbm and follows vdd only through the shunt current.
XRrep   vbm   vblna vss   rppd w=1u l=4.3u               ; 1.17 kohm, 0.5 mA
XQrep   vblna brep  vss   vss  npn13G2 Nx=1              ; replica of one LNA unit, 0.5 mA a unit as in xq1 of the LNA
XRbrep  vblna brep  vss   rppd w=0.5u l=96u              ; 48.9 kohm, ten times the LNA base resistor
XCblna  vblna vss   cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* LNA cascode base (vcas), drop from vdd
*-------------------------------------------------------------------------------
* xq2 of the LNA takes the drop plus its Vbe and xq1 the rest of vdd, so at
* 2.7 V the drop must rise as Vbe falls. Part of it is rsil, whose +3100 ppm/K
* gives the rise, and part rppd, which spreads less between passive corners.
XRcas   vsw   rcas  vss   rppd w=0.5u l=4.75u            ; 2.55 kohm, 0.28 V at tt
XRcasil rcas  vcas  vss   rsil w=0.5u l=134u             ; 1.82 kohm, 0.20 V at tt
XQcasc  vcas  vq    scas  vss  npn13G2 Nx=1              ; cascode holds the sink Vce under 1.5 V
XQcass  scas  vbn   ecas  vss  npn13G2 Nx=1              ; 100 uA sink, copy of the reference
XRcass  ecas  vss   vss   rsil w=0.5u l=103u
XCcas   vcas  vdd   cap_cmim w=40u l=40u                 ; returned to vdd so vcas follows it

.ends tacrx_bias
