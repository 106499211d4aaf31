v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Booster that lifts a phase line from vcm to about vcm + 0.8 vddd while in is high} -400 -300 0 0 0.3 0.3 {}
T {The line plate floats while boosted and is held at vcm by the partner line, so vcm supplies no net charge.} -400 -260 0 0 0.3 0.3 {}
T {first stage 2/0.15, about 10 fF on the phase line} 30 40 0 0 0.2 0.2 {}
T {5/0.15 PMOS for equal edges} 430 40 0 0 0.2 0.2 {}
T {8/0.15 pulls the bottom plate down, line down within 0.31 ns at ss_hot} 830 40 0 0 0.2 0.2 {}
T {20/0.15 lifts the bottom plate, line up within 0.37 ns at ss_cold} 1230 40 0 0 0.2 0.2 {}
T {21 x 21 um, 0.9 pF, four times the heavier line, boost 0.78 to 0.87 vddd over lines and corners} 30 300 0 0 0.2 0.2 {}
T {hold 1/0.15, regular Vt, so it leaks little while the line is boosted} 430 300 0 0 0.2 0.2 {}
T {bottom plate to substrate, estimate} 830 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vssd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vddd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=inb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=bot}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=vssd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=inb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vddd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=bot}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=inb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vddd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l17 lab=line}
C {devices/lab_pin.sym} 0 290 0 1 {name=l18 lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=line}
C {devices/lab_pin.sym} 420 290 0 1 {name=l20 lab=vcm}
C {devices/lab_pin.sym} 380 260 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 420 260 0 1 {name=l22 lab=vssd}
C {devices/capa.sym} 800 260 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 230 0 1 {name=l23 lab=bot}
C {devices/lab_pin.sym} 800 290 0 1 {name=l24 lab=vssd}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -70 0 0 {name=p2 lab=line}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=hold}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -400 50 0 0 {name=p6 lab=vssd}
