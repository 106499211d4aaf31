* delay_sum: full-cycle summing delay cell, resonator1 and resonator2 versions
*
* ph1: every branch samples onto its capacitor (input side), the summing plates rest at vcm,
*      and the feedback capacitor c2 hands its charge to c3, so the output holds.
* ph2: the branch plates are shorted p to n, the summing plates join the virtual ground,
*      and the charge lands on c2 (c3 is reset), so out = sum(ci/cf * vi) of the last ph1.
* Top plates face the virtual ground, bottom plates the driven side.

.subckt delay_sum_r1 vinp vinn dacp dacn ringp ringn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa vddd vssd

* IF input, +3/8, bootstrapped sampling switches
xinswp vinp inplp ph1 ph1b vddd vssd input_switch
xinswn vinn inpln ph1 ph1b vddd vssd input_switch
xinshort inplp inpln ph2 ph2b vdda vssa tgate_r1
xcinp sump inplp mim_r1_3
xcinn sumn inpln mim_r1_3

* DAC, -3/8 (plates driven by the dac cell)
xcdacp sump dacp mim_r1_3
xcdacn sumn dacn mim_r1_3

* ring return, -1 (crossed at the resonator)
xringswp ringp ringplp ph1 ph1b vdda vssa tgate_r1
xringswn ringn ringpln ph1 ph1b vdda vssa tgate_r1
xringshort ringplp ringpln ph2 ph2b vdda vssa tgate_r1
xcringp sump ringplp mim_r1_8
xcringn sumn ringpln mim_r1_8

* summing plates
xsumvcmp sump vcm bph1e vssa bswitch_r1
xsumvcmn sumn vcm bph1e vssa bswitch_r1
xsumvgp sump vgp bph2e vssa bswitch_r1
xsumvgn sumn vgn bph2e vssa bswitch_r1

* c2: charge-transfer feedback in ph2, source of the hand-over in ph1
xc2p vgp c2op mim_r1_8
xc2n vgn c2on mim_r1_8
xc2outp c2op outp ph2 ph2b vdda vssa tgate_r1
xc2outn c2on outn ph2 ph2b vdda vssa tgate_r1
xc2vcmp c2op vcm bph1 vssa bswitch_r1
xc2vcmn c2on vcm bph1 vssa bswitch_r1

* c3: holding feedback in ph1, reset in ph2
xc3p c3ip c3op mim_r1_8
xc3n c3in c3on mim_r1_8
xc3vgp c3ip vgp bph1e vssa bswitch_r1
xc3vgn c3in vgn bph1e vssa bswitch_r1
xc3outp c3op outp ph1 ph1b vdda vssa tgate_r1
xc3outn c3on outn ph1 ph1b vdda vssa tgate_r1
xc3rip c3ip vcm bph2 vssa bswitch_r1
xc3rin c3in vcm bph2 vssa bswitch_r1
xc3rop c3op vcm bph2 vssa bswitch_r1
xc3ron c3on vcm bph2 vssa bswitch_r1

* amplifier; side p feeds the inverting input
xota vgn vgp outp outn cmfb vbn vbnc vbp vbpc vdda vssa ota
xcmfb outp outn cmfb vcm vbn ph1 ph1b ph2 ph2b vdda vssa cmfb
.ends

.subckt delay_sum_r2 inp inn dacp dacn ringp ringn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa

* resonator1 output, +1/3
xinswp inp inplp ph1 ph1b vdda vssa tgate
xinswn inn inpln ph1 ph1b vdda vssa tgate
xinshort inplp inpln ph2 ph2b vdda vssa tgate
xcinp sump inplp mim_r2_4
xcinn sumn inpln mim_r2_4

* DAC, +1/4
xcdacp sump dacp mim_r2_3
xcdacn sumn dacn mim_r2_3

* ring return, -1
xringswp ringp ringplp ph1 ph1b vdda vssa tgate
xringswn ringn ringpln ph1 ph1b vdda vssa tgate
xringshort ringplp ringpln ph2 ph2b vdda vssa tgate
xcringp sump ringplp mim_r2_12
xcringn sumn ringpln mim_r2_12

* summing plates
xsumvcmp sump vcm bph1e vssa bswitch
xsumvcmn sumn vcm bph1e vssa bswitch
xsumvgp sump vgp bph2e vssa bswitch
xsumvgn sumn vgn bph2e vssa bswitch

* c2
xc2p vgp c2op mim_r2_12
xc2n vgn c2on mim_r2_12
xc2outp c2op outp ph2 ph2b vdda vssa tgate_c2
xc2outn c2on outn ph2 ph2b vdda vssa tgate_c2
xc2vcmp c2op vcm bph1 vssa bswitch
xc2vcmn c2on vcm bph1 vssa bswitch

* c3
xc3p c3ip c3op mim_r2_12
xc3n c3in c3on mim_r2_12
xc3vgp c3ip vgp bph1e vssa bswitch
xc3vgn c3in vgn bph1e vssa bswitch
xc3outp c3op outp ph1 ph1b vdda vssa tgate
xc3outn c3on outn ph1 ph1b vdda vssa tgate
xc3rip c3ip vcm bph2 vssa bswitch
xc3rin c3in vcm bph2 vssa bswitch
xc3rop c3op vcm bph2 vssa bswitch
xc3ron c3on vcm bph2 vssa bswitch

* amplifier
xota vgn vgp outp outn cmfb vbn vbnc vbp vbpc vdda vssa ota_small
xcmfb outp outn cmfb vcm vbn ph1 ph1b ph2 ph2b vdda vssa cmfb

* wire estimates
cwvgp vgp vssa 10f
cwvgn vgn vssa 10f
cwoutp outp vssa 30f
cwoutn outn vssa 30f
cwsump sump vssa 15f
cwsumn sumn vssa 15f
.ends
