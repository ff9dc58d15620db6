*===============================================================================
* tacrx_core.spice   divide-by-2, followers and I/Q switching quads
*===============================================================================

.subckt tacrx_core clkp clkn ip in qp qn bbip bbin bbqp bbqn vq foot vdd vss

* The master latch (mp, mn) drives the I quad and the slave latch (sp, sn)
* drives the Q quad.

*-------------------------------------------------------------------------------
* Master latch, transparent while clkp is high
*-------------------------------------------------------------------------------
xmloadp   vdd     mp      vss     rppd w=4u l=2.6u            ; 186 ohm, 0.3 V swing for quad drive, data pair Vce 0.38 V at ff_hot
xmloadn   vdd     mn      vss     rppd w=4u l=2.6u

* clock pair
xmclkta   mtrack  clkp    mtail   vss  npn13G2 Nx=1           ; Nx=1 x4 for matching, 0.4 mA each, fT 230 GHz (device table, tt)
xmclktb   mtrack  clkp    mtail   vss  npn13G2 Nx=1
xmclktc   mtrack  clkp    mtail   vss  npn13G2 Nx=1
xmclktd   mtrack  clkp    mtail   vss  npn13G2 Nx=1
xmclkha   mhold   clkn    mtail   vss  npn13G2 Nx=1
xmclkhb   mhold   clkn    mtail   vss  npn13G2 Nx=1
xmclkhc   mhold   clkn    mtail   vss  npn13G2 Nx=1
xmclkhd   mhold   clkn    mtail   vss  npn13G2 Nx=1

* data pair, inverted slave output
xmdatpa   mp      sp      mtrack  vss  npn13G2 Nx=1           ; Nx=1 x4 for matching
xmdatpb   mp      sp      mtrack  vss  npn13G2 Nx=1
xmdatpc   mp      sp      mtrack  vss  npn13G2 Nx=1
xmdatpd   mp      sp      mtrack  vss  npn13G2 Nx=1
xmdatna   mn      sn      mtrack  vss  npn13G2 Nx=1
xmdatnb   mn      sn      mtrack  vss  npn13G2 Nx=1
xmdatnc   mn      sn      mtrack  vss  npn13G2 Nx=1
xmdatnd   mn      sn      mtrack  vss  npn13G2 Nx=1

* hold pair
xmholdpa  mn      mp      mhold   vss  npn13G2 Nx=1           ; Nx=1 x4 for matching
xmholdpb  mn      mp      mhold   vss  npn13G2 Nx=1
xmholdpc  mn      mp      mhold   vss  npn13G2 Nx=1
xmholdpd  mn      mp      mhold   vss  npn13G2 Nx=1
xmholdna  mp      mn      mhold   vss  npn13G2 Nx=1
xmholdnb  mp      mn      mhold   vss  npn13G2 Nx=1
xmholdnc  mp      mn      mhold   vss  npn13G2 Nx=1
xmholdnd  mp      mn      mhold   vss  npn13G2 Nx=1

* The tail is a resistor because the tail node falls to about 0.5 V at the
* clock crossing, too little for a current source at -40 C.
xmtail    mtail   vss     vss     rppd w=4u l=6.4u            ; 432 ohm, 1.58 mA at 0.68 V mean (tt)

*-------------------------------------------------------------------------------
* Slave latch, transparent while clkn is high
*-------------------------------------------------------------------------------
xsloadp   vdd     sp      vss     rppd w=4u l=2.6u            ; as the master
xsloadn   vdd     sn      vss     rppd w=4u l=2.6u

* clock pair
xsclkta   strack  clkn    stail   vss  npn13G2 Nx=1
xsclktb   strack  clkn    stail   vss  npn13G2 Nx=1
xsclktc   strack  clkn    stail   vss  npn13G2 Nx=1
xsclktd   strack  clkn    stail   vss  npn13G2 Nx=1
xsclkha   shold   clkp    stail   vss  npn13G2 Nx=1
xsclkhb   shold   clkp    stail   vss  npn13G2 Nx=1
xsclkhc   shold   clkp    stail   vss  npn13G2 Nx=1
xsclkhd   shold   clkp    stail   vss  npn13G2 Nx=1

* data pair, master output
xsdatpa   sn      mp      strack  vss  npn13G2 Nx=1
xsdatpb   sn      mp      strack  vss  npn13G2 Nx=1
xsdatpc   sn      mp      strack  vss  npn13G2 Nx=1
xsdatpd   sn      mp      strack  vss  npn13G2 Nx=1
xsdatna   sp      mn      strack  vss  npn13G2 Nx=1
xsdatnb   sp      mn      strack  vss  npn13G2 Nx=1
xsdatnc   sp      mn      strack  vss  npn13G2 Nx=1
xsdatnd   sp      mn      strack  vss  npn13G2 Nx=1

* hold pair
xsholdpa  sn      sp      shold   vss  npn13G2 Nx=1
xsholdpb  sn      sp      shold   vss  npn13G2 Nx=1
xsholdpc  sn      sp      shold   vss  npn13G2 Nx=1
xsholdpd  sn      sp      shold   vss  npn13G2 Nx=1
xsholdna  sp      sn      shold   vss  npn13G2 Nx=1
xsholdnb  sp      sn      shold   vss  npn13G2 Nx=1
xsholdnc  sp      sn      shold   vss  npn13G2 Nx=1
xsholdnd  sp      sn      shold   vss  npn13G2 Nx=1

xstail    stail   vss     vss     rppd w=4u l=6.4u

*-------------------------------------------------------------------------------
* Emitter followers
*-------------------------------------------------------------------------------
xfipa     vdd     mp      fip     vss  npn13G2 Nx=1           ; Nx=1 x4 for matching, 1.2 mA, fT 195 GHz a unit (device table, tt)
xfipb     vdd     mp      fip     vss  npn13G2 Nx=1
xfipc     vdd     mp      fip     vss  npn13G2 Nx=1
xfipd     vdd     mp      fip     vss  npn13G2 Nx=1
xfina     vdd     mn      fin     vss  npn13G2 Nx=1
xfinb     vdd     mn      fin     vss  npn13G2 Nx=1
xfinc     vdd     mn      fin     vss  npn13G2 Nx=1
xfind     vdd     mn      fin     vss  npn13G2 Nx=1
xfqpa     vdd     sp      fqp     vss  npn13G2 Nx=1
xfqpb     vdd     sp      fqp     vss  npn13G2 Nx=1
xfqpc     vdd     sp      fqp     vss  npn13G2 Nx=1
xfqpd     vdd     sp      fqp     vss  npn13G2 Nx=1
xfqna     vdd     sn      fqn     vss  npn13G2 Nx=1
xfqnb     vdd     sn      fqn     vss  npn13G2 Nx=1
xfqnc     vdd     sn      fqn     vss  npn13G2 Nx=1
xfqnd     vdd     sn      fqn     vss  npn13G2 Nx=1

* Resistor pull-downs, because a current source here would see 1.7 V at
* 2.7 V and 85 C. They return through the foot switch of tacrx_ctrl, which
* opens in power-down.
xpullip   fip     foot    vss     rppd w=2u l=9.5u            ; 1.27 kohm, 1.2 mA at tt
xpullin   fin     foot    vss     rppd w=2u l=9.5u
xpullqp   fqp     foot    vss     rppd w=2u l=9.5u
xpullqn   fqn     foot    vss     rppd w=2u l=9.5u

*-------------------------------------------------------------------------------
* Quad base coupling and bias
*-------------------------------------------------------------------------------
xcoupip   fip     lip     cap_cmim w=20u l=20u                ; 600 fF, 0.12 V per side at the quad bases
xcoupin   fin     lin     cap_cmim w=20u l=20u
xcoupqp   fqp     lqp     cap_cmim w=20u l=20u
xcoupqn   fqn     lqn     cap_cmim w=20u l=20u

xbiasip   vq      lip     vss     rppd w=1u l=7.4u            ; 2 kohm, corner far below the LO
xbiasin   vq      lin     vss     rppd w=1u l=7.4u
xbiasqp   vq      lqp     vss     rppd w=1u l=7.4u
xbiasqn   vq      lqn     vss     rppd w=1u l=7.4u

*-------------------------------------------------------------------------------
* I quad
*-------------------------------------------------------------------------------
xiapa     bbip    lip     ip      vss  npn13G2 Nx=1           ; Nx=1 x8 for offset, 0.14 mA each when on, fT 120 GHz (device table, tt)
xiapb     bbip    lip     ip      vss  npn13G2 Nx=1
xiapc     bbip    lip     ip      vss  npn13G2 Nx=1
xiapd     bbip    lip     ip      vss  npn13G2 Nx=1
xiape     bbip    lip     ip      vss  npn13G2 Nx=1
xiapf     bbip    lip     ip      vss  npn13G2 Nx=1
xiapg     bbip    lip     ip      vss  npn13G2 Nx=1
xiaph     bbip    lip     ip      vss  npn13G2 Nx=1
xiana     bbin    lin     ip      vss  npn13G2 Nx=1
xianb     bbin    lin     ip      vss  npn13G2 Nx=1
xianc     bbin    lin     ip      vss  npn13G2 Nx=1
xiand     bbin    lin     ip      vss  npn13G2 Nx=1
xiane     bbin    lin     ip      vss  npn13G2 Nx=1
xianf     bbin    lin     ip      vss  npn13G2 Nx=1
xiang     bbin    lin     ip      vss  npn13G2 Nx=1
xianh     bbin    lin     ip      vss  npn13G2 Nx=1
xibpa     bbip    lin     in      vss  npn13G2 Nx=1
xibpb     bbip    lin     in      vss  npn13G2 Nx=1
xibpc     bbip    lin     in      vss  npn13G2 Nx=1
xibpd     bbip    lin     in      vss  npn13G2 Nx=1
xibpe     bbip    lin     in      vss  npn13G2 Nx=1
xibpf     bbip    lin     in      vss  npn13G2 Nx=1
xibpg     bbip    lin     in      vss  npn13G2 Nx=1
xibph     bbip    lin     in      vss  npn13G2 Nx=1
xibna     bbin    lip     in      vss  npn13G2 Nx=1
xibnb     bbin    lip     in      vss  npn13G2 Nx=1
xibnc     bbin    lip     in      vss  npn13G2 Nx=1
xibnd     bbin    lip     in      vss  npn13G2 Nx=1
xibne     bbin    lip     in      vss  npn13G2 Nx=1
xibnf     bbin    lip     in      vss  npn13G2 Nx=1
xibng     bbin    lip     in      vss  npn13G2 Nx=1
xibnh     bbin    lip     in      vss  npn13G2 Nx=1

*-------------------------------------------------------------------------------
* Q quad
*-------------------------------------------------------------------------------
xqapa     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqapb     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqapc     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqapd     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqape     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqapf     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqapg     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqaph     bbqp    lqp     qp      vss  npn13G2 Nx=1
xqana     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqanb     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqanc     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqand     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqane     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqanf     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqang     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqanh     bbqn    lqn     qp      vss  npn13G2 Nx=1
xqbpa     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbpb     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbpc     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbpd     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbpe     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbpf     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbpg     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbph     bbqp    lqn     qn      vss  npn13G2 Nx=1
xqbna     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbnb     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbnc     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbnd     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbne     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbnf     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbng     bbqn    lqp     qn      vss  npn13G2 Nx=1
xqbnh     bbqn    lqp     qn      vss  npn13G2 Nx=1

.ends tacrx_core
