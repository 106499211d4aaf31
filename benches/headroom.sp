headroom: resonator1's OTA held at +-0.28 V per side, drain-source margin above Vdsat of each tail and cascode

* 20 uA reference from a pmos mirror on vdda, as the pin sees it
vdd vdda 0 {vdd}
xq1 refgate refgate vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xq2 iref refgate vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
iq refgate 0 20u
xbias iref vbn vbnc vbp vbpc vdda 0 bias

* The two servos stand in for the loop and the switched-capacitor feedback, which are idle at DC:
* one sets the input so that the outputs sit 0.28 V either side of vcm, the other the common mode.
xdut inp inn outp outn cmfb vbn vbnc vbp vbpc vdda 0 ota
cl1p outp 0 0.5p
cl1n outn 0 0.5p
ediff inp inn vol='0.56 - (v(outp) - v(outn))'
vcmin inn 0 0.9
ecm cmfb 0 vol='v(vbn) + 30*((v(outp)+v(outn))/2 - 0.9)'

.control
op
let worst = 10000
let margin = 1000*(v(xdut.foldn) - v(xdut.tail) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "M1 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.foldp) - v(xdut.tail) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "M2 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.tail) - 0 - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M3 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(vdda) - v(xdut.foldn) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
echo "M4 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(vdda) - v(xdut.foldp) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
echo "M5 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.foldn) - v(outn) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
echo "M6 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.foldp) - v(outp) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
echo "M7 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(outn) - v(xdut.sinkn) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M8 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(outp) - v(xdut.sinkp) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M9 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.sinkn) - 0 - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M10 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.sinkp) - 0 - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M11 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.sinkn) - 0 - abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M12 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let margin = 1000*(v(xdut.sinkp) - 0 - abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8[vdsat]))
echo "M13 margin $&margin mV"
if margin lt worst
  let worst = margin
end
let vout = v(outp) - v(outn)
echo "output $&vout V"
let margin_mv = worst
echo "margin_mv = $&margin_mv"
.endc
.end
