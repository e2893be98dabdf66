v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature oscillator, oscillation from a supply ramp} -300 -430 0 0 0.4 0.4 {}
T {The supply ramps from zero over 1 us, with no initial conditions. Each output drives the stated} -300 -390 0 0 0.25 0.25 {}
T {10 pF load. The outputs, less half the supply, and the supply current go to oscillation.txt,} -300 -365 0 0 0.25 0.25 {}
T {which waveform.tcl reads as the bench's post step.} -300 -340 0 0 0.25 0.25 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value="PWL(0 0 1u \{vdd\})"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {quadrature_oscillator.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l5 lab=v01}
C {devices/lab_pin.sym} 80 20 0 1 {name=l6 lab=v02}
C {devices/capa.sym} 240 0 0 0 {name=CL1 value="tcleval([expr \{double([size operating load])\}])" m=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=v01}
C {devices/gnd.sym} 240 30 0 0 {name=l8 lab=GND}
C {devices/capa.sym} 360 0 0 0 {name=CL2 value="tcleval([expr \{double([size operating load])\}])" m=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l9 lab=v02}
C {devices/gnd.sym} 360 30 0 0 {name=l10 lab=GND}
C {devices/code_shown.sym} 500 -300 0 0 {name=CONTROL only_toplevel=true
value="
.param vdd=3.3
.options num_threads=1
.control
set wr_singlescale
set numdgt = 12
tran 2n 60u 0 2n
let first = v(v01) - v(vdd) / 2
let second = v(v02) - v(vdd) / 2
let supply = -i(vdd)
wrdata oscillation.txt first second supply
.endc
"}
