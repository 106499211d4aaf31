resonator1_step: step response of both delay cells of the drawn resonator1, ph2 transfer and ph1 hold

* resonator1 alone with the cells that drive it: clock generator, boosters, vcm divider, bias and
* DAC. Resonator2's input branch is its load. The common mode settles in about 1 us, so the steps
* wait for clock 30, which carries a full-scale input sample and a DAC packet.

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vddd}
vrefp_src vrefps 0 1.15
vrefn_src vrefns 0 0.65
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
xvcm vrefp vrefn vcm 0 vcm_divider
iref_src vdda iref 20u
xbias iref vbn vbnc vbp vbpc vdda 0 bias

* clocks and boosted gate lines
vclk clks 0 pulse(0 {vddd} 0 200p 200p 24.8n 50n)
rclk clks clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen
xbst1 ph1 bph1 bph2 vcm vddd 0 booster
xbst2 ph2 bph2 bph1 vcm vddd 0 booster
xbst1e ph1e bph1e bph2e vcm vddd 0 booster
xbst2e ph2e bph2e bph1e vcm vddd 0 booster
cwbph1 bph1 0 100f
cwbph1e bph1e 0 100f
cwbph2 bph2 0 100f
cwbph2e bph2e 0 100f

* input: -0.5 V differential during ph1 of clock 30, through 50 ohm
* Its sign matches the DAC packet of a 1 bit, so the two add and delay_sum_r1 steps by -0.375 V.
vinp_src vinps 0 pwl(0 0.9 1500n 0.9 1500.2n 0.65 1526.2n 0.65 1526.4n 0.9)
vinn_src vinns 0 pwl(0 0.9 1500n 0.9 1500.2n 1.15 1526.2n 1.15 1526.4n 0.9)
rinp vinps vinp 50
rinn vinns vinn 50

* DAC: bit and bitb both low leave the plates at vcm, so only clock 30 carries a packet
vbit bits 0 pwl(0 0 1487.5n 0 1487.7n {vddd} 1537.5n {vddd} 1537.7n 0)
vbitb bitbs 0 0
rbit bits dbit 100
rbitb bitbs dbitb 100
xdac dbit dbitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda 0 vddd 0 dac

xres1 vinp vinn dp1 dn1 r1p r1n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 vddd 0 resonator1

* resonator2's input capacitors, held at vcm on their far side
xloadp vcm r1p mim_r2_4
xloadn vcm r1n mim_r2_4

* common-mode kick once the common mode has settled and before the packet: 100 fF from each output
* of both cells, stepped by 0.3 V at 1257 ns, in ph1 of clock 25 and clear of its edges at every corner
.param tkick=1257n
vkick kick 0 pwl(0 0 {tkick} 0 {tkick+0.2n} 0.3)
ck1p kick xres1.sump 100f
ck1n kick xres1.sumn 100f
ck2p kick r1p 100f
ck2n kick r1n 100f

.csparam half={vddd/2}
.csparam tkick={tkick}
.save v(ph1) v(ph1e) v(ph2) v(ph2e) v(vinp) v(vinn) v(dp1) v(dn1)
.save v(xres1.sump) v(xres1.sumn) v(r1p) v(r1n)
.control
tran 0.1n 1830n
let cell1 = v(xres1.sump) - v(xres1.sumn)
let cell2 = v(r1p) - v(r1n)
let cm1 = (v(xres1.sump) + v(xres1.sumn))/2
let cm2 = (v(r1p) + v(r1n))/2
let vin = v(vinp) - v(vinn)
let vdac = v(dp1) - v(dn1)

* clocks 30 to 33: ph2 transfer, then the ph1 hold of the next clock
let dm = vector(2)*0
let n = 30
while n < 34
  let r2 = n + 1
  let r1n = n + 2
  unlet t2s t2e t1s t1e t0e
  meas tran t2s when v(ph2)=$&half rise=$&r2
  meas tran t2e when v(ph2e)=$&half fall=$&r1n
  meas tran t1s when v(ph1)=$&half rise=$&r1n
  meas tran t1e when v(ph1e)=$&half fall=$&r1n
  meas tran t0e when v(ph1e)=$&half fall=$&r2
  let tb0 = t0e - 0.05e-9
  let tb2 = t2e - 0.05e-9
  let tb1 = t1e - 0.05e-9

  * inputs held at the end of the sampling phase
  unlet a1 a2 ain ad
  meas tran a1 find cell1 at=$&tb0
  meas tran a2 find cell2 at=$&tb0
  meas tran ain find vin at=$&tb0
  meas tran ad find vdac at=$&tb0
  let ideal = vector(2)
  let ideal[0] = -a2 + 0.375*ain + 0.375*ad
  let ideal[1] = a1
  let start = vector(2)
  let start[0] = a1
  let start[1] = a2

  let c = 1
  while c < 3
    let ci = c - 1
    unlet e2 e1 hi2 lo2 hi1 lo1
    meas tran e2 find cell$&c at=$&tb2
    meas tran e1 find cell$&c at=$&tb1
    meas tran hi2 max cell$&c from=$&t2s to=$&tb2
    meas tran lo2 min cell$&c from=$&t2s to=$&tb2
    meas tran hi1 max cell$&c from=$&t1s to=$&tb1
    meas tran lo1 min cell$&c from=$&t1s to=$&tb1
    let step = ideal[ci] - start[ci]
    if abs(step) gt 0.05
      if step gt 0
        let over2 = (hi2 - e2)/step
      else
        let over2 = (e2 - lo2)/(-step)
      end
      if over2 gt dm[ci]
        let dm[ci] = over2
      end
      let o2 = 100*over2
      let s2 = 100*abs(e2 - ideal[ci])/abs(step)
      let s1 = 100*abs(e1 - e2)/abs(step)
      echo "cell $&c clock $&n: step $&step V, ph2 overshoot $&o2 %, ph2 error $&s2 %, ph1 error $&s1 %"
    end
    let c = c + 1
  end
  let n = n + 1
end

* one figure a cell, delay_sum_r1 first
let c = 0
while c < 2
  let dm_overshoot_pct = 100*dm[c]
  echo "dm_overshoot_pct = $&dm_overshoot_pct"
  let c = c + 1
end

* common-mode kick, against the clock before
linearize cm1 cm2
set ncells = 2
source $ROOT/benches/common_mode_kick.ctl

* one figure a cell, delay_sum_r1 first
let c = 0
while c < 2
  let cm_overshoot_pct = 100*cmo[c]
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
  let c = c + 1
end
.endc
.end
