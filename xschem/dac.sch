v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference switches for the DAC capacitors of both resonators} -400 -300 0 0 0.3 0.3 {}
T {bit changes only while ph1 is low, so the switch gates need no retiming.} -400 -260 0 0 0.3 0.3 {}
T {The vcm PMOS sits in an n-well on vcm. While its plate is at vrefp the drain junction is 0.25 V forward, which passes a few pA.} -400 -220 0 0 0.3 0.3 {}
T {ph1 and bit} 30 40 0 0 0.20 0.20 {}
T {ph1 and bitb} 30 280 0 0 0.20 0.20 {}
T {vrefn: LVT NMOS, 320 ohm at ss_cold} 30 520 0 0 0.20 0.20 {}
T {vrefp: LVT PMOS, n-well on vrefp, 740 ohm at ss_cold} 470 520 0 0 0.20 0.20 {}
T {vcm NMOS: helps at the hot corners only} 910 520 0 0 0.20 0.20 {}
T {vcm: the PMOS carries ss_cold (1 kohm with the NMOS)} 1350 520 0 0 0.20 0.20 {}
T {wire estimate} 20 1480 0 0 0.20 0.20 {}
T {wire estimate} 460 1480 0 0 0.20 0.20 {}
T {wire estimate} 900 1480 0 0 0.20 0.20 {}
T {wire estimate} 1340 1480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=xgana W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=selab}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=xga_s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ph1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=xganb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=xga_s}
C {devices/lab_pin.sym} 460 30 0 1 {name=l6 lab=vssd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l7 lab=bit}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=xgapa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=vddd}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=selab}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 lab=ph1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=xgapb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l13 lab=vddd}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l14 lab=selab}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l15 lab=bit}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l16 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=xgain W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l17 lab=sela}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l18 lab=vssd}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l19 lab=selab}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l20 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=xgaip W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l21 lab=vddd}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l22 lab=sela}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l23 lab=selab}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=xgbna W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 lab=selbb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=xgb_s}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=ph1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 440 240 0 0 {name=xgbnb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 210 0 1 {name=l29 lab=xgb_s}
C {devices/lab_pin.sym} 460 270 0 1 {name=l30 lab=vssd}
C {devices/lab_pin.sym} 420 240 0 0 {name=l31 lab=bitb}
C {devices/lab_pin.sym} 460 240 0 1 {name=l32 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 880 240 0 0 {name=xgbpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 210 0 1 {name=l33 lab=vddd}
C {devices/lab_pin.sym} 900 270 0 1 {name=l34 lab=selbb}
C {devices/lab_pin.sym} 860 240 0 0 {name=l35 lab=ph1}
C {devices/lab_pin.sym} 900 240 0 1 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 240 0 0 {name=xgbpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l37 lab=vddd}
C {devices/lab_pin.sym} 1340 270 0 1 {name=l38 lab=selbb}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l39 lab=bitb}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l40 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 240 0 0 {name=xgbin W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 210 0 1 {name=l41 lab=selb}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l42 lab=vssd}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l43 lab=selbb}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l44 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 240 0 0 {name=xgbip W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l45 lab=vddd}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l46 lab=selb}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l47 lab=selbb}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l48 lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l49 lab=dp1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l50 lab=vrefn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l51 lab=sela}
C {devices/lab_pin.sym} 20 480 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 480 0 0 {name=MP1 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 450 0 1 {name=l53 lab=vrefp}
C {devices/lab_pin.sym} 460 510 0 1 {name=l54 lab=dp1}
C {devices/lab_pin.sym} 420 480 0 0 {name=l55 lab=selbb}
C {devices/lab_pin.sym} 460 480 0 1 {name=l56 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 480 0 0 {name=MC1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 450 0 1 {name=l57 lab=dp1}
C {devices/lab_pin.sym} 900 510 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 860 480 0 0 {name=l59 lab=ph2}
C {devices/lab_pin.sym} 900 480 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 480 0 0 {name=MD1 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 1340 510 0 1 {name=l62 lab=dp1}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l63 lab=ph2b}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l64 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MN2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l65 lab=dn1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l66 lab=vrefn}
C {devices/lab_pin.sym} -20 720 0 0 {name=l67 lab=selb}
C {devices/lab_pin.sym} 20 720 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 720 0 0 {name=MP2 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 690 0 1 {name=l69 lab=vrefp}
C {devices/lab_pin.sym} 460 750 0 1 {name=l70 lab=dn1}
C {devices/lab_pin.sym} 420 720 0 0 {name=l71 lab=selab}
C {devices/lab_pin.sym} 460 720 0 1 {name=l72 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 720 0 0 {name=MC2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 690 0 1 {name=l73 lab=dn1}
C {devices/lab_pin.sym} 900 750 0 1 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 860 720 0 0 {name=l75 lab=ph2}
C {devices/lab_pin.sym} 900 720 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 720 0 0 {name=MD2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 690 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l78 lab=dn1}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l79 lab=ph2b}
C {devices/lab_pin.sym} 1340 720 0 1 {name=l80 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MN3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 lab=dp2}
C {devices/lab_pin.sym} 20 990 0 1 {name=l82 lab=vrefn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l83 lab=selb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 960 0 0 {name=MP3 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 930 0 1 {name=l85 lab=vrefp}
C {devices/lab_pin.sym} 460 990 0 1 {name=l86 lab=dp2}
C {devices/lab_pin.sym} 420 960 0 0 {name=l87 lab=selab}
C {devices/lab_pin.sym} 460 960 0 1 {name=l88 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 960 0 0 {name=MC3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l89 lab=dp2}
C {devices/lab_pin.sym} 900 990 0 1 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 860 960 0 0 {name=l91 lab=ph2}
C {devices/lab_pin.sym} 900 960 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 960 0 0 {name=MD3 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 930 0 1 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l94 lab=dp2}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l95 lab=ph2b}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l96 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN4 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=dn2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l98 lab=vrefn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 lab=sela}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1200 0 0 {name=MP4 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l101 lab=vrefp}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l102 lab=dn2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l103 lab=selbb}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l104 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1200 0 0 {name=MC4 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l105 lab=dn2}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l106 lab=vcm}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l107 lab=ph2}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1200 0 0 {name=MD4 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l110 lab=dn2}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l111 lab=ph2b}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l112 lab=vcm}
C {devices/capa.sym} 0 1440 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l113 lab=sela}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l114 lab=vssd}
C {devices/capa.sym} 440 1440 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l115 lab=selab}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l116 lab=vssd}
C {devices/capa.sym} 880 1440 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 1410 0 1 {name=l117 lab=selb}
C {devices/lab_pin.sym} 880 1470 0 1 {name=l118 lab=vssd}
C {devices/capa.sym} 1320 1440 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l119 lab=selbb}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l120 lab=vssd}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=bit}
C {devices/ipin.sym} -400 -70 0 0 {name=p2 lab=bitb}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=ph1}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=ph1b}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=ph2}
C {devices/ipin.sym} -400 50 0 0 {name=p6 lab=ph2b}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=vrefp}
C {devices/iopin.sym} -400 110 0 0 {name=p8 lab=vrefn}
C {devices/iopin.sym} -400 140 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -400 170 0 0 {name=p10 lab=dp1}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=dn1}
C {devices/iopin.sym} -400 230 0 0 {name=p12 lab=dp2}
C {devices/iopin.sym} -400 260 0 0 {name=p13 lab=dn2}
C {devices/iopin.sym} -400 290 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} -400 320 0 0 {name=p15 lab=vssa}
C {devices/iopin.sym} -400 350 0 0 {name=p16 lab=vddd}
C {devices/iopin.sym} -400 380 0 0 {name=p17 lab=vssd}
