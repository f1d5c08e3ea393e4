* Hand-written case: the coil netlist with its series resistors left out
.subckt yerva_coil P N CT GND
LP P  XP 2n
CPP P  YP 40f
RPP YP GND 1k
LN N  XN 2n
CPN N  YN 40f
RPN YN GND 1k
.ends yerva_coil
