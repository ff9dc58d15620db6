*===============================================================================
* tacrx_bbload.spice   baseband RC load of one path
*===============================================================================

.subckt tacrx_bbload p n vdd vss

*-------------------------------------------------------------------------------
* Load resistors
*-------------------------------------------------------------------------------
XRp     vdd   p     vss   rppd w=16u l=18.2u             ; 300 ohm, common mode vdd - 0.33 V, 291 um2 for offset
XRn     vdd   n     vss   rppd w=16u l=18.2u

*-------------------------------------------------------------------------------
* Filter capacitors
*-------------------------------------------------------------------------------
* The filter capacitors return to vdd or sit across the outputs, so they pass
* supply ripple to both outputs alike. The wire estimates below, the quad
* collectors and the next stage still return to vss, and a 10 fF imbalance
* among them turns 20 MHz ripple differential at about -68 dB. With the 1 pF
* next-stage load the differential pole sits near 300 MHz.
XCdiff  p     n     cap_cmim w=14u l=14u                 ; 0.3 pF across the outputs
XCvp    p     vdd   cap_cmim w=11.5u l=11.5u             ; 0.2 pF to vdd
XCvn    n     vdd   cap_cmim w=11.5u l=11.5u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
Cwp     p     vss   10f
Cwn     n     vss   10f

.ends tacrx_bbload
