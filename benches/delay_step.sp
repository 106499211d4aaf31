delay_step: step response of the four delay cells in their resonators, ph2 transfer and ph1 hold
.include $ROOT/spice/mim_arrays.spice
.include $ROOT/spice/delay_sum.spice
.include $ROOT/spice/delay_unit.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* Both resonators with the comparator on resonator2's delay_sum, so every cell drives its real load.
* The common mode takes about 1 us to settle from the operating point, so the steps wait for clock 30.
* Clock 30 carries a full-scale input sample and a DAC packet into both resonators, and the ring then
* swings every cell by 0.1 to 0.75 V differential in clocks 30 to 33.
* Clocks 36 to 40 carry three more packets that bring both rings back to rest. Clocks 42 to 47 then
* swing resonator2's cells from rest to about +55, -75 and +110 mV, so each later step crosses zero
* from a held value of the other sign. Each output then ends between 0.8 and 0.95 V, where a
* transmission gate in series with c2 is weakest at ss_cold. The inputs come from the loop's
* difference equations. A step that stops short of zero from the same side passes its final value
* on the way, because c2 starts each ph2 empty, and would read as overshoot. The ring's last steps
* in clocks 41 and 42 do that, so the transfers are judged in clocks 30 to 33 and 43 to 47.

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

* input through 50 ohm, differential volts in ph1 of each clock: -0.5 in clocks 30, 36 and 38,
* +0.5 in 40, then 0.375, -0.375, -0.25, 0.5, -0.25 and 0.5 in clocks 42 to 47. With bit high the
* DAC packet into resonator1 is -3/8 of 0.5 V, so -0.5 V adds to it and +0.5 V cancels it.
vinp_src vinps 0 pwl(0 0.9 1500n 0.9 1500.2n 0.65 1526.2n 0.65 1526.4n 0.9 1800n 0.9 1800.2n 0.65 1826.2n 0.65
+ 1826.4n 0.9 1900n 0.9 1900.2n 0.65 1926.2n 0.65 1926.4n 0.9 2000n 0.9 2000.2n 1.15 2026.2n 1.15
+ 2026.4n 0.9 2100n 0.9 2100.2n 1.0875 2126.2n 1.0875 2126.4n 0.9 2150n 0.9 2150.2n 0.7125 2176.2n 0.7125
+ 2176.4n 0.9 2200n 0.9 2200.2n 0.775 2226.2n 0.775 2226.4n 0.9 2250n 0.9 2250.2n 1.15 2276.2n 1.15
+ 2276.4n 0.9 2300n 0.9 2300.2n 0.775 2326.2n 0.775 2326.4n 0.9 2350n 0.9 2350.2n 1.15 2376.2n 1.15
+ 2376.4n 0.9)
vinn_src vinns 0 pwl(0 0.9 1500n 0.9 1500.2n 1.15 1526.2n 1.15 1526.4n 0.9 1800n 0.9 1800.2n 1.15 1826.2n 1.15
+ 1826.4n 0.9 1900n 0.9 1900.2n 1.15 1926.2n 1.15 1926.4n 0.9 2000n 0.9 2000.2n 0.65 2026.2n 0.65
+ 2026.4n 0.9 2100n 0.9 2100.2n 0.7125 2126.2n 0.7125 2126.4n 0.9 2150n 0.9 2150.2n 1.0875 2176.2n 1.0875
+ 2176.4n 0.9 2200n 0.9 2200.2n 1.025 2226.2n 1.025 2226.4n 0.9 2250n 0.9 2250.2n 0.65 2276.2n 0.65
+ 2276.4n 0.9 2300n 0.9 2300.2n 1.025 2326.2n 1.025 2326.4n 0.9 2350n 0.9 2350.2n 0.65 2376.2n 0.65
+ 2376.4n 0.9)
rinp vinps vinp 50
rinn vinns vinn 50

* DAC: bit and bitb both low leave the plates at vcm, so clocks 0 to 29 carry no packet. A constant
* bit would drive both undamped resonators from the start and clip resonator2 before clock 30.
* Packets: bit in clocks 30, 36, 40, 45 and 47, bitb in clocks 38, 42 and 44.
vbit bits 0 pwl(0 0 1487.5n 0 1487.7n {vddd} 1537.5n {vddd} 1537.7n 0 1787.5n 0 1787.7n {vddd} 1837.5n {vddd}
+ 1837.7n 0 1987.5n 0 1987.7n {vddd} 2037.5n {vddd} 2037.7n 0 2237.5n 0 2237.7n {vddd} 2287.5n {vddd}
+ 2287.7n 0 2337.5n 0 2337.7n {vddd} 2387.5n {vddd} 2387.7n 0)
vbitb bitbs 0 pwl(0 0 1887.5n 0 1887.7n {vddd} 1937.5n {vddd} 1937.7n 0 2087.5n 0 2087.7n {vddd} 2137.5n {vddd}
+ 2137.7n 0 2187.5n 0 2187.7n {vddd} 2237.5n {vddd} 2237.7n 0)
rbit bits dbit 100
rbitb bitbs dbitb 100
xdac dbit dbitb ph1 ph1b ph2 ph2b vrefp vrefn vcm dp1 dn1 dp2 dn2 vdda 0 vddd 0 dac

xres1 vinp vinn dp1 dn1 r1p r1n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 vddd 0 resonator1
xres2 r1p r1n dp2 dn2 qp qn r2p r2n vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda 0 resonator2
xcmp qp qn latch latchb bit bitb vbn vdda 0 vddd 0 comparator
cbit bit 0 50f

* common-mode kick once the common mode has settled and before the packet: 100 fF from each output
* of every cell, stepped by 0.3 V at 1257 ns, in ph1 of clock 25 and clear of its edges at every corner
.param tkick=1257n
vkick kick 0 pwl(0 0 {tkick} 0 {tkick+0.2n} 0.3)
ck1p kick xres1.sump 100f
ck1n kick xres1.sumn 100f
ck2p kick r1p 100f
ck2n kick r1n 100f
ck3p kick qp 100f
ck3n kick qn 100f
ck4p kick r2p 100f
ck4n kick r2n 100f

.csparam half={vddd/2}
.csparam tkick={tkick}
.save v(ph1) v(ph1e) v(ph2) v(ph2e) v(vinp) v(vinn) v(dp1) v(dn1) v(dp2) v(dn2)
.save v(vcm) v(xres1.sump) v(xres1.sumn) v(r1p) v(r1n) v(qp) v(qn) v(r2p) v(r2n)
.control
tran 0.1n 2430n
let cell1 = v(xres1.sump) - v(xres1.sumn)
let cell2 = v(r1p) - v(r1n)
let cell3 = v(qp) - v(qn)
let cell4 = v(r2p) - v(r2n)
let cm1 = (v(xres1.sump) + v(xres1.sumn))/2
let cm2 = (v(r1p) + v(r1n))/2
let cm3 = (v(qp) + v(qn))/2
let cm4 = (v(r2p) + v(r2n))/2
let vin = v(vinp) - v(vinn)
let vdac1 = v(dp1) - v(dn1)
let vdac2 = v(dp2) - v(dn2)

* Offset of each cell at rest, held at the end of ph1 and averaged over clocks 26 to 29 while input
* and DAC are idle. Four clocks cancel any ring left at fs/4.
let worst_off = 0
let c = 1
while c < 5
  let total = 0
  let k = 27
  while k < 31
    unlet tr vr
    meas tran tr when v(ph1e)=$&half fall=$&k
    let trd = tr - 0.05e-9
    meas tran vr find cell$&c at=$&trd
    let total = total + vr
    let k = k + 1
  end
  let off = 1000*total/4
  echo "cell $&c offset at rest $&off mV"
  if abs(off) gt worst_off
    let worst_off = abs(off)
  end
  let c = c + 1
end

* clocks 30 to 33 and 43 to 47: ph2 transfer, then the ph1 hold of the next clock. Clocks 34 to 42
* only bring the rings back to rest, and their last steps head toward zero from the same side.
let worst_dm = 0
let worst_e2 = 0
let worst_e1 = 0
let n = 30
while n < 48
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
  unlet a1 a2 a3 a4 ain ad1 ad2
  meas tran a1 find cell1 at=$&tb0
  meas tran a2 find cell2 at=$&tb0
  meas tran a3 find cell3 at=$&tb0
  meas tran a4 find cell4 at=$&tb0
  meas tran ain find vin at=$&tb0
  meas tran ad1 find vdac1 at=$&tb0
  meas tran ad2 find vdac2 at=$&tb0
  let ideal = vector(4)
  let ideal[0] = -a2 + 0.375*ain + 0.375*ad1
  let ideal[1] = a1
  let ideal[2] = -a4 + a2/3 + 0.25*ad2
  let ideal[3] = a3
  let start = vector(4)
  let start[0] = a1
  let start[1] = a2
  let start[2] = a3
  let start[3] = a4

  let c = 1
  while c < 5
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
      let over1 = (hi1 - lo1 + abs(hi1 + lo1 - 2*e1))/(2*abs(step))
      let err2 = abs(e2 - ideal[ci])/abs(step)
      let err1 = abs(e1 - e2)/abs(step)
      if over2 gt worst_dm
        let worst_dm = over2
      end
      if err2 gt worst_e2
        let worst_e2 = err2
      end
      if err1 gt worst_e1
        let worst_e1 = err1
      end
      let o2 = 100*over2
      let o1 = 100*over1
      let s2 = 100*err2
      let s1 = 100*err1
      echo "cell $&c clock $&n: step $&step V, ph2 overshoot $&o2 %, ph2 error $&s2 %, ph1 excursion $&o1 %, ph1 error $&s1 %"
    end
    let c = c + 1
  end
  let n = n + 1
  if n eq 34
    let n = 43
  end
end

* Rest offset of each cell's common mode against vcm
let worst_cmoff = 0
meas tran vcmrest find v(vcm) at=1798n
let c = 1
while c < 5
  unlet cmrest
  meas tran cmrest find cm$&c at=1798n
  let cmf = 1000*(cmrest - vcmrest)
  if abs(cmf) gt worst_cmoff
    let worst_cmoff = abs(cmf)
  end
  echo "cell $&c common mode offset from vcm $&cmf mV"
  let c = c + 1
end
let dm_overshoot_pct = 100*worst_dm
let settle_err_ph2_pct = 100*worst_e2
let settle_err_ph1_pct = 100*worst_e1
* vcm where it counts: at the end of each phase of clocks 28 to 35, after the switches settle
let vcm_err_mv = 0
let n = 28
while n < 36
  let tend1 = n*50e-9 + 24e-9
  let tend2 = n*50e-9 + 49e-9
  unlet v1 v2
  meas tran v1 find v(vcm) at=$&tend1
  meas tran v2 find v(vcm) at=$&tend2
  if 1000*abs(v1 - 0.9) gt vcm_err_mv
    let vcm_err_mv = 1000*abs(v1 - 0.9)
  end
  if 1000*abs(v2 - 0.9) gt vcm_err_mv
    let vcm_err_mv = 1000*abs(v2 - 0.9)
  end
  let n = n + 1
end
let cm_offset_mv = worst_cmoff
echo "dm_overshoot_pct = $&dm_overshoot_pct"
echo "cm_offset_mv = $&cm_offset_mv"
echo "cell_offset_mv = $&worst_off"
echo "vcm_err_mv = $&vcm_err_mv"
echo "settle_err_ph2_pct = $&settle_err_ph2_pct"
echo "settle_err_ph1_pct = $&settle_err_ph1_pct"

* common-mode kick, against the clock before
linearize cm1 cm2 cm3 cm4
set ncells = 4
source $ROOT/benches/common_mode_kick.ctl
let cm_overshoot_pct = 100*vecmax(cmo)
echo "cm_overshoot_pct = $&cm_overshoot_pct"
.endc
.end
