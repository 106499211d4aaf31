* MIM unit arrays: one instance a unit, so each unit draws its own mismatch
* resonator1 unit 8.5 x 8.5 um (150 fF), sized from the -70 dBFS thermal budget
* resonator2 unit 5 x 5 um (53 fF), its noise is divided by resonator1's in-band gain

.subckt mim_r1_3 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc2 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc3 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
.ends

.subckt mim_r1_8 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc2 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc3 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc4 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc5 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc6 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc7 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xc8 top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
.ends

.subckt mim_r2_3 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc2 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc3 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends

.subckt mim_r2_4 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc2 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc3 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc4 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends

.subckt mim_r2_12 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc2 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc3 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc4 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc5 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc6 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc7 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc8 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc9 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc10 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc11 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc12 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
