tacrx divider testbench
*===============================================================================
* div.sp       divide-by-2 and switching core with its loads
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
.param flo    = 11.55e9
.param lo_emf = 0.6
.param tskip  = 3n
.param twin   = 30n
.param split  = 1m
.param esd    = 0
.param tstep  = {1/(30*flo)}
.csparam flo   = {flo}
.csparam tskip = {tskip}
.csparam twin  = {twin}
.csparam tstep = {tstep}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vsup     vdd     0       {vdd}
vcore    vddc    0       {vdd}                                 ; core supply alone, for core_ma

*-------------------------------------------------------------------------------
* Bias
*-------------------------------------------------------------------------------
iref     vdd     iref    100u

* en from a CMOS driver at the vdd level, high
ven      ensrc   0       {vdd}
ren      ensrc   en      100
xctrl    en vsw foot vclk vq vbm vblna vcas vbn iref vdd 0    tacrx_ctrl
xbias    iref vblna vcas vbm vbn vq vclk vsw vdd 0            tacrx_bias

*-------------------------------------------------------------------------------
* LO, 50 ohm per side, starting at t = 0
*-------------------------------------------------------------------------------
* The operating point is solved with the LO at rest and the master latch held
* split by .ic (below), so the divider starts from a defined state. A divider
* that never starts has no crossings, and its measures fail.
vlop     lopsrc  0       dc 0 sin(0 {lo_emf} {flo} 0 0 0)
vlon     lonsrc  0       dc 0 sin(0 {-lo_emf} {flo} 0 0 0)
rlop     lopsrc  lop     50
rlon     lonsrc  lon     50

* esd = 1 puts the kit's pad-ring diodes beside each LO pad and rfin, about
* 50 fF a pad at its bias on top of the 100 fF pad of the specification
.if (esd == 1)
xesdlopd vdd     lop     0       diodevdd_2kv
xesdlops vdd     lop     0       diodevss_2kv
xesdlond vdd     lon     0       diodevdd_2kv
xesdlons vdd     lon     0       diodevss_2kv
xesdrfd  vdd     rfin    0       diodevdd_2kv
xesdrfs  vdd     rfin    0       diodevss_2kv
.endif
vmark_esd mark_esd 0 {esd}

*-------------------------------------------------------------------------------
* Switching core and its neighbours
*-------------------------------------------------------------------------------
xloin    lop lon clkp clkn vclk 0                              tacrx_loin
xcore    clkp clkn ip in qp qn bbip bbin bbqp bbqn vq foot vddc 0 tacrx_core

* The master latch outputs are held split about their mid level in the
* operating point, because an exactly symmetric divider rests at its
* metastable point. The transient releases them at once. The default split
* of 1 mV stands for the noise that starts a real divider; split = 0.2 is a
* full latch swing.
.ic v(xcore.mp)={vdd-0.12+split/2} v(xcore.mn)={vdd-0.12-split/2}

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
* Thirty steps an LO period with KLU read the ratio of the 40-step sparse
* run to the printed digit, and the start at ss_cold within 0.0002 period,
* at about a third less CPU. Twenty steps read 2.00005 at ff_hot and
* 11.75 GHz and 2.014 at ss_cold and 9.5 GHz (0.3 V LO), where the finer
* runs read 2.
.options klu

* The control cell's inverters send the operating point into gmin stepping,
* where KLU fails; their enabled state is a starting guess.
.nodeset v(vsw)={vdd} v(xctrl.off)=0 v(xctrl.on)={vdd} v(xctrl.offa)=0

.control
save v(xcore.mp) v(xcore.mn) i(vcore)
let tend = tskip + twin
tran $&tstep $&tend 0 $&tstep

* Count the rising zero crossings of the master output from tfirst to
* tlast, which span whole output periods. Counting from tskip instead took a
* crossing in the step that straddles tskip, which meas places before it, and
* read one period too many.
let out = v(xcore.mp) - v(xcore.mn)
meas tran tfirst when out=0 rise=1    from=$&tskip
meas tran tlast  when out=0 rise=last to=$&tend
let npts      = length(out)
let above     = out gt 0
let rising    = (above[1,npts-1] - above[0,npts-2]) gt 0.5
let inside    = (time[1,npts-1] ge tfirst) and (time[0,npts-2] le tlast)
let crossings = mean(rising and inside) * (npts - 1)
let periods   = crossings - 1
let ratio     = flo * (tlast - tfirst) / periods
let fout_ghz  = periods / (tlast - tfirst) / 1e9

meas tran outmax max out from=$&tskip to=$&tend
meas tran outmin min out from=$&tskip to=$&tend
let swing_mv = (outmax - outmin) / 2 * 1000
meas tran icore avg i(vcore) from=$&tskip to=$&tend
let core_ma = -icore * 1000

* Start: the first time the master output reaches 0.1 V of either sign,
* about half its swing. A divider that never starts fails this measure.
let outabs = abs(out)
meas tran tstart when outabs=0.1 rise=1
let start_periods = tstart * flo

echo "ratio = $&ratio"
echo "fout_ghz = $&fout_ghz"
echo "swing_mv = $&swing_mv"
echo "core_ma = $&core_ma"
echo "start_periods = $&start_periods"
.endc

.end
