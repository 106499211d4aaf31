* resonator2: delay_sum_r2 and delay_unit_r2 in a ring
* The comparator reads sump/sumn, the delay_sum output, which runs one clock ahead of outp/outn.

.subckt resonator2 inp inn dacp dacn sump sumn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa
xsum inp inn dacp dacn outn outp sump sumn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa delay_sum_r2
xunit sump sumn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa delay_unit_r2
.ends
