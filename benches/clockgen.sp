* Clock generator into 1.5 pF phase lines

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen

* 20 MHz master clock through 100 ohm, 150 ps edges
vclk clksrc 0 pulse(0 {vddd} 2n 150p 150p 24.85n 50n)
rclk clksrc clk 100
vddd vddd 0 {vddd}

* switch gates of the full chain
cph1 ph1 0 1.5p
cph1b ph1b 0 1.5p
cph1e ph1e 0 1.5p
cph1eb ph1eb 0 1.5p
cph2 ph2 0 1.5p
cph2b ph2b 0 1.5p
cph2e ph2e 0 1.5p
cph2eb ph2eb 0 1.5p

* the comparator loads latch and latchb, on its own supplies
xcmp inp inn latch latchb bit bitb vbn vdda 0 vdddc 0 comparator
vdda vdda 0 {vdd}
vdddc vdddc 0 {vddd}
ibias vdda vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vinp srcp 0 0.9005
vinn srcn 0 0.8995
rsp srcp inp 2k
rsn srcn inn 2k
cinp inp 0 0.7p
cinn inn 0 0.7p

* With the default chgtol, ngspice can stop with a too-small timestep at a clock
* edge after a quiet stretch. A tighter charge tolerance avoids it.
.option chgtol=1e-16

.control
tran 20p 130n 60n
let th = vecmax(v(vddd)) / 2

* each late phase falling against the other phase rising
meas tran f1 when v(ph1)=$&th fall=1 td=70n
meas tran r2e when v(ph2e)=$&th rise=1 td=70n
meas tran r2 when v(ph2)=$&th rise=1 td=70n
meas tran f2 when v(ph2)=$&th fall=1 td=95n
meas tran r1e when v(ph1e)=$&th rise=1 td=95n
meas tran r1 when v(ph1)=$&th rise=1 td=95n
meas tran f1e when v(ph1e)=$&th fall=1 td=70n
meas tran f2e when v(ph2e)=$&th fall=1 td=95n

let gaps = vector(4)
let gaps[0] = r2e - f1
let gaps[1] = r2 - f1
let gaps[2] = r1e - f2
let gaps[3] = r1 - f2
let nonoverlap_min = vecmin(gaps) * 1e9
let nonoverlap_max = vecmax(gaps) * 1e9
echo "nonoverlap_min_ns = $&nonoverlap_min"
echo "nonoverlap_max_ns = $&nonoverlap_max"

let leads = vector(2)
let leads[0] = f1 - f1e
let leads[1] = f2 - f2e
let early_lead_min = vecmin(leads) * 1e9
echo "early_lead_min_ns = $&early_lead_min"

let window = (f2 - r2) * 1e9
echo "window_ns = $&window"

* complements against their true phases, both edges
meas tran b1r when v(ph1b)=$&th rise=1 td=70n
meas tran b1f when v(ph1b)=$&th fall=1 td=95n
meas tran b1er when v(ph1eb)=$&th rise=1 td=70n
meas tran b1ef when v(ph1eb)=$&th fall=1 td=95n
meas tran b2f when v(ph2b)=$&th fall=1 td=70n
meas tran b2r when v(ph2b)=$&th rise=1 td=95n
meas tran b2ef when v(ph2eb)=$&th fall=1 td=70n
meas tran b2er when v(ph2eb)=$&th rise=1 td=95n
let skews = vector(8)
let skews[0] = abs(b1r - f1)
let skews[1] = abs(b1f - r1)
let skews[2] = abs(b1er - f1e)
let skews[3] = abs(b1ef - r1e)
let skews[4] = abs(b2f - r2)
let skews[5] = abs(b2r - f2)
let skews[6] = abs(b2ef - r2e)
let skews[7] = abs(b2er - f2e)
let complement_skew = vecmax(skews) * 1e9
echo "complement_skew_ns = $&complement_skew"

* generator supply over one period
meas tran iavg avg i(vddd) from=60n to=110n
let clockgen_power = -iavg * vecmax(v(vddd)) * 1e6
echo "clockgen_power_uw = $&clockgen_power"
.endc
.end
