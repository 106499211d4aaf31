* Clock generator and boosters into the phase-line loads of the modulator
.include $ROOT/spice/mim_arrays.spice
.include $ROOT/spice/delay_sum.spice
.include $ROOT/spice/delay_unit.spice
.include $ROOT/spice/resonator1.spice

* supplies, one for each consumer, for the power split
vddd vddd 0 {vddd}
vdddb vdddb 0 {vddd}
vdddi vdddi 0 {vddd}
vdddl vdddl 0 {vddd}
vdda vdda 0 {vdd}

* references and vcm
vrefp_src vrefps 0 1.15
vrefn_src vrefns 0 0.65
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
xvcm vrefp vrefn vcm 0 vcm_divider

* 20 MHz master clock through 100 ohm, 150 ps edges
vclk clksrc 0 pulse(0 {vddd} 2n 150p 150p 24.85n 50n)
rclk clksrc clk 100
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen

* boosters, each held at vcm by its partner
xbst1 ph1 bph1 bph2 vcm vdddb 0 booster
xbst2 ph2 bph2 bph1 vcm vdddb 0 booster
xbst1e ph1e bph1e bph2e vcm vdddb 0 booster
xbst2e ph2e bph2e bph1e vcm vdddb 0 booster

* resonator1 as drawn, from its extraction: its switches and the wiring inside it load every phase
* line, the boosted ones and vcm. It is biased by the bias cell, its inputs come through 50 ohm and
* its outputs carry resonator2's input branch, so its cells run at their working common mode before
* the measured clocks.
iref_src vdda iref 20u
xbias1 iref rbn rbnc rbp rbpc vdda 0 bias
vinp_src vinps 0 0.9
vinn_src vinns 0 0.9
rinp vinps vinp 50
rinn vinns vinn 50
xres1 vinp vinn dp1 dn1 r1p r1n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e rbn rbnc rbp rbpc vdda 0 vdddi 0 resonator1
xload1p vcm r1p mim_r2_4
xload1n vcm r1n mim_r2_4

* the rest of the boosted lines' load, resonator2's switches with source and drain at vcm, and wire
.subckt heavy_line line vcm
x1 vcm vcm line 0 bswitch
x2 vcm vcm line 0 bswitch
x3 vcm vcm line 0 bswitch
x4 vcm vcm line 0 bswitch
x5 vcm vcm line 0 bswitch
x6 vcm vcm line 0 bswitch
x7 vcm vcm line 0 bswitch
x8 vcm vcm line 0 bswitch
cwire line 0 100f
.ends

.subckt light_line line vcm
x1 vcm vcm line 0 bswitch
x2 vcm vcm line 0 bswitch
x3 vcm vcm line 0 bswitch
x4 vcm vcm line 0 bswitch
cwire line 0 100f
.ends

xload1e bph1e vcm heavy_line
xload2 bph2 vcm heavy_line
xload2e bph2e vcm light_line
xload1 bph1 vcm light_line

* resonator2's transmission gates of the sampling phase: ring sampling, c3 to the output
.subckt sampling_gates on onb vcm vdda
x1 vcm vcm on onb vdda 0 tgate
x2 vcm vcm on onb vdda 0 tgate
x3 vcm vcm on onb vdda 0 tgate
x4 vcm vcm on onb vdda 0 tgate
x5 vcm vcm on onb vdda 0 tgate
x6 vcm vcm on onb vdda 0 tgate
x7 vcm vcm on onb vdda 0 tgate
x8 vcm vcm on onb vdda 0 tgate
.ends

* resonator2's transmission gates of the transfer phase: branch shorts, c2 to the output
.subckt transfer_gates on onb vcm vdda
x1 vcm vcm on onb vdda 0 tgate_c2
x2 vcm vcm on onb vdda 0 tgate_c2
x3 vcm vcm on onb vdda 0 tgate_c2
x4 vcm vcm on onb vdda 0 tgate_c2
x5 vcm vcm on onb vdda 0 tgate
x6 vcm vcm on onb vdda 0 tgate
x7 vcm vcm on onb vdda 0 tgate
.ends

xgates1 ph1 ph1b vcm vdda sampling_gates
xgates2 ph2 ph2b vcm vdda transfer_gates

* common-mode feedback of resonator2's two cells
vbn vbn 0 0.6
xcmfb3 vcm vcm vbn vcm vbn ph1 ph1b ph2 ph2b vdda 0 cmfb
xcmfb4 vcm vcm vbn vcm vbn ph1 ph1b ph2 ph2b vdda 0 cmfb

* dac with its plates, bit changing mid-ph2 every clock
vbit bits 0 pulse(0 {vddd} 91n 200p 200p 49.8n 100n)
vbitb bitbs 0 pulse({vddd} 0 91n 200p 200p 49.8n 100n)
rbit bits bit 100
rbitb bitbs bitb 100
xdac bit bitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda 0 vdddl 0 dac
xplate2p vcm dp2 mim_r2_3
xplate2n vcm dn2 mim_r2_3

* wire on the plain lines
cwph1 ph1 0 50f
cwph1b ph1b 0 50f
cwph1e ph1e 0 50f
cwph1eb ph1eb 0 50f
cwph2 ph2 0 50f
cwph2b ph2b 0 50f
cwph2e ph2e 0 50f
cwph2eb ph2eb 0 50f

* the comparator loads latch and latchb, on its own supplies
xcmp inp inn latch latchb cbit cbitb vbnc vdda 0 vdddc 0 comparator
vdddc vdddc 0 {vddd}
ibias vdda vbnc 10u
xbias vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcinp srcp 0 0.9005
vcinn srcn 0 0.8995
rsp srcp inp 2k
rsn srcn inn 2k
cinp inp 0 0.7p
cinn inn 0 0.7p

* Threshold replicas, off the lines. Their common gate ramps through the recorded run, and each switch
* type, with both terminals 10 mV either side of 0.9 V, gives the gate voltage at which it keeps 1 % of
* its on conductance. Half the difference of the two terminal currents cancels the gate's displacement
* current.
vrg rg 0 pwl(0 -0.2 1100n -0.2 1210n 2.8)
vrsb rsb 0 0.89
vrdb rdb 0 0.91
vrsn rsn 0 0.89
vrdn rdn 0 0.91
vrsp rsp 0 0.89
vrdp rdp 0 0.91
xrepb rdb rsb rg 0 bswitch_r1
xrepn rdn rsn rg vdda vdda 0 tgate_r1
xrepp rdp rsp 0 rg vdda 0 tgate_r1

* Start the boosted lines where they run, with ph2 high at the operating point. From 0 V their
* holds would draw about 5 pC from vcm, which the divider takes several hundred ns to restore.
.ic v(bph1)=0.9 v(bph1e)=0.9 v(bph2)={0.9+0.8*vddd} v(bph2e)={0.9+0.8*vddd}

* With the default chgtol, ngspice can stop with a too-small timestep at a clock
* edge after a quiet stretch. A tighter charge tolerance avoids it.
.option chgtol=1e-16

.save v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
.save v(bph1) v(bph1e) v(bph2) v(bph2e) v(vcm) v(xres1.xsum_xinswp_gate)
.save v(vddd) v(rg) i(vddd) i(vdddb) i(vdddi) i(vdddl)
.save i(vrsb) i(vrdb) i(vrsn) i(vrdn) i(vrsp) i(vrdp)

.control
* 20 clocks for resonator1's common mode to settle from the operating point, then two measured clocks
tran 20p 1210n 1100n
let th = vecmax(v(vddd)) / 2
let vdd_d = vecmax(v(vddd))

* plain lines at half supply: end of ph1 at 1178 ns, end of ph2 at 1203 ns
meas tran f1 when v(ph1)=$&th fall=1 td=1170n
meas tran r2e when v(ph2e)=$&th rise=1 td=1170n
meas tran r2 when v(ph2)=$&th rise=1 td=1170n
meas tran f2 when v(ph2)=$&th fall=1 td=1195n
meas tran r1e when v(ph1e)=$&th rise=1 td=1195n
meas tran r1 when v(ph1)=$&th rise=1 td=1195n
meas tran f1e when v(ph1e)=$&th fall=1 td=1170n
meas tran f2e when v(ph2e)=$&th fall=1 td=1195n

let gaps = vector(4)
let gaps[0] = r2e - f1
let gaps[1] = r2 - f1
let gaps[2] = r1e - f2
let gaps[3] = r1 - f2
let nonoverlap_min = vecmin(gaps) * 1e9
let nonoverlap_max = vecmax(gaps) * 1e9
echo "nonoverlap_min_ns = $&nonoverlap_min"
echo "nonoverlap_max_ns = $&nonoverlap_max"

let window = (f2 - r2) * 1e9
echo "window_ns = $&window"

* complements against their true phases, both edges
meas tran b1r when v(ph1b)=$&th rise=1 td=1170n
meas tran b1f when v(ph1b)=$&th fall=1 td=1195n
meas tran b1er when v(ph1eb)=$&th rise=1 td=1170n
meas tran b1ef when v(ph1eb)=$&th fall=1 td=1195n
meas tran b2f when v(ph2b)=$&th fall=1 td=1170n
meas tran b2r when v(ph2b)=$&th rise=1 td=1195n
meas tran b2ef when v(ph2eb)=$&th fall=1 td=1170n
meas tran b2er when v(ph2eb)=$&th rise=1 td=1195n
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

* boosted levels: high over the last two phases, low late in the partner's phase
meas tran hi1a min v(bph1) from=1108n to=1126n
meas tran hi1b min v(bph1) from=1158n to=1176n
meas tran hi1ea min v(bph1e) from=1108n to=1126n
meas tran hi1eb min v(bph1e) from=1158n to=1176n
meas tran hi2a min v(bph2) from=1133n to=1151n
meas tran hi2b min v(bph2) from=1183n to=1201n
meas tran hi2ea min v(bph2e) from=1133n to=1151n
meas tran hi2eb min v(bph2e) from=1183n to=1201n
* the input switch's gate (xsum_xinswp_gate, as resonator1's extraction names it) from 8 ns into ph1
meas tran hiina min v(xres1.xsum_xinswp_gate) from=1114n to=1126n
meas tran hiinb min v(xres1.xsum_xinswp_gate) from=1164n to=1176n
meas tran lo1 max v(bph1) from=1183n to=1201n
meas tran lo1e max v(bph1e) from=1183n to=1201n
meas tran lo2 max v(bph2) from=1158n to=1176n
meas tran lo2e max v(bph2e) from=1158n to=1176n
meas tran vcm_avg avg v(vcm) from=1150n to=1200n
let ph1_line_high = hi1a
if hi1b < hi1a
  let ph1_line_high = hi1b
end
let ph1e_line_high = hi1ea
if hi1eb < hi1ea
  let ph1e_line_high = hi1eb
end
let ph2_line_high = hi2a
if hi2b < hi2a
  let ph2_line_high = hi2b
end
let ph2e_line_high = hi2ea
if hi2eb < hi2ea
  let ph2e_line_high = hi2eb
end
echo "ph1_line_high_v = $&ph1_line_high"
echo "ph1e_line_high_v = $&ph1e_line_high"
echo "ph2_line_high_v = $&ph2_line_high"
echo "ph2e_line_high_v = $&ph2e_line_high"
echo "ph1_line_low_v = $&lo1"
echo "ph1e_line_low_v = $&lo1e"
echo "ph2_line_low_v = $&lo2"
echo "ph2e_line_low_v = $&lo2e"
echo "vcm_v = $&vcm_avg"
let input_gate_high = hiina
if hiinb < hiina
  let input_gate_high = hiinb
end
echo "input_gate_high_v = $&input_gate_high"
* time from ph1 crossing half supply to the input switch's gate reaching 90 % of its level late in ph1
meas tran gin_late find v(xres1.xsum_xinswp_gate) at=1126n
let gin_on_level = 0.9 * gin_late
meas tran p1rise when v(ph1)=$&th rise=1 td=1100n
meas tran gin_on when v(xres1.xsum_xinswp_gate)=$&gin_on_level rise=1 td=1100n
let input_gate_on = (gin_on - p1rise) * 1e9
echo "input_gate_on_ns = $&input_gate_on"

* up within 5 % of the swing after in rises, down within 5 % after in falls
let up1 = hi1b - 0.05 * (hi1b - lo1)
let up1e = hi1eb - 0.05 * (hi1eb - lo1e)
let up2 = hi2b - 0.05 * (hi2b - lo2)
let up2e = hi2eb - 0.05 * (hi2eb - lo2e)
let dn1 = lo1 + 0.05 * (hi1b - lo1)
let dn1e = lo1e + 0.05 * (hi1eb - lo1e)
let dn2 = lo2 + 0.05 * (hi2b - lo2)
let dn2e = lo2e + 0.05 * (hi2eb - lo2e)
meas tran u1 when v(bph1)=$&up1 rise=1 td=1195n
meas tran u1e when v(bph1e)=$&up1e rise=1 td=1195n
meas tran u2 when v(bph2)=$&up2 rise=1 td=1170n
meas tran u2e when v(bph2e)=$&up2e rise=1 td=1170n
meas tran d1 when v(bph1)=$&dn1 fall=1 td=1170n
meas tran d1e when v(bph1e)=$&dn1e fall=1 td=1170n
meas tran d2 when v(bph2)=$&dn2 fall=1 td=1195n
meas tran d2e when v(bph2e)=$&dn2e fall=1 td=1195n
let ups = vector(4)
let ups[0] = u1 - r1
let ups[1] = u1e - r1e
let ups[2] = u2 - r2
let ups[3] = u2e - r2e
let downs = vector(4)
let downs[0] = d1 - f1
let downs[1] = d1e - f1e
let downs[2] = d2 - f2
let downs[3] = d2e - f2e
let line_up_max = vecmax(ups) * 1e9
let line_down_max = vecmax(downs) * 1e9
echo "line_up_max_ns = $&line_up_max"
echo "line_down_max_ns = $&line_down_max"

* supply over one period
meas tran ig avg i(vddd) from=1150n to=1200n
meas tran ib avg i(vdddb) from=1150n to=1200n
meas tran ii avg i(vdddi) from=1150n to=1200n
meas tran il avg i(vdddl) from=1150n to=1200n
let clockgen_power = -ig * vdd_d * 1e6
let booster_power = -ib * vdd_d * 1e6
let bootstrap_power = -ii * vdd_d * 1e6
let dac_logic_power = -il * vdd_d * 1e6
let power = clockgen_power + booster_power + bootstrap_power + dac_logic_power
echo "clockgen_power_uw = $&clockgen_power"
echo "booster_power_uw = $&booster_power"
echo "bootstrap_power_uw = $&bootstrap_power"
echo "dac_logic_power_uw = $&dac_logic_power"
echo "power_uw = $&power"

* replica thresholds
let gb = (i(vrsb) - i(vrdb)) / 0.04
let gn = (i(vrsn) - i(vrdn)) / 0.04
let gp = (i(vrsp) - i(vrdp)) / 0.04
meas tran tg1 when v(rg)=$&ph1_line_high
meas tran tg1e when v(rg)=$&ph1e_line_high
meas tran tg2 when v(rg)=$&ph2_line_high
meas tran tg2e when v(rg)=$&ph2e_line_high
meas tran tgn when v(rg)=$&vdd_d
meas tran tgp when v(rg)=0
meas tran gb1 find gb at=$&tg1
meas tran gb1e find gb at=$&tg1e
meas tran gb2 find gb at=$&tg2
meas tran gb2e find gb at=$&tg2e
meas tran gn_on find gn at=$&tgn
meas tran gp_on find gp at=$&tgp
let gb1_off = gb1 / 100
let gb1e_off = gb1e / 100
let gb2_off = gb2 / 100
let gb2e_off = gb2e / 100
let gn_off = gn_on / 100
let gp_off = gp_on / 100
meas tran tt1 when gb=$&gb1_off rise=1
meas tran tt1e when gb=$&gb1e_off rise=1
meas tran tt2 when gb=$&gb2_off rise=1
meas tran tt2e when gb=$&gb2e_off rise=1
meas tran ttn when gn=$&gn_off rise=1
meas tran ttp when gp=$&gp_off fall=1
meas tran vt1 find v(rg) at=$&tt1
meas tran vt1e find v(rg) at=$&tt1e
meas tran vt2 find v(rg) at=$&tt2
meas tran vt2e find v(rg) at=$&tt2e
meas tran vtn find v(rg) at=$&ttn
meas tran vtp find v(rg) at=$&ttp
echo "boost_switch_off_v = $&vt1e"
echo "nmos_off_v = $&vtn"
echo "pmos_off_v = $&vtp"

* switch thresholds at the end of ph1: ph1e's switches open, then the late ones
meas tran o1e when v(bph1e)=$&vt1e fall=1 td=1170n
meas tran o1 when v(bph1)=$&vt1 fall=1 td=1170n
meas tran o1n when v(ph1)=$&vtn fall=1 td=1170n
meas tran o1p when v(ph1b)=$&vtp rise=1 td=1170n
* and at the end of ph2
meas tran o2e when v(bph2e)=$&vt2e fall=1 td=1195n
meas tran o2 when v(bph2)=$&vt2 fall=1 td=1195n
meas tran o2n when v(ph2)=$&vtn fall=1 td=1195n
meas tran o2p when v(ph2b)=$&vtp rise=1 td=1195n
* the next phase's switches closing
meas tran c2e when v(bph2e)=$&vt2e rise=1 td=1170n
meas tran c2 when v(bph2)=$&vt2 rise=1 td=1170n
meas tran c2n when v(ph2)=$&vtn rise=1 td=1170n
meas tran c2p when v(ph2b)=$&vtp fall=1 td=1170n
meas tran c1e when v(bph1e)=$&vt1e rise=1 td=1195n
meas tran c1 when v(bph1)=$&vt1 rise=1 td=1195n
meas tran c1n when v(ph1)=$&vtn rise=1 td=1195n
meas tran c1p when v(ph1b)=$&vtp fall=1 td=1195n

let late1 = vector(3)
let late1[0] = o1
let late1[1] = o1n
let late1[2] = o1p
let late2 = vector(3)
let late2[0] = o2
let late2[1] = o2n
let late2[2] = o2p
let lead_ph1 = (vecmin(late1) - o1e) * 1e9
let lead_ph2 = (vecmin(late2) - o2e) * 1e9
let leads = vector(2)
let leads[0] = lead_ph1
let leads[1] = lead_ph2
let early_lead_min = vecmin(leads)
echo "lead_ph1_ns = $&lead_ph1"
echo "lead_ph2_ns = $&lead_ph2"
echo "early_lead_min_ns = $&early_lead_min"

let closing2 = vector(4)
let closing2[0] = c2e
let closing2[1] = c2
let closing2[2] = c2n
let closing2[3] = c2p
let closing1 = vector(4)
let closing1[0] = c1e
let closing1[1] = c1
let closing1[2] = c1n
let closing1[3] = c1p
let gap12 = vecmin(closing2) - vecmax(late1)
let gap21 = vecmin(closing1) - vecmax(late2)
let gaps_switch = vector(2)
let gaps_switch[0] = gap12
let gaps_switch[1] = gap21
let nonoverlap_switch_min = vecmin(gaps_switch) * 1e9
echo "nonoverlap_switch_min_ns = $&nonoverlap_switch_min"
.endc
.end
