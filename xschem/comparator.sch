v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamp, PMOS regenerative latch and set-reset output latch} -400 -260 0 0 0.3 0.3 {}
T {While latchb is high the preamp outputs are shorted and the regenerative stage is reset. The short opens at the latch edge and the regenerative stage starts about 1 ns later (tailb, a delay starved from vbn), so every decision starts from the input at the edge with the preamp's gain built up to about 4.} -400 -220 0 0 0.3 0.3 {}
T {The regenerative stage runs from vdda and vssa like the preamp, which keeps its PMOS pair on when vdda and vddd differ.} -400 -180 0 0 0.3 0.3 {}
T {2x the vbn unit: 20 uA} 30 40 0 0 0.20 0.20 {}
T {LVT: tail keeps 90 mV over Vdsat at ss_cold} 470 40 0 0 0.20 0.20 {}
T {diode load and cross pair: gain about 8} 1350 40 0 0 0.20 0.20 {}
T {half the diode: gain up, no hysteresis} 2230 40 0 0 0.20 0.20 {}
T {latch tail, on while tailb is low} 30 520 0 0 0.20 0.20 {}
T {PMOS pair: Vsg equals the preamp load's at any supply split} 470 520 0 0 0.20 0.20 {}
T {decides 1 mV in 3.3 ns at ss_cold} 1350 520 0 0 0.20 0.20 {}
T {reset while tailb is high} 910 760 0 0 0.20 0.20 {}
T {equal loads on both latch outputs} 30 1000 0 0 0.20 0.20 {}
T {holds bit through the reset} 30 1240 0 0 0.20 0.20 {}
T {drives the DAC gates and the logic flop} 30 1720 0 0 0.20 0.20 {}
T {equaliser: W=1 left 7 mV of the old sign at ss_cold, vdda 1.98 V; 4 um leaves 0.15 mV} 1790 1000 0 0 0.20 0.20 {}
T {p side: with vdda above vddd, pan sits at 1.1 V and the n side is weak} 2230 1000 0 0 0.20 0.20 {}
T {wire estimate} 20 1960 0 0 0.20 0.20 {}
T {wire estimate} 460 1960 0 0 0.20 0.20 {}
T {wire estimate} 900 1960 0 0 0.20 0.20 {}
T {wire estimate} 1340 1960 0 0 0.20 0.20 {}
T {tail delay, first inverter} 30 2240 0 0 0.20 0.20 {}
T {p side twice the n side} 470 2240 0 0 0.20 0.20 {}
T {fast rise: the reset follows latch falling} 910 2240 0 0 0.20 0.20 {}
T {switch of the starved pull-down} 1350 2240 0 0 0.20 0.20 {}
T {5 uA from vbn pulls tailb down over about 1 ns} 1790 2240 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ptail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M2 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=pan}
C {devices/lab_pin.sym} 460 30 0 1 {name=l6 lab=ptail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=M3 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=pap}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=ptail}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=M4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l14 lab=pan}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l15 lab=pan}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l18 lab=pap}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l19 lab=pap}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l22 lab=pan}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l23 lab=pap}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=M7 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=pap}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=pan}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 20 510 0 1 {name=l30 lab=stail}
C {devices/lab_pin.sym} -20 480 0 0 {name=l31 lab=tailb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 480 0 0 {name=M9 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 450 0 1 {name=l33 lab=stail}
C {devices/lab_pin.sym} 460 510 0 1 {name=l34 lab=xa}
C {devices/lab_pin.sym} 420 480 0 0 {name=l35 lab=pan}
C {devices/lab_pin.sym} 460 480 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 480 0 0 {name=M10 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 450 0 1 {name=l37 lab=stail}
C {devices/lab_pin.sym} 900 510 0 1 {name=l38 lab=xb}
C {devices/lab_pin.sym} 860 480 0 0 {name=l39 lab=pap}
C {devices/lab_pin.sym} 900 480 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1320 480 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l41 lab=xa}
C {devices/lab_pin.sym} 1340 510 0 1 {name=l42 lab=oa}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l43 lab=ob}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1760 480 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l45 lab=xb}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l46 lab=ob}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l47 lab=oa}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=oa}
C {devices/lab_pin.sym} 20 750 0 1 {name=l50 lab=vssa}
C {devices/lab_pin.sym} -20 720 0 0 {name=l51 lab=ob}
C {devices/lab_pin.sym} 20 720 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 440 720 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 690 0 1 {name=l53 lab=ob}
C {devices/lab_pin.sym} 460 750 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 420 720 0 0 {name=l55 lab=oa}
C {devices/lab_pin.sym} 460 720 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 690 0 1 {name=l57 lab=oa}
C {devices/lab_pin.sym} 900 750 0 1 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 860 720 0 0 {name=l59 lab=tailb}
C {devices/lab_pin.sym} 900 720 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1320 720 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 690 0 1 {name=l61 lab=ob}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l62 lab=vssa}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l63 lab=tailb}
C {devices/lab_pin.sym} 1340 720 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1760 720 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 690 0 1 {name=l65 lab=xa}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l67 lab=tailb}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 690 0 1 {name=l69 lab=xb}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l70 lab=vssa}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l71 lab=tailb}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=xb1n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 lab=oab}
C {devices/lab_pin.sym} 20 990 0 1 {name=l74 lab=vssd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l75 lab=oa}
C {devices/lab_pin.sym} 20 960 0 1 {name=l76 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 440 960 0 0 {name=xb1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 930 0 1 {name=l77 lab=vddd}
C {devices/lab_pin.sym} 460 990 0 1 {name=l78 lab=oab}
C {devices/lab_pin.sym} 420 960 0 0 {name=l79 lab=oa}
C {devices/lab_pin.sym} 460 960 0 1 {name=l80 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=xb2n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l81 lab=obb}
C {devices/lab_pin.sym} 900 990 0 1 {name=l82 lab=vssd}
C {devices/lab_pin.sym} 860 960 0 0 {name=l83 lab=ob}
C {devices/lab_pin.sym} 900 960 0 1 {name=l84 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 960 0 0 {name=xb2p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 930 0 1 {name=l85 lab=vddd}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l86 lab=obb}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l87 lab=ob}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l88 lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 960 0 0 {name=M19 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 930 0 1 {name=l145 lab=pan}
C {devices/lab_pin.sym} 1780 990 0 1 {name=l146 lab=pap}
C {devices/lab_pin.sym} 1740 960 0 0 {name=l147 lab=latchb}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 960 0 0 {name=M20 W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l149 lab=pan}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l150 lab=pap}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l151 lab=latch}
C {devices/lab_pin.sym} 2220 960 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=xs1na W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l90 lab=xs1_s}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l91 lab=oab}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=xs1nb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l93 lab=xs1_s}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l94 lab=vssd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l95 lab=qb}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l96 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 880 1200 0 0 {name=xs1pa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l97 lab=vddd}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l98 lab=q}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l99 lab=oab}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l100 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1200 0 0 {name=xs1pb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l101 lab=vddd}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l102 lab=q}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l103 lab=qb}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l104 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1200 0 0 {name=xs2na W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l105 lab=qb}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l106 lab=xs2_s}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l107 lab=obb}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l108 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=xs2nb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l109 lab=xs2_s}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l110 lab=vssd}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l111 lab=q}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l112 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=xs2pa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l113 lab=vddd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l114 lab=qb}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l115 lab=obb}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l116 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 440 1440 0 0 {name=xs2pb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1410 0 1 {name=l117 lab=vddd}
C {devices/lab_pin.sym} 460 1470 0 1 {name=l118 lab=qb}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l119 lab=q}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l120 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=xo1n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l121 lab=bit}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l122 lab=vssd}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l123 lab=qb}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l124 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 440 1680 0 0 {name=xo1p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1650 0 1 {name=l125 lab=vddd}
C {devices/lab_pin.sym} 460 1710 0 1 {name=l126 lab=bit}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l127 lab=qb}
C {devices/lab_pin.sym} 460 1680 0 1 {name=l128 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1680 0 0 {name=xo2n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l129 lab=bitb}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l130 lab=vssd}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l131 lab=q}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l132 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1680 0 0 {name=xo2p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1650 0 1 {name=l133 lab=vddd}
C {devices/lab_pin.sym} 1340 1710 0 1 {name=l134 lab=bitb}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l135 lab=q}
C {devices/lab_pin.sym} 1340 1680 0 1 {name=l136 lab=vddd}
C {devices/capa.sym} 0 1920 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l137 lab=pan}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l138 lab=vssa}
C {devices/capa.sym} 440 1920 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l139 lab=pap}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l140 lab=vssa}
C {devices/capa.sym} 880 1920 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 1890 0 1 {name=l141 lab=oa}
C {devices/lab_pin.sym} 880 1950 0 1 {name=l142 lab=vssa}
C {devices/capa.sym} 1320 1920 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 1890 0 1 {name=l143 lab=ob}
C {devices/lab_pin.sym} 1320 1950 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l153 lab=latd}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l154 lab=vssa}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l155 lab=latchb}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 440 2200 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2170 0 1 {name=l157 lab=vdda}
C {devices/lab_pin.sym} 460 2230 0 1 {name=l158 lab=latd}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l159 lab=latchb}
C {devices/lab_pin.sym} 460 2200 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 2200 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l161 lab=vdda}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l162 lab=tailb}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l163 lab=latd}
C {devices/lab_pin.sym} 900 2200 0 1 {name=l164 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2200 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2170 0 1 {name=l165 lab=tailb}
C {devices/lab_pin.sym} 1340 2230 0 1 {name=l166 lab=dstarve}
C {devices/lab_pin.sym} 1300 2200 0 0 {name=l167 lab=latd}
C {devices/lab_pin.sym} 1340 2200 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2200 0 0 {name=M25 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2170 0 1 {name=l169 lab=dstarve}
C {devices/lab_pin.sym} 1780 2230 0 1 {name=l170 lab=vssa}
C {devices/lab_pin.sym} 1740 2200 0 0 {name=l171 lab=vbn}
C {devices/lab_pin.sym} 1780 2200 0 1 {name=l172 lab=vssa}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -70 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=latch}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=latchb}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=bit}
C {devices/opin.sym} -400 50 0 0 {name=p6 lab=bitb}
C {devices/ipin.sym} -400 80 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -400 110 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 140 0 0 {name=p9 lab=vssa}
C {devices/iopin.sym} -400 170 0 0 {name=p10 lab=vddd}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vssd}
