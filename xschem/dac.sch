v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ph1 and bit} 30 40 0 0 0.20 0.20 {}
T {ph1 and bitb} 30 280 0 0 0.20 0.20 {}
T {vrefn: NMOS with 0.27 V of overdrive at ss_cold} 30 520 0 0 0.20 0.20 {}
T {vrefp: LVT PMOS, own n-well on vrefp for no body effect} 350 520 0 0 0.20 0.20 {}
T {vcm NMOS: helps at the hot corners only} 670 520 0 0 0.20 0.20 {}
T {vcm PMOS carries the ss_cold case, n-well on vcm} 990 520 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=xgana W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=selab}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=xga_s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ph1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=xganb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=xga_s}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=vssd}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=bit}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=xgapa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=vddd}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 lab=selab}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=ph1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=xgapb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vddd}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=selab}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=bit}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=xgain W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=sela}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l18 lab=vssd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=selab}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=xgaip W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vddd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l22 lab=sela}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=selab}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=xgbna W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 lab=selbb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=xgb_s}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=ph1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=xgbnb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 1 {name=l29 lab=xgb_s}
C {devices/lab_pin.sym} 340 270 0 1 {name=l30 lab=vssd}
C {devices/lab_pin.sym} 300 240 0 0 {name=l31 lab=bitb}
C {devices/lab_pin.sym} 340 240 0 1 {name=l32 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 640 240 0 0 {name=xgbpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l33 lab=vddd}
C {devices/lab_pin.sym} 660 270 0 1 {name=l34 lab=selbb}
C {devices/lab_pin.sym} 620 240 0 0 {name=l35 lab=ph1}
C {devices/lab_pin.sym} 660 240 0 1 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=xgbpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 1 {name=l37 lab=vddd}
C {devices/lab_pin.sym} 980 270 0 1 {name=l38 lab=selbb}
C {devices/lab_pin.sym} 940 240 0 0 {name=l39 lab=bitb}
C {devices/lab_pin.sym} 980 240 0 1 {name=l40 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=xgbin W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l41 lab=selb}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l42 lab=vssd}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l43 lab=selbb}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l44 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=xgbip W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l45 lab=vddd}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l46 lab=selb}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l47 lab=selbb}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l48 lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l49 lab=dp1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l50 lab=vrefn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l51 lab=sela}
C {devices/lab_pin.sym} 20 480 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=MP1 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 450 0 1 {name=l53 lab=vrefp}
C {devices/lab_pin.sym} 340 510 0 1 {name=l54 lab=dp1}
C {devices/lab_pin.sym} 300 480 0 0 {name=l55 lab=selbb}
C {devices/lab_pin.sym} 340 480 0 1 {name=l56 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=MC1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 1 {name=l57 lab=dp1}
C {devices/lab_pin.sym} 660 510 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 620 480 0 0 {name=l59 lab=ph2}
C {devices/lab_pin.sym} 660 480 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=MD1 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 1 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 980 510 0 1 {name=l62 lab=dp1}
C {devices/lab_pin.sym} 940 480 0 0 {name=l63 lab=ph2b}
C {devices/lab_pin.sym} 980 480 0 1 {name=l64 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MN2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l65 lab=dn1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l66 lab=vrefn}
C {devices/lab_pin.sym} -20 720 0 0 {name=l67 lab=selb}
C {devices/lab_pin.sym} 20 720 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 720 0 0 {name=MP2 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 690 0 1 {name=l69 lab=vrefp}
C {devices/lab_pin.sym} 340 750 0 1 {name=l70 lab=dn1}
C {devices/lab_pin.sym} 300 720 0 0 {name=l71 lab=selab}
C {devices/lab_pin.sym} 340 720 0 1 {name=l72 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 720 0 0 {name=MC2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l73 lab=dn1}
C {devices/lab_pin.sym} 660 750 0 1 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 620 720 0 0 {name=l75 lab=ph2}
C {devices/lab_pin.sym} 660 720 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 720 0 0 {name=MD2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 980 750 0 1 {name=l78 lab=dn1}
C {devices/lab_pin.sym} 940 720 0 0 {name=l79 lab=ph2b}
C {devices/lab_pin.sym} 980 720 0 1 {name=l80 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MN3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l81 lab=dp2}
C {devices/lab_pin.sym} 20 990 0 1 {name=l82 lab=vrefn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l83 lab=selb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 960 0 0 {name=MP3 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 930 0 1 {name=l85 lab=vrefp}
C {devices/lab_pin.sym} 340 990 0 1 {name=l86 lab=dp2}
C {devices/lab_pin.sym} 300 960 0 0 {name=l87 lab=selab}
C {devices/lab_pin.sym} 340 960 0 1 {name=l88 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 960 0 0 {name=MC3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 1 {name=l89 lab=dp2}
C {devices/lab_pin.sym} 660 990 0 1 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 620 960 0 0 {name=l91 lab=ph2}
C {devices/lab_pin.sym} 660 960 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 960 0 0 {name=MD3 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 1 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 980 990 0 1 {name=l94 lab=dp2}
C {devices/lab_pin.sym} 940 960 0 0 {name=l95 lab=ph2b}
C {devices/lab_pin.sym} 980 960 0 1 {name=l96 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN4 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=dn2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l98 lab=vrefn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 lab=sela}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1200 0 0 {name=MP4 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l101 lab=vrefp}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l102 lab=dn2}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l103 lab=selbb}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l104 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1200 0 0 {name=MC4 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l105 lab=dn2}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l106 lab=vcm}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l107 lab=ph2}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1200 0 0 {name=MD4 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l110 lab=dn2}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l111 lab=ph2b}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l112 lab=vcm}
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
