* Bench model of the supply bond wires and pins, not part of the IP
.subckt yerva_package VDDPIN VSSPIN VDD VSS
* Pin capacitance on the middle nodes also keeps ngspice from stalling its time step there at logic edges.
LVDD VDDPIN XVDD 1n
RVDD XVDD VDD 0.3
CVDD XVDD VSSPIN 100f
LVSS VSSPIN XVSS 1n
RVSS XVSS VSS 0.3
CVSS XVSS VSSPIN 100f
.ends yerva_package
