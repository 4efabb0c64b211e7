* puctra chart point, design Qi @qi@, pole factor @x@
.param f0=1meg cload=1p qi=@qi@
.param gm={2 * 3.141592653589793 * f0 * cload} go={gm / (2 * qi)}
.csparam gm={gm} go={go} cload={cload}

* RESONATOR NODE
Idrive 0 node dc 0 ac 1
Cnode node 0 {cload}
Gloss_node node 0 node 0 {go}

* OTA A, NODE TO INDUCTOR
Gpole_a 0 pole_a node 0 1
Rpole_a pole_a 0 1
Cpole_a pole_a 0 0
Gout_a 0 inductor pole_a 0 {gm}
Gloss_inductor inductor 0 inductor 0 {go}
Cinductor inductor 0 {cload}

* OTA B, INDUCTOR BACK TO NODE
Gpole_b 0 pole_b inductor 0 1
Rpole_b pole_b 0 1
Cpole_b pole_b 0 0
Gout_b node 0 pole_b 0 {gm}

.control
set num_threads=1
set numdgt=10

* POLE ABSENT
ac dec 10000 100k 10meg
let response = mag(v(node))
meas ac peak max response
meas ac fpeak max_at response
let corner = peak / sqrt(2)
meas ac flow when response=corner rise=1
meas ac fhigh when response=corner fall=1
repeat @zooms@
  let width = fhigh - flow
  let start = fpeak - 3 * width
  let stop = fpeak + 3 * width
  ac lin 20001 $&start $&stop
  let response = mag(v(node))
  meas ac peak max response
  meas ac fpeak max_at response
  let corner = peak / sqrt(2)
  meas ac flow when response=corner rise=1
  meas ac fhigh when response=corner fall=1
  let q_zoom_absent = fpeak / (fhigh - flow)
  print q_zoom_absent
end
let f0_absent = fpeak
let qi_absent = fpeak / (fhigh - flow)
print f0_absent qi_absent

* EQ. 3 AND 4 OF THE PAPER, WITH CP = 0 AND CR = CL
let f0_equation = sqrt(gm^2 + go^2) / (2 * pi * cload)
let qi_equation = sqrt(gm^2 + go^2) / (2 * go)
print f0_equation qi_equation

* POLE PLACED FROM THE MEASURED W0 AND QI
let f1 = @x@ * qi_absent * f0_absent
let cpole = 1 / (2 * pi * f1)
print f1
alter cpole_a = cpole
alter cpole_b = cpole
ac dec 10000 100k 10meg
let response = mag(v(node))
meas ac peak max response
meas ac fpeak max_at response
let corner = peak / sqrt(2)
meas ac flow when response=corner rise=1
meas ac fhigh when response=corner fall=1
repeat @zooms@
  let width = fhigh - flow
  let start = fpeak - 3 * width
  let stop = fpeak + 3 * width
  ac lin 20001 $&start $&stop
  let response = mag(v(node))
  meas ac peak max response
  meas ac fpeak max_at response
  let corner = peak / sqrt(2)
  meas ac flow when response=corner rise=1
  meas ac fhigh when response=corner fall=1
  let q_zoom_placed = fpeak / (fhigh - flow)
  print q_zoom_placed
end
let f0_placed = fpeak
let q_placed = fpeak / (fhigh - flow)
print f0_placed q_placed

* POLES OF THE PLACED DECK
pz node 0 node 0 cur pol
print all
.endc
.end
