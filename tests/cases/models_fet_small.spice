* model bins in the layout of the kit's models_fet.spice, for tests/views.test

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}

.model nshort_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 1E-6
+ wmax = 1E-4 version = 4.5
.model nshort_model.2 nmos
+ level = 54 LMIN=1.5e-07 lmax = 1E-6
* + deltox = 0
+ wmin = 1E-6 wmax = 1E-4 version = 4.5
.model nshort_model.3 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 4.2E-7 wmax = 1E-6 version = 4.5
.model nshort_model.4 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__nfet_gap  d g s b  mult=1
Msky130_fd_pr__nfet_gap  d g s b gap_model l = {l} w = {w}
.model gap_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 1E-6 wmax = 1E-4
.model gap_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-4
.model gap_model.3 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 4.2E-7 wmax = 1E-6
.ends sky130_fd_pr__nfet_gap

.subckt  sky130_fd_pr__nfet_garbled  d g s b  mult=1
Msky130_fd_pr__nfet_garbled  d g s b garbled_model l = {l} w = {w}
.model garbled_model.1 nmos
+ level = 54 lmin = 1,5E-7 lmax = 2E-5 wmin = 4.2E-7 wmax = 1E-4
.ends sky130_fd_pr__nfet_garbled

.subckt  sky130_fd_pr__nfet_unbounded  d g s b  mult=1
Msky130_fd_pr__nfet_unbounded  d g s b unbounded_model l = {l} w = {w}
.model unbounded_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2E-5 wmin = 4.2E-7
.ends sky130_fd_pr__nfet_unbounded
