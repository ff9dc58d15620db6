* ---------------------------------------------------------------------------
* tacrx.spice  top cell of the 5.8 GHz receiver front end
* ---------------------------------------------------------------------------
.subckt tacrx rfin lop lon iref en bbip bbin bbqp bbqn vdd vss vsslna

* bias
xbias   iref vblna vcas vbm vbn vq vclk vsw vdd vss          tacrx_bias

* LNA, one coupler to each mixer input, its emitter coil on its own return
xlna    rfin rfi rfq vblna vcas vdd vss vsslna               tacrx_lna

* mixer input pairs: single-ended in, differential current out
xmixi   rfi ip in vbm vbn vdd vss                            tacrx_mixgm
xmixq   rfq qp qn vbm vbn vdd vss                            tacrx_mixgm

* LO input and switching core
xloin   lop lon clkp clkn vclk vss                           tacrx_loin
xcore   clkp clkn ip in qp qn bbip bbin bbqp bbqn vq foot vdd vss tacrx_core

* supply decoupling
xdecap  vdd vss                                              tacrx_decap

* baseband loads
xloadi  bbip bbin vdd vss                                    tacrx_bbload
xloadq  bbqp bbqn vdd vss                                    tacrx_bbload

* Enable decode, bias switch, holds and follower feet. The kit draws
* mismatch in netlist order, so this cell comes after the blocks of the
* signal path and leaves their draws as they were.
xctrl   en vsw foot vclk vq vbm vblna vcas vbn iref vdd vss      tacrx_ctrl

* wire loads, estimated for routes between blocks
cw_rfi  rfi  vss 20f
cw_rfq  rfq  vss 20f
cw_ip   ip   vss 15f
cw_in   in   vss 15f
cw_qp   qp   vss 15f
cw_qn   qn   vss 15f
cw_clkp clkp vss 15f
cw_clkn clkn vss 15f
cw_bbip bbip vss 30f
cw_bbin bbin vss 30f
cw_bbqp bbqp vss 30f
cw_bbqn bbqn vss 30f
.ends tacrx
