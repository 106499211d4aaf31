v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M4 W=130 L=0.75 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=foldn}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
T {13 x 10/0.75, 120 uA at tt: L=0.75 puts less drain capacitance on the fold than L=1} 90 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M5 W=130 L=0.75 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l7 lab=foldp}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M6 W=44 L=0.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=foldn}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=vdda}
T {44/0.4: its gate capacitance sets the fold pole, and M7 keeps 105 mV at ss_cold} 90 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M7 W=44 L=0.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l13 lab=foldp}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -600 0 0 {name=M1 W=96 L=0.25 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l20 lab=vssa}
T {LVT 96/0.25 in weak inversion for gm, and any narrower leaves the tail under 100 mV at ss_cold} 1490 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=M2 W=96 L=0.25 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M3 W=28 L=1 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l28 lab=vssa}
T {140 uA at the bias density, 5 uA per um at L=1: the tail current sets ph1 settling at ss_hot} 1490 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M8 W=10 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l31 lab=sinkn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l32 lab=vssa}
T {10/0.5, 5 uA per um like the bias cascode} 90 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M9 W=10 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l35 lab=sinkp}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M10 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 lab=sinkn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 lab=vssa}
T {20 uA from vbn} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M11 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 lab=sinkp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 720 0 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M12 W=6 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l45 lab=sinkn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=cmfb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l48 lab=vssa}
T {30 uA steered by the common-mode feedback} 90 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M13 W=6 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l49 lab=sinkp}
C {devices/lab_pin.sym} 680 200 0 0 {name=l50 lab=cmfb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 lab=vssa}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l53 lab=foldp}
C {devices/lab_pin.sym} 0 430 0 1 {name=l54 lab=vssa}
T {wire estimate} 70 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 400 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 370 0 1 {name=l55 lab=foldn}
C {devices/lab_pin.sym} 300 430 0 1 {name=l56 lab=vssa}
T {wire estimate} 370 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 400 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 600 430 0 1 {name=l58 lab=vssa}
T {wire estimate} 670 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 400 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 370 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 900 430 0 1 {name=l60 lab=vssa}
T {wire estimate} 970 390 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 400 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l62 lab=vssa}
T {wire estimate} 1270 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 50 0 0 {name=C6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 20 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l64 lab=outn}
T {two 5.5 um squares across the outputs: 60.6 deg at -40 C and 1.62 V with 0.5 pF, and more would slow the ss_hot transfer} 1470 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l66 lab=outp}
T {Folded cascode for resonator2, 0.43 mW at tt} -400 -720 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=vbnc}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=vbpc}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=vssa}
