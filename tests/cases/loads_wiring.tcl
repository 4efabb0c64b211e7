# outp: metal4 10 um square, with a vss metal4 bar 2 um right of it
# outn: metal5 strip 2 um wide across outp's middle
set puctra_loads_wiring {
    vss {m3 {{0 0 100000 100000}} m4 {{22000 10000 24000 20000}}}
    outp {m4 {{10000 10000 20000 20000}}}
    outn {m5 {{12000 5000 14000 25000}}}
}
