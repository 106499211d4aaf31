impulse: one DAC packet into resonator1, delay_unit output clock by clock
.include $ROOT/spice/mim_arrays.spice
.include $ROOT/spice/delay_sum.spice
.include $ROOT/spice/delay_unit.spice
.include $ROOT/spice/resonator1.spice

* Two copies of resonator1 with their own dac: bit = 1 in clock 30 only, against bit = 0 throughout.
* Their difference is the response to one packet of -3/8 x 1.0 V = -0.375 V, expected 0, 0, +1, 0, -1
* (scaled by -0.375 V) in clocks 30 to 34, read at the end of each ph1. The packet waits for clock 30
* because the common mode takes about 1 us to settle from the operating point.

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}
vrefp_src vrefp 0 1.15
vrefn_src vrefn 0 0.65
vcm_src vcms 0 0.9
rvcm vcms vcm 100
iref_src vdda iref 20u
vinp_src vinp 0 0.9
vinn_src vinn 0 0.9

vclk clks 0 pulse(0 {vddd} 0 200p 200p 24.8n 50n)
rclk clks clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen
xbias iref vbn vbnc vbp vbpc vdda 0 bias

* bit changes mid-ph2, as the comparator's does
vbita bitas 0 pwl(0 0 1487.5n 0 1487.7n {vddd} 1537.5n {vddd} 1537.7n 0)
vbitab bitabs 0 pwl(0 {vddd} 1487.5n {vddd} 1487.7n 0 1537.5n 0 1537.7n {vddd})
rbita bitas bita 100
rbitab bitabs bitab 100
vbitb bitbs 0 0
vbitbb bitbbs 0 {vddd}
rbitb bitbs bitb 100
rbitbb bitbbs bitbb 100

xdaca bita bitab ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1a dn1a dp2a dn2a vdda 0 vddd 0 dac
xdacb bitb bitbb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1b dn1b dp2b dn2b vdda 0 vddd 0 dac
xload2pa vcm dp2a mim_r2_3
xload2na vcm dn2a mim_r2_3
xload2pb vcm dp2b mim_r2_3
xload2nb vcm dn2b mim_r2_3

xresa vinp vinn dp1a dn1a outpa outna vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbnc vbp vbpc vdda 0 vddd 0 resonator1
xresb vinp vinn dp1b dn1b outpb outnb vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbnc vbp vbpc vdda 0 vddd 0 resonator1

* resonator2 input branch as the load of each resonator1 output
xload1pa vcm outpa mim_r2_4
xload1na vcm outna mim_r2_4
xload1pb vcm outpb mim_r2_4
xload1nb vcm outnb mim_r2_4

.save v(outpa) v(outna) v(outpb) v(outnb)
.control
tran 1n 1760n
let packet = (v(outpa) - v(outna) - v(outpb) + v(outnb)) / (-0.375)
meas tran r0 find packet at=1522n
meas tran r1 find packet at=1572n
meas tran r2 find packet at=1622n
meas tran r3 find packet at=1672n
meas tran r4 find packet at=1722n
let shape = vector(5)
let shape[0] = r0
let shape[1] = r1
let shape[2] = r2
let shape[3] = r3
let shape[4] = r4
let expected = vector(5)*0
let expected[2] = 1
let expected[4] = -1
let impulse_err_pct = 100*vecmax(abs(shape - expected))
echo "impulse_r0 = $&r0"
echo "impulse_r1 = $&r1"
echo "impulse_r2 = $&r2"
echo "impulse_r3 = $&r3"
echo "impulse_r4 = $&r4"
echo "impulse_err_pct = $&impulse_err_pct"
.endc
.end
