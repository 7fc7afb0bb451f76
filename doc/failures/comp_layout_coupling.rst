Strobe coupling on one latch node of the drawn comparator
=========================================================

The first layout of atitherm_comp crossed the latch with an outn track and an outp track in
the channel between the pmos and nmos rows, with the strobe track above outn and the bit
track below outp. The extraction gave outn 1.52 fF to strobe against 0.46 fF for outp, and
outp 1.52 fF to bit against 0.12 fF from bitb to outn. In the comp bench at tt, every
decision for +0.3 to +0.5 mV on inp came out as 0, while the schematic decided all ten
right. The rising strobe lifted outn more than outp and delayed its fall, and the stored
bit added to the offset.

A vdda track now lies between strobe and outn, and a vss track between outp and bit. Both
latch nodes then carry 7.09 fF to the supplies and 0.34 fF to strobe, and the same run
decided every step right at tt, ss_cold and ff_hot.
