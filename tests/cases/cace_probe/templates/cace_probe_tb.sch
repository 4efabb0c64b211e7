v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cace_probe fed 10 uA; CACE fills in the CACE\{\} fields} 0 -460 0 0 0.3 0.3 {}
C {cace_probe.sym} 240 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l2 lab=0}
C {devices/isource.sym} 40 -240 0 0 {name=Iin value=10u}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l4 lab=d}
C {devices/code_shown.sym} 400 -400 0 0 {name=measure only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.control
op
let vgs_v = v(d)
print vgs_v
.endc
"}
C {devices/code.sym} 400 -120 0 0 {name=cace only_toplevel=false value="
.control
echo CACE\{N\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
