trtol: the chain's truncation tolerance against the default, resonator outputs over 100 clocks
.include $ROOT/spice/mim_arrays.spice
.include $ROOT/spice/delay_sum.spice
.include $ROOT/spice/delay_unit.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* The loop is opened at the DAC, whose bits come from an ideal model of the loop for the chain's
* input. A closed loop is chaotic: the two runs part at the first bit that differs, which at tt
* happened in the first clock, and after that their states say nothing about the tolerance.
.include $ROOT/tests/cases/trtol_bits.spice

.param fin=5.078125e6 amp=0.125 phase=37

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}
vrefp_src vrefps 0 1.15
vrefn_src vrefns 0 0.65
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
xvcm vrefp vrefn vcm 0 vcm_divider
iref_src vdda iref 20u

vclk clks 0 pulse(0 {vddd} 0 200p 200p 24.8n 50n)
rclk clks clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen
xbias iref vbn vbnc vbp vbpc vdda 0 bias
xbst1 ph1 bph1 bph2 vcm vddd 0 booster
xbst2 ph2 bph2 bph1 vcm vddd 0 booster
xbst1e ph1e bph1e bph2e vcm vddd 0 booster
xbst2e ph2e bph2e bph1e vcm vddd 0 booster
cwbph1 bph1 0 100f
cwbph1e bph1e 0 100f
cwbph2 bph2 0 100f
cwbph2e bph2e 0 100f

vinp_src vinps 0 sin(0.9 {amp} {fin} 0 0 {phase})
vinn_src vinns 0 sin(0.9 {-amp} {fin} 0 0 {phase})
rinp vinps vinp 50
rinn vinns vinn 50

rbit bits dbit 100
rbitb bitbs dbitb 100
xdac dbit dbitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda 0 vddd 0 dac

xres1 vinp vinn dp1 dn1 r1p r1n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 vddd 0 resonator1
xres2 r1p r1n dp2 dn2 qp qn r2p r2n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 resonator2
xcmp qp qn latch latchb bit bitb vbn vdda 0 vddd 0 comparator
cbit bit 0 50f

.save v(r1p) v(r1n) v(r2p) v(r2n)
.control
* resonator outputs at the end of ph1 of clocks 10 to 109, where the comparator and the next stage sample them
option trtol=20
tran 50n 5.473u 523n
linearize
let res1a = v(r1p) - v(r1n)
let res2a = v(r2p) - v(r2n)
option trtol=7
tran 50n 5.473u 523n
linearize
let res1 = v(r1p) - v(r1n)
let res2 = v(r2p) - v(r2n)

* largest difference in percent of the 0.5 V full scale
let trtol_res1_pct = 100*vecmax(abs(res1 - tran2.res1a))/0.5
let trtol_res2_pct = 100*vecmax(abs(res2 - tran2.res2a))/0.5
let clocks = length(res1)
let peak1 = vecmax(abs(res1))/0.5
let peak2 = vecmax(abs(res2))/0.5
echo "$&clocks samples, resonator peaks $&peak1 and $&peak2 of full scale"
echo "trtol_res1_pct = $&trtol_res1_pct"
echo "trtol_res2_pct = $&trtol_res2_pct"
.endc
.end
