*===============================================================================
* tacrx_decap.spice    damped vdd-to-vss decoupling of the receiver
*===============================================================================

.subckt tacrx_decap vdd vss

*-------------------------------------------------------------------------------
* Rail decoupling, four units
*-------------------------------------------------------------------------------
* The core draws about 0.7 mA at twice the LO. 9.6 pF holds the rail to
* 0.8 ohm at 20.6 GHz, under 1 mV of ripple.
XC1     vdd   vss   cap_cmim w=40u l=40u                 ; 2.4 pF
XC2     vdd   vss   cap_cmim w=40u l=40u
XC3     vdd   vss   cap_cmim w=40u l=40u
XC4     vdd   vss   cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* Damping, eight units each in series with its own rppd
*-------------------------------------------------------------------------------
* The decoupling and the bonds of vdd and vss ring near 1 GHz, and the bonds
* with the die's own load near 1.6 GHz. Both turn the LNA unstable. The
* resistance sits well under sqrt(L/C) of the first ring (14 ohm), because
* 9.6 pF through 21 ohm still left mu at -0.4 near 1.5 GHz at ff_hot with
* the bonds 50 % larger (tacrx_supply note, section 7.3).
XD1     vdd   d1    cap_cmim w=40u l=40u                 ; 2.4 pF, 19.2 pF in all
XR1     d1    vss   vss   rppd w=6u l=1u b=0             ; 55 ohm, 6.9 ohm in all
XD2     vdd   d2    cap_cmim w=40u l=40u
XR2     d2    vss   vss   rppd w=6u l=1u b=0
XD3     vdd   d3    cap_cmim w=40u l=40u
XR3     d3    vss   vss   rppd w=6u l=1u b=0
XD4     vdd   d4    cap_cmim w=40u l=40u
XR4     d4    vss   vss   rppd w=6u l=1u b=0
XD5     vdd   d5    cap_cmim w=40u l=40u
XR5     d5    vss   vss   rppd w=6u l=1u b=0
XD6     vdd   d6    cap_cmim w=40u l=40u
XR6     d6    vss   vss   rppd w=6u l=1u b=0
XD7     vdd   d7    cap_cmim w=40u l=40u
XR7     d7    vss   vss   rppd w=6u l=1u b=0
XD8     vdd   d8    cap_cmim w=40u l=40u
XR8     d8    vss   vss   rppd w=6u l=1u b=0

.ends tacrx_decap
