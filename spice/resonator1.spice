* resonator1: delay_sum_r1 and delay_unit_r1 in a ring, B = +z^-2/(1+z^-2) x (sum of delay_sum branches)
* The return into delay_sum is crossed, which gives the ring's -1.

.subckt resonator1 vinp vinn dacp dacn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa vddd vssd
xsum vinp vinn dacp dacn outn outp sump sumn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa vddd vssd delay_sum_r1
xunit sump sumn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa delay_unit_r1
.ends
