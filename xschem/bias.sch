v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=R1 L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=vssa}
T {about 20 kOhm, only because iref and vbn are separate pins} 70 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l4 lab=iref}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l5 lab=vbnc}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l6 lab=ref_mid}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l7 lab=vssa}
T {same density as the OTA cascodes} 90 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=ref_mid}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 lab=vssa}
T {2 x 2/1 at 20 uA: the vbn contract, 10 uA per 2/1} 90 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=M4 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l14 lab=vbp_mid}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l15 lab=vdda}
T {4 x 8/1 at 20 uA, 5 uA per finger like the OTA sources} 790 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M5 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l16 lab=vbp_mid}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l19 lab=vdda}
T {1 uA per um like the OTA cascodes} 790 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M6 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l21 lab=vbnc}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l22 lab=vbp_low}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l23 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M7 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l24 lab=vbp_low}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l27 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M8 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l31 lab=vdda}
T {1.5/0.5 at 20 uA: the OTA sources keep 0.22 V at ss_cold} 1490 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M9 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l32 lab=vbpc}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l34 lab=vssa}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l35 lab=vssa}
T {no cascode, vbpc is near 0.16 V at ss_cold} 1490 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M10 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l39 lab=vdda}
T {10 uA} 2190 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=M11 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l40 lab=vbnc}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l43 lab=vssa}
T {1/4: the sinks keep 0.3 V at ss_cold} 2190 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=M12 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l45 lab=vbnc}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l46 lab=sense}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l47 lab=vdda}
T {on while vbnc is low} 2890 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l48 lab=sense}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l50 lab=sense_mid}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l51 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M14 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l52 lab=sense_mid}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l55 lab=vssa}
T {pulls sense low once the bias runs} 2890 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -600 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -630 0 1 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l57 lab=sense}
C {devices/lab_pin.sym} 3520 -570 0 1 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 3520 -600 0 1 {name=l59 lab=vssa}
T {start-up: pulls vbp down, off once the bias runs} 3590 -620 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 0 0 0 {name=C1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 0 30 0 1 {name=l61 lab=vssa}
T {wire estimate} 70 -10 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 0 0 0 {name=C2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l62 lab=vbnc}
C {devices/lab_pin.sym} 300 30 0 1 {name=l63 lab=vssa}
T {wire estimate} 370 -10 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 0 0 0 {name=C3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l65 lab=vdda}
T {wire estimate} 670 -10 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 0 0 0 {name=C4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l66 lab=vbpc}
C {devices/lab_pin.sym} 900 30 0 1 {name=l67 lab=vdda}
T {wire estimate} 970 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C5 model=cap_mim_m3_1 W=35 L=35 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l69 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C6 model=cap_mim_m3_1 W=35 L=35 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l71 lab=vdda}
T {5 pF each: the drawn resonator1 couples about 85 fF of clock and output lines into vbn and vbp, which rippled 49 mV every clock on their 1.5 pF of gates} 1200 60 0 0 0.25 0.25 {}
T {Wide-swing cascode bias from a 20 uA reference, with start-up} -400 -920 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -770 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 -740 0 0 {name=p3 lab=vbnc}
C {devices/opin.sym} -400 -710 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -680 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -620 0 0 {name=p7 lab=vssa}
