.subckt puctra_ota vdd vss ibias vcm inp inn outp outn trim=0
.ends
