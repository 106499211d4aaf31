* Comparator offset and hysteresis from two slow input ramps

xcmp inp inn latch latchb bit bitb vbn vdda 0 vddd 0 comparator

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* vbn as the bias generator makes it: a W=2 L=1 diode at 10 uA
vbias vbias 0 {vdd}
ibias vbias vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input ramps around 0.9 V, 0.5 mV a clock: -40 mV up to +40 mV over clocks 10 to 170, held for
* 10 clocks, then back down to -40 mV over clocks 180 to 340. Both ramps start 2 ns into a clock,
* which puts every latch edge of either ramp on the same grid (0.25 mV plus a whole number of
* 0.5 mV steps), so the flip points differ only by real hysteresis.
vinp srcp 0 pwl(0 0.88 502n 0.88 8502n 0.92 9002n 0.92 17002n 0.88)
vinn srcn 0 pwl(0 0.92 502n 0.92 8502n 0.88 9002n 0.88 17002n 0.92)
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

* With the default chgtol, ngspice can stop with a too-small timestep at a clock
* edge after a quiet stretch. A tighter charge tolerance avoids it.
.option chgtol=1e-16

.save v(srcp) v(srcn) v(bit) v(vddd)
.control
tran 50p 17050n
let th = vecmax(v(vddd)) / 2
let vin = v(srcp) - v(srcn)

* Each decision is read 18 ns after its latch edge and set against the source at that edge. The
* source is used because kickback moves the input pins at the edge itself.
let up_at = 0
let down_at = 0
let last = -1
let n = 5
while n < 341
  let tlatch = n*50e-9 + 27e-9
  let tread = tlatch + 18e-9
  unlet vedge bitread
  meas tran vedge find vin at=$&tlatch
  meas tran bitread find v(bit) at=$&tread
  let decision = 0
  if bitread gt th
    let decision = 1
  end
  if n lt 176
    if last eq 0
      if decision eq 1
        if up_at eq 0
          let up_at = n
          let up_mv = 1000*(vedge + vprev)/2
        end
      end
    end
  else
    if last eq 1
      if decision eq 0
        if down_at eq 0
          let down_at = n
          let down_mv = 1000*(vedge + vprev)/2
        end
      end
    end
  end
  if n eq 175
    let last = -1
  else
    let last = decision
  end
  let vprev = vedge
  let n = n + 1
end

* the flip points lie halfway between the last decision one way and the first the other way
if up_at gt 0
  if down_at gt 0
    let offset_mv = (up_mv + down_mv)/2
    let hysteresis_mv = up_mv - down_mv
    echo "flip on the rising ramp at $&up_mv mV, on the falling ramp at $&down_mv mV"
    echo "offset_mv = $&offset_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
  else
    echo "no flip on the falling ramp"
  end
else
  echo "no flip on the rising ramp"
end
.endc
.end
