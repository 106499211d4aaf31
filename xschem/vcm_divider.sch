v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm: midpoint of the references, decoupled} -400 -220 0 0 0.3 0.3 {}
T {two equal res_high_po legs, about 0.9 kOhm: vcm recovers from the boosted switches kick within a phase} 60 -120 0 0 0.25 0.25 {}
T {5 x 35 x 35 um MIM, about 12 pF: holds vcm within 10 mV through the clocked loads at ff, 85 C, 1.62 V, where 10 pF read 10.5 mV} 460 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=vrefp}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=vcm}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R2 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 0 130 0 1 {name=l5 lab=vrefn}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 800 30 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l14 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C5 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l16 lab=vssa}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=vssa}
