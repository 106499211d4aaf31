* Switch on-resistance

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von gon 0 {vddd}

* transmission gate, held on, 10 uA drawn through it
xtg tga tgb gon 0 vdda 0 tgate
vtg tga 0 0.9
itg tgb 0 10u
xtgr1 tgr1a tgr1b gon 0 vdda 0 tgate_r1
vtgr1 tgr1a 0 0.9
itgr1 tgr1b 0 10u
xtgc2 tgc2a tgc2b gon 0 vdda 0 tgate_c2
vtgc2 tgc2a 0 0.9
itgc2 tgc2b 0 10u

* DAC held in ph1 with bit high: dp1 on vrefn, dn1 on vrefp
xdac gon 0 dph1 dph1b dph2 dph2b refp refn refcm dp1 dn1 dp2 dn2 vdda 0 vddd 0 dac
vdph1 dph1 0 {vddd}
vdph1b dph1b 0 0
vdph2 dph2 0 0
vdph2b dph2b 0 {vddd}
vrefp refp 0 1.15
vrefn refn 0 0.65
vrefcm refcm 0 0.9
idp1 dp1 0 10u
idn1 dn1 0 10u

* bootstrapped input switch, clocked so that its boost capacitor charges. About 100 uA
* flows from out into a resistor returned 0.1 V below the input, so the drop is some 12 mV.
xsw swin swout swon swonb vddd 0 input_switch
vswon swonsrc 0 pulse(0 {vddd} 5n 150p 150p 24.85n 50n)
vswonb swonbsrc 0 pulse({vddd} 0 5n 150p 150p 24.85n 50n)
rswon swonsrc swon 200
rswonb swonbsrc swonb 200
vsw swin 0 0.9
vswret swret 0 0.8
rswret swout swret 1k

* With the default chgtol, ngspice can stop with a too-small timestep at a clock
* edge after a quiet stretch. A tighter charge tolerance avoids it.
.option chgtol=1e-16

.control
op
let vd = v(vddd)
let dac_vrefn_ron = (v(refn) - v(dp1)) / 10u
let dac_vrefp_ron = (v(refp) - v(dn1)) / 10u
echo "dac_vrefn_ron_ohm = $&dac_vrefn_ron"
echo "dac_vrefp_ron_ohm = $&dac_vrefp_ron"

* the same plate in ph2
alter vdph1 dc=0
alter vdph1b dc=$&vd
alter vdph2 dc=$&vd
alter vdph2b dc=0
op
let dac_vcm_ron = (v(refcm) - v(dp1)) / 10u
echo "dac_vcm_ron_ohm = $&dac_vcm_ron"

foreach level 0.65 0.8 0.9 1.15
  alter vtg dc=$level
  alter vtgr1 dc=$level
  alter vtgc2 dc=$level
  op
  let tgate_ron = (v(tga) - v(tgb)) / 10u
  let tgate_r1_ron = (v(tgr1a) - v(tgr1b)) / 10u
  let tgate_c2_ron = (v(tgc2a) - v(tgc2b)) / 10u
  echo "tgate_ron_ohm = $&tgate_ron"
  echo "tgate_r1_ron_ohm = $&tgate_r1_ron"
  echo "tgate_c2_ron_ohm = $&tgate_c2_ron"
end

* Input switch near the end of its third on phase. The default reltol leaves about 1 mV of
* error at these levels, so it is tightened for the transient.
option reltol=1e-5
foreach level 0.65 0.9 1.15
  alter vsw dc=$level
  let ret = $level - 0.1
  alter vswret dc=$&ret
  tran 20p 130n
  let drop = v(swin) - v(swout)
  let back = v(swout) - v(swret)
  meas tran vdrop find drop at=125n
  meas tran vret find back at=125n
  let input_switch_ron = vdrop / (vret / 1k)
  echo "input_switch_ron_ohm = $&input_switch_ron"
end
.endc
.end
