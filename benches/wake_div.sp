tacrx divider wake-up: en rises with the LO running, no latch split
*===============================================================================
* wake_div.sp  divider and switching core started from power-down
*===============================================================================

* neighbours of the core; a configuration that lists a cell replaces its copy
.include ../cells/tacrx_bias.spice
.include ../cells/tacrx_coil.spice
.include ../cells/tacrx_lna.spice
.include ../cells/tacrx_gndret.spice
.include ../cells/tacrx_loin.spice
.include ../cells/tacrx_mixgm.spice
.include ../cells/tacrx_bbload.spice
.include ../cells/tacrx_core.spice
.include ../cells/tacrx_ctrl.spice

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------
.param flo     = 11.70e9
.param lo_emf  = 0.3
.param ten     = 5n
.param tedge   = 1n
.param tsettle = 120n
.param twin    = 30n
.param tstep   = {1/(30*flo)}
.csparam flo    = {flo}
.csparam tcount = {ten+tsettle}
.csparam tend   = {ten+tsettle+twin}
.csparam tstep  = {tstep}
.csparam vhalf  = {vdd/2}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vsup     vdd     0       {vdd}
vcore    vddc    0       {vdd}                                 ; core supply alone, for core_ma

*-------------------------------------------------------------------------------
* Bias and enable
*-------------------------------------------------------------------------------
iref     vdd     iref    100u

* en from a CMOS driver at the vdd level, low until ten
ven      ensrc   0       pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren      ensrc   en      100
xctrl    en vsw foot vclk vq vbm vblna vcas vbn iref vdd 0    tacrx_ctrl
xbias    iref vblna vcas vbm vbn vq vclk vsw vdd 0            tacrx_bias

*-------------------------------------------------------------------------------
* LO, 50 ohm per side, starting at t = 0
*-------------------------------------------------------------------------------
* No initial condition splits the latch. The core is off in the operating
* point, so its latches rest at their loads, and the only imbalance that can
* start the divider is the mismatch of the sample under which the deck runs.
vlop     lopsrc  0       dc 0 sin(0 {lo_emf} {flo} 0 0 0)
vlon     lonsrc  0       dc 0 sin(0 {-lo_emf} {flo} 0 0 0)
rlop     lopsrc  lop     50
rlon     lonsrc  lon     50

*-------------------------------------------------------------------------------
* Switching core and its neighbours
*-------------------------------------------------------------------------------
xloin    lop lon clkp clkn vclk 0                              tacrx_loin
xcore    clkp clkn ip in qp qn bbip bbin bbqp bbqn vq foot vddc 0 tacrx_core

xmixi    rfi ip in vbm vbn vdd 0                              tacrx_mixgm
xmixq    rfq qp qn vbm vbn vdd 0                              tacrx_mixgm

xloadi   bbip bbin vdd 0                                      tacrx_bbload
xloadq   bbqp bbqn vdd 0                                      tacrx_bbload

* LNA with its couplers and ground return, RF source at rest
rsrc     rfin    0       50
xlna     rfin    rfi     rfq     vblna   vcas    vdd     0       vsslna  tacrx_lna
xgret    vsslna  0       tacrx_gndret

* wire loads between blocks (estimates)
cwrfi    rfi     0       20f
cwrfq    rfq     0       20f
cwip     ip      0       15f
cwin     in      0       15f
cwqp     qp      0       15f
cwqn     qn      0       15f

*-------------------------------------------------------------------------------
* Run and measure
*-------------------------------------------------------------------------------
* Step and solver as in the div deck: thirty steps an LO period with KLU.
* ngspice's first step is a tenth of the print step. From power-down at
* ss_cold a first step of 0.3 ps failed on the cold HBTs that carry no
* current (timestep too small at the initial timepoint) where 10 ps passes,
* so the print step is 100 ps and tstep bounds every step.
.options klu

* The control cell's inverters send the operating point into gmin stepping,
* where KLU fails; their disabled state is a starting guess.
.nodeset v(vsw)=0 v(xctrl.off)={vdd} v(xctrl.on)=0 v(xctrl.offa)={vdd}

.control
save v(en) v(xcore.mp) v(xcore.mn) i(vcore)
tran 100p $&tend 0 $&tstep

let out    = v(xcore.mp) - v(xcore.mn)
let outabs = abs(out)
meas tran tenable when v(en)=$&vhalf rise=1

* Start: the first time the master output reaches 0.1 V of either sign,
* about half its swing, counted from t = 0 so that an output that moves
* before en would read as a negative time. A divider that never starts
* fails this measure.
meas tran tstart when outabs=0.1 rise=1
let start_ns = (tstart - tenable) * 1e9

* Ratio over the count window at the end of the record, from the first to
* the last rising crossing inside it, as in the div deck
meas tran tfirst when out=0 rise=1    from=$&tcount
meas tran tlast  when out=0 rise=last to=$&tend
let npts      = length(out)
let above     = out gt 0
let rising    = (above[1,npts-1] - above[0,npts-2]) gt 0.5
let inside    = (time[1,npts-1] ge tfirst) and (time[0,npts-2] le tlast)
let crossings = mean(rising and inside) * (npts - 1)
let periods   = crossings - 1
let ratio     = flo * (tlast - tfirst) / periods

meas tran outmax max out from=$&tcount to=$&tend
meas tran outmin min out from=$&tcount to=$&tend
let swing_mv = (outmax - outmin) / 2 * 1000
meas tran icore avg i(vcore) from=$&tcount to=$&tend
let core_ma = -icore * 1000

* Full swing: the first time the output reaches 90 % of the lesser peak of
* the count window
let lesser = outmax
if -outmin < outmax
  let lesser = -outmin
end
let lfull = 0.9 * lesser
meas tran tfull when outabs=$&lfull rise=1
let full_ns = (tfull - tenable) * 1e9
let count_ns = (tlast - tfirst) * 1e9

echo "ratio = $&ratio"
echo "start_ns = $&start_ns"
echo "full_ns = $&full_ns"
echo "swing_mv = $&swing_mv"
echo "core_ma = $&core_ma"
echo "count_ns = $&count_ns"
.endc

.end
