v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS switch at vcm or a virtual ground in resonator2, gate on a boosted phase line} -200 -140 0 0 0.3 0.3 {}
T {8/0.15 LVT, two fingers: at 4 um the ss_hot impulse lost 0.2 % more, and wider adds little for the boosted-line load} 60 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l4 lab=vssa}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -200 30 0 0 {name=p4 lab=vssa}
