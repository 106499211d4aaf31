* Comparator at 1 mV overdrive

xcmp inp inn latch latchb bit bitb vbn vdda 0 vddd 0 comparator

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* vbn as the bias generator makes it: a W=2 L=1 diode at 10 uA
vbias vbias 0 {vdd}
ibias vbias vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs as a held delay-cell output: 2 kohm and 0.7 pF per side, 1 mV differential
* that flips in mid ph2, then holds from 140 ns so that the last cycles show the kickback
vinp srcp 0 pwl(0 0.9005 40n 0.9005 41n 0.8995 90n 0.8995 91n 0.9005 140n 0.9005 141n 0.8995)
vinn srcn 0 pwl(0 0.8995 40n 0.8995 41n 0.9005 90n 0.9005 91n 0.8995 140n 0.8995 141n 0.9005)
rsp srcp inp 2k
rsn srcn inn 2k
cinp inp 0 0.7p
cinn inn 0 0.7p

* latch as the clock generator drives it: high through ph2, 150 ps edges, 200 ohm
vlat latsrc 0 pulse(0 {vddd} 27n 150p 150p 23.85n 50n)
vlatb latbsrc 0 pulse({vddd} 0 27n 150p 150p 23.85n 50n)
rlat latsrc latch 200
rlatb latbsrc latchb 200

* logic flop and DAC gate inputs
cbit bit 0 20f
cbitb bitb 0 20f

* moving input, as resonator2's delay_sum output in the loop: 150 mV the wrong way until 1.5 ns
* before the latch edge at 127 ns, +1 mV from 0.5 ns before it
xmov movp movn latchm latchmb bitm bitmb vbn vdda 0 vddd 0 comparator
vmovp msrcp 0 pwl(0 0.8995 100n 0.8995 101n 0.8245 125.5n 0.8245 126.5n 0.9005)
vmovn msrcn 0 pwl(0 0.9005 100n 0.9005 101n 0.9755 125.5n 0.9755 126.5n 0.8995)
rmovp msrcp movp 200
rmovn msrcn movn 200
cmovp movp 0 0.7p
cmovn movn 0 0.7p
vlatm latmsrc 0 pulse(0 {vddd} 27n 150p 150p 23.85n 50n)
vlatmb latmbsrc 0 pulse({vddd} 0 27n 150p 150p 23.85n 50n)
rlatm latmsrc latchm 200
rlatmb latmbsrc latchmb 200
cbitm bitm 0 20f
cbitmb bitmb 0 20f

* With the default chgtol, ngspice can stop with a too-small timestep at a clock
* edge after a quiet stretch. A tighter charge tolerance avoids it.
.option chgtol=1e-16

.control
tran 10p 300n
let th = vecmax(v(vddd)) / 2

* decisions at 127 ns (bit rises) and 177 ns (bit falls)
meas tran lat1 when v(latch)=$&th rise=1 td=120n
meas tran dec1 when v(bit)=$&th rise=1 td=120n
meas tran lat2 when v(latch)=$&th rise=1 td=170n
meas tran dec2 when v(bit)=$&th fall=1 td=170n
meas tran latm when v(latchm)=$&th rise=1 td=120n
meas tran decm when v(bitm)=$&th rise=1 td=120n
let decisions = vector(2)
let decisions[0] = dec1 - lat1
let decisions[1] = dec2 - lat2
let moving_decision = (decm - latm) * 1e9
echo "moving_decision_ns = $&moving_decision"
let decision = vecmax(decisions) * 1e9
echo "decision_ns = $&decision"

* input disturbance over two latch cycles with the source held
let devp = abs(v(inp) - v(srcp))
let devn = abs(v(inn) - v(srcn))
meas tran kickp max devp from=200n to=300n
meas tran kickn max devn from=200n to=300n
let kicks = vector(2)
let kicks[0] = kickp
let kicks[1] = kickn
let kickback = vecmax(kicks) * 1e3
echo "kickback_mv = $&kickback"

* both supplies over two periods, one rising and one falling decision
meas tran ida avg i(vdda) from=100n to=200n
meas tran idd avg i(vddd) from=100n to=200n
let comparator_power = -(ida * vecmax(v(vdda)) + idd * vecmax(v(vddd))) * 1e6
echo "comparator_power_uw = $&comparator_power"
.endc
.end
