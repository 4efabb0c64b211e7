.subckt puctra_gq vdd vss ibias vcm inp inn outp outn
.ends
