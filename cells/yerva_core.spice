.subckt yerva_core TANKP TANKN IBIAS TAILON D0 D1 D2 D3 B0 B1 B2 VDD VSS
XPAIR TANKP TANKN SP SN IBIAS VDD VSS yerva_colpitts
XTAIL SP SN IBIAS TAILON D0 D1 D2 D3 VDD VSS yerva_tail_dac
XBANK TANKP TANKN B0 B1 B2 VDD VSS yerva_cap_bank
.ends yerva_core
