OTA open-loop AC response, ota and ota_small, 0.5 pF on each output

* 20 uA reference from a pmos mirror on vdda, as the pin sees it
vdd vdda 0 {vdd}
xq1 refgate refgate vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xq2 iref refgate vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
iq refgate 0 20u
xbias iref vbn vbnc vbp vbpc vdda 0 bias

* ota
xbig inp1 inn1 outp1 outn1 cmfb1 vbn vbnc vbp vbpc vdda 0 ota
cl1p outp1 0 0.5p
cl1n outn1 0 0.5p
* DC-only differential feedback: the resistors set the operating point, the 1 F capacitors pass the AC drive
rf1p outp1 inn1 1e9
rf1n outn1 inp1 1e9
cf1p inp1 drive1p 1
cf1n inn1 drive1n 1
vdrive1p drive1p 0 dc 0.9 ac 0.5
vdrive1n drive1n 0 dc 0.9 ac -0.5
* common-mode servo in place of the switched-capacitor feedback, which is idle in .ac
ecm1 cmfb1 0 vol='v(vbn) + 30*((v(outp1)+v(outn1))/2 - 0.9)'

* ota_small
xsmall inp2 inn2 outp2 outn2 cmfb2 vbn vbnc vbp vbpc vdda 0 ota_small
cl2p outp2 0 0.5p
cl2n outn2 0 0.5p
rf2p outp2 inn2 1e9
rf2n outn2 inp2 1e9
cf2p inp2 drive2p 1
cf2n inn2 drive2n 1
vdrive2p drive2p 0 dc 0.9 ac 0.5
vdrive2n drive2n 0 dc 0.9 ac -0.5
ecm2 cmfb2 0 vol='v(vbn) + 30*((v(outp2)+v(outn2))/2 - 0.9)'

.control
ac dec 40 1 10g

let gain1 = db(v(outp1)-v(outn1))
let phase1 = 180/pi*cph(v(outp1)-v(outn1))
meas ac gain1_low find gain1 at=10
meas ac ugf1 when gain1=0
meas ac phase1_ugf find phase1 at=ugf1
let ugf1_mhz = ugf1/1e6
let pm1 = 180 + phase1_ugf
echo "dc_gain_db = $&gain1_low"
echo "ugf_mhz = $&ugf1_mhz"
echo "pm_deg = $&pm1"

let gain2 = db(v(outp2)-v(outn2))
let phase2 = 180/pi*cph(v(outp2)-v(outn2))
meas ac gain2_low find gain2 at=10
meas ac ugf2 when gain2=0
meas ac phase2_ugf find phase2 at=ugf2
let ugf2_mhz = ugf2/1e6
let pm2 = 180 + phase2_ugf
echo "dc_gain_db = $&gain2_low"
echo "ugf_mhz = $&ugf2_mhz"
echo "pm_deg = $&pm2"
.endc
.end
