* modulator: the analog core of the macro, both resonators, comparator, DAC, bias, clock generator, boosters, vcm divider

.subckt modulator vinp vinn clk iref vrefp vrefn bit vdda vssa vddd vssd

* clocks
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd vssd clockgen

* bias
xbias iref vbn vbnc vbp vbpc vdda vssa bias

* vcm
xvcm vrefp vrefn vcm vssa vcm_divider

* boosted lines for the switches at vcm and the virtual grounds, each held at vcm by its partner
xbst1 ph1 bph1 bph2 vcm vddd vssd booster
xbst2 ph2 bph2 bph1 vcm vddd vssd booster
xbst1e ph1e bph1e bph2e vcm vddd vssd booster
xbst2e ph2e bph2e bph1e vcm vddd vssd booster

* loop
xres1 vinp vinn dp1 dn1 r1p r1n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa vddd vssd resonator1
xres2 r1p r1n dp2 dn2 qp qn r2p r2n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa resonator2
xcmp qp qn latch latchb bit bitb vbn vdda vssa vddd vssd comparator
xdac bit bitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda vssa vddd vssd dac

* wire estimates
cwph1 ph1 vssd 50f
cwph1b ph1b vssd 50f
cwph2 ph2 vssd 50f
cwph2b ph2b vssd 50f
cwbph1 bph1 vssd 100f
cwbph1e bph1e vssd 100f
cwbph2 bph2 vssd 100f
cwbph2e bph2e vssd 100f
cwqp qp vssa 30f
cwqn qn vssa 30f
cwbit bit vssd 20f
.ends
