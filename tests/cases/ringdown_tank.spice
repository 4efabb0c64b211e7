* parallel RLC tank at 100 kHz, rung like the ringdown bench, with Q = R / sqrt(L/C)
.param q=10
.param inductance=253.303u capacitance=10n
L1 top 0 {inductance}
C1 top 0 {capacitance}
R1 top 0 {q * sqrt(inductance / capacitance)}

* The stop source repeats the burst 50 us later with the opposite sign, which ends it after five
* cycles at a zero of the sine.
Iburst 0 top sin(0 1u 100k 0)
Istop 0 top sin(0 -1u 100k 50u)

.control
set num_threads=1
tran 50n 300u 50u 50n
wrdata ringdown.txt v(top)
.endc
.end
