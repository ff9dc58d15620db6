* ----------------------------------------------------------------------------
* tacrx_lna.spice   cascode LNA with emitter degeneration and couplers
* ----------------------------------------------------------------------------

.subckt tacrx_lna rfin outi outq vblna vcas vdd vss vsslna

* ============================================================================
* Input match
* ============================================================================
* The pad returns to vss, not to vsslna. On a return shared with Le it
* closed a loop from the input to the emitter, with mu of -1.2 near 19 GHz.
cpad     rfin    vss     100f                              ; pad, estimate
xcb      rfin    nb      cap_cmim w=40u l=40u              ; 2.4 pF DC block, small share of the reactance
xlb      nb      base    tacrx_coil l=2.15n                ; resonates the input near 5.5 GHz

* Widen the input capacitance with a MIM across base and emitter. The bare
* device (70 fF) would need about 10 nH of base coil, whose Q = 12 loss
* (about 33 ohm) would dominate the noise figure. The wide input capacitance
* also flattens the reactance over 5.15 to 5.85 GHz and the corners, and
* lowers the input resistance per pH of emitter inductance.
xcx      base    emit    cap_cmim w=16.5u l=16.5u          ; 411 fF, cuts Lb to 2.15 nH

* Le returns alone through vsslna, whose return inductance adds to it one
* for one. Le plus the return estimate of the benches is 231 pH. The input
* resistance sits above 50 ohm with ideal rails, because the die's rails
* behind their bonds take part of it back at the fast corner.
xle      emit    vsslna  tacrx_coil l=120p                 ; real part of the input, with the rail bonds

* ============================================================================
* Base bias
* ============================================================================
* vblna carries 0.5 mA per Nx unit in the replica, which holds 50 kohm per Nx
* in its base, so the drop across R_B tracks the replica.
xrb      vblna   base    vss  rppd w=1u l=19.2u b=0        ; R_B = 50 kohm / 10 = 5.0 kohm

* ============================================================================
* Cascode
* ============================================================================
xq1      col1    base    emit    vss  npn13G2 Nx=10        ; 5.0 mA, fT 235 GHz, rb 6.7 ohm, NFmin 0.5 dB (device table, tt)
xq2      tank    vcas    col1    vss  npn13G2 Nx=4         ; higher Vbe keeps xq1 under 1.5 V at 2.7 V
* The decoupler returns to vdd, the rail of the tank. On the shared return
* it made the cascode a common-base stage with an inductive base (mu < 0).
xcdec    vcas    vdd     cap_cmim w=40u l=40u              ; 2.4 pF, cascode base decoupler
* In power-down a strong tone swings the base by some 0.6 V, and xq1's
* collector capacitance would drag col1 below vcas (held at vss), turning
* xq2 on from the tank at over 3 V. This capacitor holds col1 still.
xccol    col1    vss     cap_cmim w=8.2u l=8.2u            ; 100 fF, costs 0.04 dB of gain

* ============================================================================
* Load tank
* ============================================================================
* The shunt resistor holds the loaded tank Q near 1.2, so the gain is set by
* its value rather than by the coil Q and stays flat across the corners.
xlt      vdd     tank    tacrx_coil l=1.2n                 ; resonates the tank with xct and the mixer load
xct      tank    vdd     cap_cmim w=14u l=14u              ; 296 fF, with Lt near 5.8 GHz
xrt      tank    vdd     vss  rppd w=6u l=1.7u b=0         ; 85 ohm, 16 dB to the mixer bases

* ============================================================================
* Couplers to the mixer inputs
* ============================================================================
xci      tank    outi    cap_cmim w=26u l=26u              ; 1.0 pF, 230 MHz high-pass with 700 ohm bias
xcq      tank    outq    cap_cmim w=26u l=26u              ; same as xci

* ============================================================================
* Wire loads, estimate
* ============================================================================
cwbase   base    vss     10f
cwemit   emit    vss     5f
cwcol    col1    vss     5f
cwtank   tank    vss     20f

.ends tacrx_lna
