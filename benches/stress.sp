* Device voltages of the IF input switches and the boosters: clocked levels, overload and power-up
.include $ROOT/spice/mim_arrays.spice

* Run 0 brings both supplies up in 1 us and then clocks the input through its levels. Run 1 ramps
* vdda first and vddd 20 us later, run 2 the other way round. Run 0 ramps rather than starting at the
* operating point, because a floating booster line has no defined level there.
.param order=0
.param steady={order == 0 ? 1 : 0}
.param tvdda={order == 2 ? 20u : 0}
.param tvddd={order == 1 ? 20u : 0}
.param rise={order == 0 ? 1u : 10u}

* supplies, with the references ramping with vdda
vdda_src vdda 0 pwl(0 0 {tvdda + 1n} 0 {tvdda + rise} {vdd})
vddd_src vddd 0 pwl(0 0 {tvddd + 1n} 0 {tvddd + rise} {vddd})
vrefp_src vrefps 0 pwl(0 0 {tvdda + 1n} 0 {tvdda + rise} 1.15)
vrefn_src vrefns 0 pwl(0 0 {tvdda + 1n} 0 {tvdda + rise} 0.65)
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10
xvcm vrefp vrefn vcm 0 vcm_divider

* 20 MHz clock through 50 ohm, its high level following vddd as from a driver on the same rail
vclkunit clkunit 0 pulse(0 1 2n 200p 200p 24.8n 50n)
bclk clks 0 v = v(vddd) * v(clkunit)
rclk clks clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch latchb vddd 0 clockgen

* rest of the macro on the plain lines: switch gates and wire
cph1 ph1 0 300f
cph1b ph1b 0 1.2p
cph2 ph2 0 300f
cph2b ph2b 0 1.2p
cph1e ph1e 0 50f
cph1eb ph1eb 0 50f
cph2e ph2e 0 50f
cph2eb ph2eb 0 50f
clatch latch 0 50f
clatchb latchb 0 50f

* IF through 50 ohm. In run 0 each side holds 1.15 V, 0.65 V, 1.275 V and 0.525 V for four clocks each,
* then carries a 1.5 FS tone. At power-up the tone runs from the start.
.param tlevels=1.5u
.param ttone={steady * (tlevels + 800n)}
vifcm ifcm 0 0.9
vstepp ifsp ifcm pwl(0 0 {tlevels} 0 {tlevels + 1n} {steady * 0.25} {tlevels + 200n} {steady * 0.25}
+ {tlevels + 201n} {-steady * 0.25} {tlevels + 400n} {-steady * 0.25} {tlevels + 401n} {steady * 0.375}
+ {tlevels + 600n} {steady * 0.375} {tlevels + 601n} {-steady * 0.375} {tlevels + 800n} {-steady * 0.375}
+ {tlevels + 801n} 0)
vstepn ifsn ifcm pwl(0 0 {tlevels} 0 {tlevels + 1n} {-steady * 0.25} {tlevels + 200n} {-steady * 0.25}
+ {tlevels + 201n} {steady * 0.25} {tlevels + 400n} {steady * 0.25} {tlevels + 401n} {-steady * 0.375}
+ {tlevels + 600n} {-steady * 0.375} {tlevels + 601n} {steady * 0.375} {tlevels + 800n} {steady * 0.375}
+ {tlevels + 801n} 0)
vtonep ifp ifsp sin(0 0.375 5.078125meg {ttone})
vtonen ifn ifsn sin(0 -0.375 5.078125meg {ttone})
rifp ifp inp 50
rifn ifn inn 50

* input branch of delay_sum_r1
xswp inp outp ph1 ph1b vddd 0 input_switch
xswn inn outn ph1 ph1b vddd 0 input_switch
xshort outp outn ph2 ph2b vdda 0 tgate_r1
xcp vcm outp mim_r1_3
xcn vcm outn mim_r1_3

* boosters, each held at vcm by its partner, with the switches and wire of the modulator's lines
xbst1 ph1 bph1 bph2 vcm vddd 0 booster
xbst2 ph2 bph2 bph1 vcm vddd 0 booster
xbst1e ph1e bph1e bph2e vcm vddd 0 booster
xbst2e ph2e bph2e bph1e vcm vddd 0 booster
xload1 bph1 vcm light_line
xload2 bph2 vcm heavy_line
xload1e bph1e vcm heavy_line
xload2e bph2e vcm light_line

.subckt heavy_line line vcm
x1 vcm vcm line 0 bswitch_r1
x2 vcm vcm line 0 bswitch_r1
x3 vcm vcm line 0 bswitch_r1
x4 vcm vcm line 0 bswitch_r1
x5 vcm vcm line 0 bswitch_r1
x6 vcm vcm line 0 bswitch_r1
x7 vcm vcm line 0 bswitch_r1
x8 vcm vcm line 0 bswitch_r1
x9 vcm vcm line 0 bswitch
x10 vcm vcm line 0 bswitch
x11 vcm vcm line 0 bswitch
x12 vcm vcm line 0 bswitch
x13 vcm vcm line 0 bswitch
x14 vcm vcm line 0 bswitch
x15 vcm vcm line 0 bswitch
x16 vcm vcm line 0 bswitch
cwire line 0 100f
.ends

.subckt light_line line vcm
x1 vcm vcm line 0 bswitch_r1
x2 vcm vcm line 0 bswitch_r1
x3 vcm vcm line 0 bswitch_r1
x4 vcm vcm line 0 bswitch_r1
x5 vcm vcm line 0 bswitch
x6 vcm vcm line 0 bswitch
x7 vcm vcm line 0 bswitch
x8 vcm vcm line 0 bswitch
cwire line 0 100f
.ends

.save v(vddd) v(vcm) v(ph1) v(ph1b) v(ph2) v(ph1e) v(ph2e)
.save v(inp) v(inn) v(outp) v(outn) v(bph1) v(bph2) v(bph1e) v(bph2e)
.save v(xswp.gate) v(xswp.top) v(xswp.bottom) v(xswp.ctl)
.save v(xswn.gate) v(xswn.top) v(xswn.bottom) v(xswn.ctl)
.save v(xbst1.inb) v(xbst1.bot) v(xbst2.inb) v(xbst2.bot)
.save v(xbst1e.inb) v(xbst1e.bot) v(xbst2e.inb) v(xbst2e.bot)

* The clock edges settle in a few ps, and with the default truncation tolerance the step that lands
* on an edge's foot rings the line 25 to 70 mV past the rail for one point (clock generator edges note).
.option trtol=1

.control
define span(a, b) vecmax(abs(a - b))
define larger(a, b) (a gt b) * a + (a le b) * b

set switch = ( m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 )
set booster = ( m1 m2 m3 m4 m5 )
foreach d $switch
  let sw_{$d}_vgs_v = 0
  let sw_{$d}_vgd_v = 0
  let sw_{$d}_vds_v = 0
end
foreach d $booster
  let bst_{$d}_vgs_v = 0
  let bst_{$d}_vgd_v = 0
  let bst_{$d}_vds_v = 0
end

let run = 0
while run lt 3
  alterparam order = $&run
  reset
  if run = 0
    tran 20p 4u 0 1n
  else
    tran 20p 32u 0 1n
  end

  * input switches, terminals as drain gate source
  foreach s p n
    let vd = v(vddd)
    let in = v(in{$s})
    let out = v(out{$s})
    let gate = v(xsw{$s}.gate)
    let top = v(xsw{$s}.top)
    let bottom = v(xsw{$s}.bottom)
    let ctl = v(xsw{$s}.ctl)
    let on = v(ph1)
    let onb = v(ph1b)
    let zero = 0 * vd
    * M1 in gate out
    let sw_m1_vgs_v = larger(sw_m1_vgs_v, span(gate, out))
    let sw_m1_vgd_v = larger(sw_m1_vgd_v, span(gate, in))
    let sw_m1_vds_v = larger(sw_m1_vds_v, span(in, out))
    * M2 top gate vddd
    let sw_m2_vgs_v = larger(sw_m2_vgs_v, span(gate, vd))
    let sw_m2_vgd_v = larger(sw_m2_vgd_v, span(gate, top))
    let sw_m2_vds_v = larger(sw_m2_vds_v, span(top, vd))
    * M3 bottom onb vssd
    let sw_m3_vgs_v = larger(sw_m3_vgs_v, span(onb, zero))
    let sw_m3_vgd_v = larger(sw_m3_vgd_v, span(onb, bottom))
    let sw_m3_vds_v = larger(sw_m3_vds_v, span(bottom, zero))
    * M4 in gate bottom
    let sw_m4_vgs_v = larger(sw_m4_vgs_v, span(gate, bottom))
    let sw_m4_vgd_v = larger(sw_m4_vgd_v, span(gate, in))
    let sw_m4_vds_v = larger(sw_m4_vds_v, span(in, bottom))
    * M5 gate ctl top
    let sw_m5_vgs_v = larger(sw_m5_vgs_v, span(ctl, top))
    let sw_m5_vgd_v = larger(sw_m5_vgd_v, span(ctl, gate))
    let sw_m5_vds_v = larger(sw_m5_vds_v, span(gate, top))
    * M6 ctl onb bottom
    let sw_m6_vgs_v = larger(sw_m6_vgs_v, span(onb, bottom))
    let sw_m6_vgd_v = larger(sw_m6_vgd_v, span(onb, ctl))
    let sw_m6_vds_v = larger(sw_m6_vds_v, span(ctl, bottom))
    * M7 ctl gate bottom
    let sw_m7_vgs_v = larger(sw_m7_vgs_v, span(gate, bottom))
    let sw_m7_vgd_v = larger(sw_m7_vgd_v, span(gate, ctl))
    let sw_m7_vds_v = larger(sw_m7_vds_v, span(ctl, bottom))
    * M8 ctl gate top
    let sw_m8_vgs_v = larger(sw_m8_vgs_v, span(gate, top))
    let sw_m8_vgd_v = larger(sw_m8_vgd_v, span(gate, ctl))
    let sw_m8_vds_v = larger(sw_m8_vds_v, span(ctl, top))
    * M9 gate vddd on
    let sw_m9_vgs_v = larger(sw_m9_vgs_v, span(vd, on))
    let sw_m9_vgd_v = larger(sw_m9_vgd_v, span(vd, gate))
    let sw_m9_vds_v = larger(sw_m9_vds_v, span(gate, on))
    * M10 ctl on bottom
    let sw_m10_vgs_v = larger(sw_m10_vgs_v, span(on, bottom))
    let sw_m10_vgd_v = larger(sw_m10_vgd_v, span(on, ctl))
    let sw_m10_vds_v = larger(sw_m10_vds_v, span(ctl, bottom))
  end

  * boosters, inverters
  foreach b 1 2 1e 2e
    let vd = v(vddd)
    let zero = 0 * vd
    let in = v(ph{$b})
    let inb = v(xbst{$b}.inb)
    let bot = v(xbst{$b}.bot)
    * M1 inb in vssd
    let bst_m1_vgs_v = larger(bst_m1_vgs_v, span(in, zero))
    let bst_m1_vgd_v = larger(bst_m1_vgd_v, span(in, inb))
    let bst_m1_vds_v = larger(bst_m1_vds_v, span(inb, zero))
    * M2 inb in vddd
    let bst_m2_vgs_v = larger(bst_m2_vgs_v, span(in, vd))
    let bst_m2_vgd_v = larger(bst_m2_vgd_v, span(in, inb))
    let bst_m2_vds_v = larger(bst_m2_vds_v, span(inb, vd))
    * M3 bot inb vssd
    let bst_m3_vgs_v = larger(bst_m3_vgs_v, span(inb, zero))
    let bst_m3_vgd_v = larger(bst_m3_vgd_v, span(inb, bot))
    let bst_m3_vds_v = larger(bst_m3_vds_v, span(bot, zero))
    * M4 bot inb vddd
    let bst_m4_vgs_v = larger(bst_m4_vgs_v, span(inb, vd))
    let bst_m4_vgd_v = larger(bst_m4_vgd_v, span(inb, bot))
    let bst_m4_vds_v = larger(bst_m4_vds_v, span(bot, vd))
  end

  * boosters, hold device M5 line hold vcm
  let vcm = v(vcm)
  let bst_m5_vgs_v = larger(bst_m5_vgs_v, span(v(bph2), vcm))
  let bst_m5_vgd_v = larger(bst_m5_vgd_v, span(v(bph2), v(bph1)))
  let bst_m5_vds_v = larger(bst_m5_vds_v, span(v(bph1), vcm))
  let bst_m5_vgs_v = larger(bst_m5_vgs_v, span(v(bph1), vcm))
  let bst_m5_vgd_v = larger(bst_m5_vgd_v, span(v(bph1), v(bph2)))
  let bst_m5_vds_v = larger(bst_m5_vds_v, span(v(bph2), vcm))
  let bst_m5_vgs_v = larger(bst_m5_vgs_v, span(v(bph2e), vcm))
  let bst_m5_vgd_v = larger(bst_m5_vgd_v, span(v(bph2e), v(bph1e)))
  let bst_m5_vds_v = larger(bst_m5_vds_v, span(v(bph1e), vcm))
  let bst_m5_vgs_v = larger(bst_m5_vgs_v, span(v(bph1e), vcm))
  let bst_m5_vgd_v = larger(bst_m5_vgd_v, span(v(bph1e), v(bph2e)))
  let bst_m5_vds_v = larger(bst_m5_vds_v, span(v(bph2e), vcm))

  let run = run + 1
end

let vmax_v = 0
foreach d $switch
  foreach kind vgs vgd vds
    let value = sw_{$d}_{$kind}_v
    echo "sw_{$d}_{$kind}_v = $&value"
    let vmax_v = larger(vmax_v, value)
  end
end
foreach d $booster
  foreach kind vgs vgd vds
    let value = bst_{$d}_{$kind}_v
    echo "bst_{$d}_{$kind}_v = $&value"
    let vmax_v = larger(vmax_v, value)
  end
end
echo "vmax_v = $&vmax_v"
.endc
.end
