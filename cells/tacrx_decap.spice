*===============================================================================
* tacrx_decap.spice    vdd-to-vss decoupling of the receiver
*===============================================================================

.subckt tacrx_decap vdd vss

*-------------------------------------------------------------------------------
* Rail decoupling, four units
*-------------------------------------------------------------------------------
* The core draws about 0.7 mA at twice the LO. 9.6 pF holds it to 0.7 ohm at
* 23 GHz, under 1 mV of ripple, and sets the resonance with 1 nH of bond wire
* near 1.6 GHz, clear of the 20 MHz baseband and the 5 GHz band.
XC1     vdd   vss   cap_cmim w=40u l=40u                 ; 2.4 pF
XC2     vdd   vss   cap_cmim w=40u l=40u
XC3     vdd   vss   cap_cmim w=40u l=40u
XC4     vdd   vss   cap_cmim w=40u l=40u

.ends tacrx_decap
