* l is the inductance at 77 ghz, and every element scales with it so q does not depend on l
.subckt coil P N l=100p
r0 P n1 {l*9.14e8}    $ winding loss, with r3 a q of 5 at 1 ghz
l0 n1 n2 {l*0.908}    $ the part of l left when the rungs are bypassed at high frequency
r1 n2 N {l*1.30e11}   $ outer rung, loss near 150 ghz
l1 n2 n3 {l*0.123}    $ current crowding, 1.11 l in all at low frequency
r2 n3 N {l*1.37e10}   $ middle rung, loss from 20 to 100 ghz
l2 n3 n4 {l*0.0783}   $ inner section, keeps q near 15 down to 20 ghz
r3 n4 N {l*4.61e8}    $ inner rung, carries the dc current
.ends coil
