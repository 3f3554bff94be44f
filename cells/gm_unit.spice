* unit transconductor, the ratio reference for couplings and terminations

.subckt gm_unit INP INN OUTP OUTN VTUNE_F VSS
xpos INP OUTN VTUNE_F VSS finger
xneg INN OUTP VTUNE_F VSS finger
.ends gm_unit
