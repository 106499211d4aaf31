chain: whole modulator on transistors, -6 dBFS at 5.078125 MHz, 1024 clocks after warm-up
.include $ROOT/spice/mim_arrays.spice
.include $ROOT/spice/delay_sum.spice
.include $ROOT/spice/delay_unit.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/modulator.spice

* tone: -6 dBFS is 0.25 V peak differential; start phase fixed at 37 degrees
.param fin=5.078125e6 amp=0.125 phase=37
* 76 warm-up clocks; samples 5 ns into ph1 of each of the next 1024 clocks
.param warm=3.805u stop=54.955u
.csparam warm={warm} stop={stop} vddv={vdd} vdddv={vddd}

* supplies and references
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}
vrefp_src vrefps 0 1.15
vrefn_src vrefns 0 0.65
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
iref_src vdda iref 20u

* 20 MHz clock and IF through 50 ohm
vclk clks 0 pulse(0 {vddd} 0 200p 200p 24.8n 50n)
rclk clks clk 50
vinp_src vinps 0 sin(0.9 {amp} {fin} 0 0 {phase})
vinn_src vinns 0 sin(0.9 {-amp} {fin} 0 0 {phase})
rinp vinps vinp 50
rinn vinns vinn 50

xdut vinp vinn clk iref vrefp vrefn bit vdda 0 vddd 0 modulator
cbitpin bit 0 50f

* A looser truncation tolerance halves the time points. In a 15-clock comparison power agreed to
* 0.02 %; the full record with the default tolerance did not finish within 70 minutes.
.option trtol=20

.save v(bit) i(vdda_src) i(vddd_src) i(vrefp_src) i(vrefn_src)
.control
tran 50n $&stop $&warm
meas tran ia avg i(vdda_src) from=$&warm to=$&stop
meas tran id avg i(vddd_src) from=$&warm to=$&stop
meas tran irp avg i(vrefp_src) from=$&warm to=$&stop
meas tran irn avg i(vrefn_src) from=$&warm to=$&stop
let power_mw = -1e3*(ia*vddv + id*vdddv + irp*1.15 + irn*0.65)
echo "power_mw = $&power_mw"

* one sample a clock, where bit is steady
linearize v(bit)
let level = v(bit) gt vdddv/2
wrdata bits.txt level
.endc
.end
