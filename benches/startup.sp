Bias start-up with its loads, supply ramp of 10 us, reference with the supply and 20 us late

.param late=0
* late case: the reference steps up 20 us after the supply ramp ends
.param tref={late*30u}
.param rise={10u - late*9.9u}

vdd vdda 0 pwl(0 0 10u {vdd})
xq1 refgate refgate vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xq2 refsource refgate vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
iq refgate 0 pwl(0 0 {tref} 0 {tref+rise} 20u)
viref refsource iref 0
xbias iref vbn vbnc vbp vbpc vdda 0 bias

* loads: both resonators' OTAs with inputs and outputs held at vcm, cmfb at its steady level
vcm cm 0 0.9
xo1 cm cm cm cm vbn vbn vbnc vbp vbpc o1top o1bottom ota
vo1top vdda o1top 0
vo1bottom o1bottom 0 0
xo2 cm cm cm cm vbn vbn vbnc vbp vbpc o2top o2bottom ota
vo2top vdda o2top 0
vo2bottom o2bottom 0 0
xo3 cm cm cm cm vbn vbn vbnc vbp vbpc o3top o3bottom ota_small
vo3top vdda o3top 0
vo3bottom o3bottom 0 0
xo4 cm cm cm cm vbn vbn vbnc vbp vbpc o4top o4bottom ota_small
vo4top vdda o4top 0
vo4bottom o4bottom 0 0
* comparator preamp tail, drain near its working point
xpre preamp vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='0.58' as='0.58' pd='4.58' ps='4.58'
vpre pretop preamp 0
vpredrain pretop 0 0.4

.save i(viref) i(vo1top) i(vo1bottom) i(vo2top) i(vo2bottom) i(vo3top) i(vo3bottom) i(vo4top) i(vo4bottom) i(vpre)
.save @m.xbias.xm15.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm12.msky130_fd_pr__pfet_01v8[id]

.control
let worst = 0
let branch = 0
let cases = 2
let case = 0
while case lt cases
  alterparam late = $&case
  reset
  if case = 0
    let t0 = 10e-6
    let tstop = 30e-6
  else
    let t0 = 30.1e-6
    let tstop = 50e-6
  end
  tran 10n $&tstop

  * currents and their design ratios to iref
  let iref = i(viref)
  let irefend = iref[length(iref)-1]
  let names = 9
  let ratio = vector(9)
  let ratio[0] = 34
  let ratio[1] = 34
  let ratio[2] = 34
  let ratio[3] = 34
  let ratio[4] = 12
  let ratio[5] = 12
  let ratio[6] = 12
  let ratio[7] = 12
  let ratio[8] = 0.5
  let settle = 0
  let dead = 0
  let k = 0
  while k lt 9
    if k = 0
      let ib = i(vo1top)
    end
    if k = 1
      let ib = i(vo1bottom)
    end
    if k = 2
      let ib = i(vo2top)
    end
    if k = 3
      let ib = i(vo2bottom)
    end
    if k = 4
      let ib = i(vo3top)
    end
    if k = 5
      let ib = i(vo3bottom)
    end
    if k = 6
      let ib = i(vo4top)
    end
    if k = 7
      let ib = i(vo4bottom)
    end
    if k = 8
      let ib = i(vpre)
    end
    let ibend = ib[length(ib)-1]
    let expect = irefend*ratio[k]
    if abs(ibend - expect) gt 0.1*abs(expect)
      let dead = 1
    end
    if abs(expect) lt 1e-6
      let dead = 1
    end
    let off = abs(ib - ibend) gt 0.01*abs(ibend)
    let tlast = vecmax(time*off)
    if tlast - t0 gt settle
      let settle = tlast - t0
    end
    let k = k + 1
  end
  if dead = 1
    let settle = tstop - t0
  end
  if settle gt worst
    let worst = settle
  end

  let istart = abs(@m.xbias.xm15.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xm12.msky130_fd_pr__pfet_01v8[id])
  let istartend = istart[length(istart)-1]
  if istartend gt branch
    let branch = istartend
  end
  let case = case + 1
end
let settle_us = worst*1e6
let startup_branch_ua = branch*1e6
echo "settle_us = $&settle_us"
echo "startup_branch_ua = $&startup_branch_ua"
.endc
.end
