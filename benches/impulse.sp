impulse: one DAC packet into each resonator, delay_unit output clock by clock
.include $ROOT/spice/mim_arrays.spice
.include $ROOT/spice/delay_sum.spice
.include $ROOT/spice/delay_unit.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* Two copies of each resonator on their own dac: bit = 1 in clock 30 only, against bit = 0 throughout.
* Their difference is the response to one packet, -3/8 x 1.0 V = -0.375 V into resonator1 and
* +1/4 x 1.0 V = +0.25 V into resonator2, expected 0, 0, +1, 0, -1 (scaled by the packet) in clocks
* 30 to 34, read at the end of each ph1. The packet waits for clock 30 because the common mode takes
* about 1 us to settle from the operating point.

* Each copy has its own clock generator, boosters, bias and vcm divider, as one modulator has, so
* that the phase lines, the boosted lines, vcm and the bias carry the load of one resonator1 and one
* resonator2. With both copies on one set, the boosted lines carried twice their load, rose about
* 0.2 V less, and at ss with low capacitors at -40 C were still creeping up in clock 29 (impulse
* loading note).
.subckt impulse_copy vinps vinns clk iref vrefps vrefns bits bitbs outp outn r2p r2n vdda vddd
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
rinp vinps vinp 50
rinn vinns vinn 50
rbit bits bit 100
rbitb bitbs bitb 100
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen
xbias iref vbn vbnc vbp vbpc vdda 0 bias
xvcm vrefp vrefn vcm 0 vcm_divider
xbst1 ph1 bph1 bph2 vcm vddd 0 booster
xbst2 ph2 bph2 bph1 vcm vddd 0 booster
xbst1e ph1e bph1e bph2e vcm vddd 0 booster
xbst2e ph2e bph2e bph1e vcm vddd 0 booster
xdac bit bitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda 0 vddd 0 dac
xres vinp vinn dp1 dn1 outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 vddd 0 resonator1
* resonator2's input branch as the load of each resonator1 output
xload1p vcm outp mim_r2_4
xload1n vcm outn mim_r2_4
* resonator2 on the same dac plates, its input branch sampling vcm, with the comparator on delay_sum
xres2 vcm vcm dp2 dn2 qp qn r2p r2n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 resonator2
xcmp qp qn latch latchb dec decb vbn vdda 0 vddd 0 comparator
* wire estimates, as in the modulator
cwph1 ph1 0 50f
cwph1b ph1b 0 50f
cwph2 ph2 0 50f
cwph2b ph2b 0 50f
cwbph1 bph1 0 100f
cwbph1e bph1e 0 100f
cwbph2 bph2 0 100f
cwbph2e bph2e 0 100f
cwqp qp 0 30f
cwqn qn 0 30f
cdec dec 0 20f
.ends

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}
vrefp_src vrefps 0 1.15
vrefn_src vrefns 0 0.65
vinp_src vinps 0 0.9
vinn_src vinns 0 0.9
iref_srca vdda irefa 20u
iref_srcb vdda irefb 20u

vclk clks 0 pulse(0 {vddd} 0 200p 200p 24.8n 50n)
rclk clks clk 50

* bit changes mid-ph2, as the comparator's does
vbita bitas 0 pwl(0 0 1487.5n 0 1487.7n {vddd} 1537.5n {vddd} 1537.7n 0)
vbitab bitabs 0 pwl(0 {vddd} 1487.5n {vddd} 1487.7n 0 1537.5n 0 1537.7n {vddd})
vbitb bitbs 0 0
vbitbb bitbbs 0 {vddd}

xa vinps vinns clk irefa vrefps vrefns bitas bitabs outpa outna r2pa r2na vdda vddd impulse_copy
xb vinps vinns clk irefb vrefps vrefns bitbs bitbbs outpb outnb r2pb r2nb vdda vddd impulse_copy

.save v(outpa) v(outna) v(outpb) v(outnb) v(r2pa) v(r2na) v(r2pb) v(r2nb) v(xa.vcm) v(xb.vcm)
.control
tran 1n 1760n
let diff1 = v(outpa) - v(outna) - v(outpb) + v(outnb)
let diff2 = v(r2pa) - v(r2na) - v(r2pb) + v(r2nb)

* copy difference at the end of ph1, clocks 22 to 34
let d1 = vector(13)
let d2 = vector(13)
let k = 0
while k < 13
  let tk = 1122e-9 + k*50e-9
  unlet apart1 apart2
  meas tran apart1 find diff1 at=$&tk
  meas tran apart2 find diff2 at=$&tk
  let d1[k] = apart1
  let d2[k] = apart2
  let k = k + 1
end

* Under mismatch the two copies rest at different offsets and ring apart at fs/4 from the operating
* point, by up to a few hundred mV in resonator2. That ring fades and turns slowly, so each reading
* has the rest difference taken off, extrapolated on a straight line from the same phase one and two
* periods earlier. A plain one-period subtraction left over 1 % in resonator2.
let shape1 = vector(5)
let shape2 = vector(5)
let k = 0
while k < 5
  let shape1[k] = (d1[k+8] - 2*d1[k+4] + d1[k]) / (-0.375)
  let shape2[k] = (d2[k+8] - 2*d2[k+4] + d2[k]) / 0.25
  let k = k + 1
end
let rest1 = 1000*d1[7]
let rest2 = 1000*d2[7]
echo "copies apart at rest in clock 29: resonator1 $&rest1 mV, resonator2 $&rest2 mV"

let expected = vector(5)*0
let expected[2] = 1
let expected[4] = -1
let err1 = 100*vecmax(abs(shape1 - expected))
let err2 = 100*vecmax(abs(shape2 - expected))
let impulse_err_pct = err1
if err2 gt err1
  let impulse_err_pct = err2
end
let impulse_r0 = shape1[0]
let impulse_r1 = shape1[1]
let impulse_r2 = shape1[2]
let impulse_r3 = shape1[3]
let impulse_r4 = shape1[4]
let impulse2_r0 = shape2[0]
let impulse2_r1 = shape2[1]
let impulse2_r2 = shape2[2]
let impulse2_r3 = shape2[3]
let impulse2_r4 = shape2[4]
echo "impulse_r0 = $&impulse_r0"
echo "impulse_r1 = $&impulse_r1"
echo "impulse_r2 = $&impulse_r2"
echo "impulse_r3 = $&impulse_r3"
echo "impulse_r4 = $&impulse_r4"
echo "impulse2_r0 = $&impulse2_r0"
echo "impulse2_r1 = $&impulse2_r1"
echo "impulse2_r2 = $&impulse2_r2"
echo "impulse2_r3 = $&impulse2_r3"
echo "impulse2_r4 = $&impulse2_r4"
echo "impulse2_err_pct = $&err2"
echo "impulse_err_pct = $&impulse_err_pct"
.endc
.end
