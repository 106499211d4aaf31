* delay_unit: full-cycle unity delay cell, resonator1 and resonator2 versions
* Same phasing as delay_sum with one branch of the feedback capacitor's size, so out = in of the last ph1.

.subckt delay_unit_r1 inp inn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa

* input branch, gain 1
xinswp inp inplp ph1 ph1b vdda vssa tgate_r1
xinswn inn inpln ph1 ph1b vdda vssa tgate_r1
xinshort inplp inpln ph2 ph2b vdda vssa tgate_r1
xcinp sump inplp mim_r1_8
xcinn sumn inpln mim_r1_8

* summing plates
xsumvcmp sump vcm bph1e vssa bswitch_r1
xsumvcmn sumn vcm bph1e vssa bswitch_r1
xsumvgp sump vgp bph2e vssa bswitch_r1
xsumvgn sumn vgn bph2e vssa bswitch_r1

* c2
xc2p vgp c2op mim_r1_8
xc2n vgn c2on mim_r1_8
xc2outp c2op outp ph2 ph2b vdda vssa tgate_r1
xc2outn c2on outn ph2 ph2b vdda vssa tgate_r1
xc2vcmp c2op vcm bph1 vssa bswitch_r1
xc2vcmn c2on vcm bph1 vssa bswitch_r1

* c3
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

* amplifier
xota vgn vgp outp outn cmfb vbn vbnc vbp vbpc vdda vssa ota
xcmfb outp outn cmfb vcm vbn ph1 ph1b ph2 ph2b vdda vssa cmfb
.ends

.subckt delay_unit_r2 inp inn outp outn vcm
+ ph1 ph1b ph2 ph2b bph1 bph1e bph2 bph2e vbn vbnc vbp vbpc vdda vssa

* input branch, gain 1
xinswp inp inplp ph1 ph1b vdda vssa tgate
xinswn inn inpln ph1 ph1b vdda vssa tgate
xinshort inplp inpln ph2 ph2b vdda vssa tgate
xcinp sump inplp mim_r2_12
xcinn sumn inpln mim_r2_12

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
