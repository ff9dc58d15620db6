* ----------------------------------------------------------------------------
* tacrx_gndret.spice   LNA ground return to the common ground, estimate
* ----------------------------------------------------------------------------

* Rail and four down-bonds from the vsslna pad to the paddle, with the bond
* mutuals taken in. scale = 1.5 is the pessimistic case of the benches.
.subckt tacrx_gndret p n scale=1

lrail    p       rail    {scale*48p}               ; TopMetal2 strap, 100 x 30 um
rrail    rail    pad     {scale*0.04}              ; 3.3 squares, skin depth at 5.5 GHz
lbond    pad     bond    {scale*63p}               ; four 300 um down-bonds at 80 um pitch
rbond    bond    n       {scale*0.02}              ; 80 mohm each at 5.5 GHz

.ends tacrx_gndret
