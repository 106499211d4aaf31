* modulator: the analog core of the macro, both resonators, comparator, DAC, bias, clock generator, vcm divider

.subckt modulator vinp vinn clk iref vrefp vrefn bit vdda vssa vddd vssd

* clocks
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd vssd clockgen

* bias
xbias iref vbn vbnc vbp vbpc vdda vssa bias

* vcm: midpoint of the references, 10 uA, 10 pF of MIM
xrvcm1 vrefp vcm vssa sky130_fd_pr__res_high_po_0p35 L=27
xrvcm2 vcm vrefn vssa sky130_fd_pr__res_high_po_0p35 L=27
xcvcm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=35 L=35
xcvcm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=35 L=35
xcvcm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=35 L=35
xcvcm4 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* loop
xres1 vinp vinn dp1 dn1 r1p r1n vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbnc vbp vbpc vdda vssa vddd vssd resonator1
xres2 r1p r1n dp2 dn2 qp qn r2p r2n vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbnc vbp vbpc vdda vssa resonator2
xcmp qp qn latch latchb bit bitb vbn vdda vssa vddd vssd comparator
xdac bit bitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda vssa vddd vssd dac

* wire estimates
cwqp qp vssa 30f
cwqn qn vssa 30f
cwbit bit vssd 20f
.ends
