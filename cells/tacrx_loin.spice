*===============================================================================
* tacrx_loin.spice   LO pads, coupling and 50 ohm termination
*===============================================================================

.subckt tacrx_loin lop lon clkp clkn vclk vss

* pads (estimate)
cpadp    lop     vss     100f
cpadn    lon     vss     100f

* coupling
xcoupp   lop     clkp    cap_cmim w=36u l=36u              ; 2 pF, 7 ohm at 11.5 GHz
xcoupn   lon     clkn    cap_cmim w=36u l=36u

* termination to the clock common mode
xtermp   clkp    vclk    vss  rppd w=8u l=1.27u            ; 50 ohm, halves the 0.6 V open-circuit drive
xtermn   clkn    vclk    vss  rppd w=8u l=1.27u

* Decouple vclk at the termination centre so that a common-mode LO
* component closes locally rather than through the bias line.
xdecclk  vclk    vss     cap_cmim w=26u l=26u              ; 1 pF

.ends tacrx_loin
