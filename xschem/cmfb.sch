v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=outp}
T {sense, 53 fF} 70 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l5 lab=top_p}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l6 lab=bottom_p}
T {refresh, 27 fF: small, it loads the outputs in ph2} 870 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -600 0 0 {name=C4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l7 lab=top_n}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l8 lab=bottom_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=bottom_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=ph1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vssa}
T {LVT pair, small: 27 fF settles in well under 1 ns} 90 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M2 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=bottom_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=ph1b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l17 lab=top_p}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l18 lab=ph1}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M4 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 lab=top_p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=ph1b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l25 lab=bottom_p}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l26 lab=ph2}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M6 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l29 lab=bottom_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 lab=ph2b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l33 lab=top_p}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l34 lab=ph2}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l35 lab=cmfb}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M8 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l37 lab=top_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l38 lab=ph2b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l39 lab=cmfb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l41 lab=bottom_n}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l42 lab=ph1}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M10 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l45 lab=bottom_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l46 lab=ph1b}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -200 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l49 lab=top_n}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l50 lab=ph1}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=M12 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l53 lab=top_n}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l54 lab=ph1b}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -200 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l57 lab=bottom_n}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l58 lab=ph2}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M14 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l61 lab=bottom_n}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l62 lab=ph2b}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -200 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l65 lab=top_n}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l66 lab=ph2}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l67 lab=cmfb}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=M16 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l69 lab=top_n}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l70 lab=ph2b}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l71 lab=cmfb}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l72 lab=vdda}
C {devices/capa.sym} 0 300 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 270 0 1 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 0 330 0 1 {name=l74 lab=vssa}
T {wire estimate} 70 290 0 0 0.25 0.25 {}
T {Switched-capacitor common-mode feedback, refresh capacitors charged in ph1 and shared in ph2} -400 -920 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -770 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -400 -740 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -680 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -650 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=ph1b}
C {devices/ipin.sym} -400 -590 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -400 -560 0 0 {name=p9 lab=ph2b}
C {devices/iopin.sym} -400 -530 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 -500 0 0 {name=p11 lab=vssa}
