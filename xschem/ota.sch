v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M4 W=544 L=1 nf=68 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=foldn}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
T {68 x 8/1, 340 uA: half the tail plus the cascode branch, at the bias density} 90 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M5 W=544 L=1 nf=68 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l7 lab=foldp}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M6 W=144 L=0.4 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=foldn}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=vdda}
T {144/0.4 keeps the fold node light, and any shorter leaves M7 under 100 mV at ss_cold with +-0.28 V out} 90 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M7 W=144 L=0.4 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l13 lab=foldp}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -600 0 0 {name=M1 W=200 L=0.35 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l20 lab=vssa}
T {LVT 200/0.35 in weak inversion: the tail keeps over 100 mV at ss_cold, and a wider pair loads the fold and settles slower} 1490 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=M2 W=200 L=0.35 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M3 W=70 L=1 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l28 lab=vssa}
T {350 uA at the bias density, 5 uA per um at L=1: the tail current sets the ss_hot settling} 1490 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M8 W=33 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l31 lab=sinkn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l32 lab=vssa}
T {33/0.5, 5 uA per um like the bias cascode} 90 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M9 W=33 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l35 lab=sinkp}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M10 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 lab=sinkn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 lab=vssa}
T {75 uA from vbn, in 2 um fingers like the bias cell's M1 so that the sinks follow it over temperature} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M11 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 lab=sinkp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 720 0 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M12 W=18 L=1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l45 lab=sinkn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=cmfb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l48 lab=vssa}
T {90 uA steered by the common-mode feedback, 2 um fingers as M10} 90 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M13 W=18 L=1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l49 lab=sinkp}
C {devices/lab_pin.sym} 680 200 0 0 {name=l50 lab=cmfb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 50 0 0 {name=R1 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 20 0 1 {name=l57 lab=platep}
C {devices/lab_pin.sym} 1100 80 0 1 {name=l58 lab=outp}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l59 lab=vssa}
T {1.0 to 1.4 kOhm: puts a zero near the open-loop unity gain, so the capacitors can stay small} 1170 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 200 0 0 {name=R2 L=20 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l60 lab=platen}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l62 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 50 0 0 {name=C1 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 20 0 1 {name=l53 lab=platep}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l54 lab=outn}
T {0.45 pF across the outputs in two halves, each behind its resistor: 66 degrees at ff_cold, -40 C, 1.62 V with 0.5 pF, and a larger capacitor slows the ss_hot transfer} 1470 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C2 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l55 lab=platen}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l56 lab=outp}
T {Folded cascode for resonator1, 1.2 mW at tt} -400 -720 0 0 0.35 0.35 {}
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
