v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2 to the output in resonator2, in series with the feedback path during the ph2 transfer} -200 -140 0 0 0.3 0.3 {}
T {2/0.15 as in tgate: at 10 um resonator2 impulse at ss_hot reads 2.03 %} 60 -40 0 0 0.25 0.25 {}
T {25/0.35 p-side: R_on at 0.8 V and ss_cold falls from 3.6 to 2.2 kOhm, and small ph2 steps no longer ring} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 60 0 0 {name=M2 W=25 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 60 0 0 {name=l6 lab=onb}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 lab=vdda}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -200 30 0 0 {name=p4 lab=onb}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -200 90 0 0 {name=p6 lab=vssa}
