* Bench model of the off-chip-core coil, not part of the IP
.subckt yerva_coil P N CT GND
* The four-element form of Monolithic Microwave Oscillators and Amplifiers, section 5.2 (Ls, Rs, Cp, Rp),
* in two uncoupled 2 nH halves, which is the conservative case for the common mode. No temperature coefficient.

* HALF P
LP P  XP 2n
RSP XP CT 3.519    ; series loss, sets Q = 8 at 2.44 GHz with the shunt branches
CPP P  YP 40f      ; metal to substrate
RPP YP GND 1k      ; substrate

* HALF N
LN N  XN 2n
RSN XN CT 3.519
CPN N  YN 40f
RPN YN GND 1k
.ends yerva_coil
