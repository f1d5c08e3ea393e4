.subckt core TANKP TANKN NB VSS
XPAIR TANKP TANKN SP SN NB VSS pair
XLOAD TANKP TANKN VSS load
.ends core
