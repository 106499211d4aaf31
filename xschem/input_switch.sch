v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped IF sampling switch, closed while on is high} -400 -220 0 0 0.3 0.3 {}
T {The gate is pulled down into on itself, which also precharges it as on rises, so no node swings past its neighbours.} -400 -180 0 0 0.3 0.3 {}
T {R_on 86 to 180 ohm over corners, flat within 5 % from 0.65 to 1.15 V} 30 40 0 0 0.20 0.20 {}
T {0.4 pF: gate-source keeps 90 % of vddd} 480 40 0 0 0.20 0.20 {}
T {n-well on top, which never falls far below vddd} 30 280 0 0 0.20 0.20 {}
T {bottom plate down within the opening edge at ss} 490 280 0 0 0.20 0.20 {}
T {puts the input under the capacitor} 30 520 0 0 0.20 0.20 {}
T {passes top to the gate} 490 520 0 0 0.20 0.20 {}
T {PMOS on onb, whose falling edge couples ctl down as the switch closes} 950 520 0 0 0.20 0.20 {}
T {regular Vt: with the gate pulled to on, ctl cannot stay low} 1410 520 0 0 0.20 0.20 {}
T {holds ctl at top through the closing edge, weaker than M6 and M7} 1870 520 0 0 0.20 0.20 {}
T {gate to on, wide so the gate follows on down and vds stays under 1.98 V at ss_cold} 30 760 0 0 0.20 0.20 {}
T {13 fF steadies ctl as the gate edge couples in, though ctl still peaks 2 % over vddd} 490 760 0 0 0.20 0.20 {}
T {wire estimate} 20 1000 0 0 0.20 0.20 {}
T {wire estimate} 480 1000 0 0 0.20 0.20 {}
T {pulls ctl to the bottom plate as on rises, below where M6 alone stops; 15 ns to close at ss_cold without it} 950 760 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=top}
C {devices/lab_pin.sym} 460 30 0 1 {name=l6 lab=bottom}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l7 lab=vddd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 lab=top}
C {devices/lab_pin.sym} -20 240 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} 20 240 0 1 {name=l10 lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 460 240 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 210 0 1 {name=l11 lab=bottom}
C {devices/lab_pin.sym} 480 270 0 1 {name=l12 lab=vssd}
C {devices/lab_pin.sym} 440 240 0 0 {name=l13 lab=onb}
C {devices/lab_pin.sym} 480 240 0 1 {name=l14 lab=vssd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=in}
C {devices/lab_pin.sym} 20 510 0 1 {name=l16 lab=bottom}
C {devices/lab_pin.sym} -20 480 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 20 480 0 1 {name=l18 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 460 480 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l19 lab=top}
C {devices/lab_pin.sym} 480 510 0 1 {name=l20 lab=gate}
C {devices/lab_pin.sym} 440 480 0 0 {name=l21 lab=ctl}
C {devices/lab_pin.sym} 480 480 0 1 {name=l22 lab=top}
C {sky130_fd_pr/pfet_01v8.sym} 920 480 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 450 0 1 {name=l23 lab=ctl}
C {devices/lab_pin.sym} 940 510 0 1 {name=l24 lab=bottom}
C {devices/lab_pin.sym} 900 480 0 0 {name=l25 lab=onb}
C {devices/lab_pin.sym} 940 480 0 1 {name=l26 lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 1380 480 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l27 lab=ctl}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l28 lab=bottom}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l30 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 480 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 450 0 1 {name=l31 lab=top}
C {devices/lab_pin.sym} 1860 510 0 1 {name=l32 lab=ctl}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l33 lab=gate}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l34 lab=top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M9 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l35 lab=gate}
C {devices/lab_pin.sym} 20 750 0 1 {name=l36 lab=on}
C {devices/lab_pin.sym} -20 720 0 0 {name=l37 lab=vddd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l38 lab=vssd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 720 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 690 0 1 {name=l39 lab=ctl}
C {devices/lab_pin.sym} 460 750 0 1 {name=l40 lab=vssd}
C {devices/capa.sym} 0 960 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 930 0 1 {name=l41 lab=gate}
C {devices/lab_pin.sym} 0 990 0 1 {name=l42 lab=vssd}
C {devices/capa.sym} 460 960 0 0 {name=C3 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 930 0 1 {name=l43 lab=bottom}
C {devices/lab_pin.sym} 460 990 0 1 {name=l44 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 920 720 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 690 0 1 {name=l45 lab=ctl}
C {devices/lab_pin.sym} 940 750 0 1 {name=l46 lab=bottom}
C {devices/lab_pin.sym} 900 720 0 0 {name=l47 lab=on}
C {devices/lab_pin.sym} 940 720 0 1 {name=l48 lab=vssd}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=onb}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -400 50 0 0 {name=p6 lab=vssd}
