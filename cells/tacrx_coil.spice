* ----------------------------------------------------------------------------
* tacrx_coil.spice   lumped coil, Q of 12 at 5.8 GHz
* ----------------------------------------------------------------------------

* The series resistance gives Q at f0 only and is flat with frequency, so the
* coil loss is overstated at DC. The winding capacitance default is an
* estimate of about 10 fF for 1 nH (self-resonance near 50 GHz).
.subckt tacrx_coil p n l=1n q=12 f0=5.8g cw={4f+6u*l}

lcoil    p       mid     {l}
rcoil    mid     n       {6.2831853*f0*l/q}        ; 2 pi f0 l / q
cwind    p       n       {cw}                      ; winding capacitance, estimate

.ends tacrx_coil
