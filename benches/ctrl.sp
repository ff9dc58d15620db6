tacrx_ctrl testbench
*===============================================================================
* ctrl.sp     enable threshold, pull-down and static current of the decode
*===============================================================================

Vsup    vdd   0     dc {vdd}
Ven     en    0     dc 0

* lines as the bias block loads them: feeds from vsw, followers on the foot
Xctrl   en vsw foot vclk vq vbm vblna vcas vbn iref vdd 0 tacrx_ctrl
Rfeed   vsw   vq    1.2k
Rline   vq    0     20k
Rfoot   vdd   foot  300
Rclk    vclk  vdd   100k
Rbm     vbm   vdd   100k
Rlna    vblna vdd   100k
Rcas    vcas  vdd   100k
Rbn     vbn   vdd   100k
Rref    iref  vdd   100k

.csparam vtop = {vdd}
.control
save v(en) v(xctrl.on) v(xctrl.off) i(vsup) i(ven)
dc Ven 0 $&vtop 5m
let vmid = $&vtop / 2
meas dc trip when v(xctrl.on) = vmid rise=1
let ien_high = i(ven)[length(i(ven)) - 1]
let trip_frac = trip / $&vtop
let pulldown_ua = -1e6 * ien_high
echo "trip_frac = $&trip_frac"
echo "pulldown_ua = $&pulldown_ua"

* Static current of the decode alone: the line loads are cut, en at each rail
alter Rline 1e12
alter Rfoot 1e12
alter Rclk 1e12
alter Rbm 1e12
alter Rlna 1e12
alter Rcas 1e12
alter Rbn 1e12
alter Rref 1e12
alter Rfeed 1e12
op
let static_off_na = -1e9 * i(vsup)
echo "static_off_na = $&static_off_na"
alter Ven dc = $&vtop
op
let static_on_na = -1e9 * i(vsup)
echo "static_on_na = $&static_on_na"
quit
.endc

.end
