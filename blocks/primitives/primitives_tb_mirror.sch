v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror ratio at equal drain voltages} -300 -330 0 0 0.4 0.4 {}
T {Each output drain is held at its reference drain voltage by a unity VCVS.} -300 -290 0 0 0.25 0.25 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -100 -100 0 0 {name=Irefn value="tcleval([size mirror_bench iref])"}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l4 lab=in_n}
C {mirror_nmos.sym} 60 -60 0 0 {name=xnmos}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l5 lab=in_n}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l6 lab=out_n}
C {devices/gnd.sym} -20 -40 0 0 {name=l7 lab=GND}
C {devices/gnd.sym} 140 -40 0 0 {name=l8 lab=GND}
C {devices/vcvs.sym} 260 -60 0 0 {name=Ecopyn value=1}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l9 lab=out_n}
C {devices/gnd.sym} 260 -30 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l11 lab=in_n}
C {devices/gnd.sym} 220 -40 0 0 {name=l12 lab=GND}
C {devices/isource.sym} -100 200 0 0 {name=Irefp value="tcleval([size mirror_bench iref])"}
C {devices/lab_pin.sym} -100 170 0 0 {name=l13 lab=in_p}
C {devices/gnd.sym} -100 230 0 0 {name=l14 lab=GND}
C {mirror_pmos.sym} 60 200 0 0 {name=xpmos}
C {devices/lab_pin.sym} -20 180 0 0 {name=l15 lab=in_p}
C {devices/lab_pin.sym} 140 180 0 1 {name=l16 lab=out_p}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=vdd}
C {devices/gnd.sym} 140 220 0 0 {name=l19 lab=GND}
C {devices/vcvs.sym} 260 200 0 0 {name=Ecopyp value=1}
C {devices/lab_pin.sym} 260 170 0 1 {name=l20 lab=out_p}
C {devices/gnd.sym} 260 230 0 0 {name=l21 lab=GND}
C {devices/lab_pin.sym} 220 180 0 0 {name=l22 lab=in_p}
C {devices/gnd.sym} 220 220 0 0 {name=l23 lab=GND}
C {devices/code_shown.sym} 400 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.options num_threads=1
.control
op
let iref = [size mirror_bench iref]
let gain_n = [fingers mirror_nmos B] / [fingers mirror_nmos A]
let ratio_n = -i(ecopyn) / (gain_n * iref)
let ratio_error_percent = abs(ratio_n - 1) * 100
let ratio_percent = (ratio_n - 1) * 100
print ratio_error_percent
print ratio_percent
let gain_p = [fingers mirror_pmos B] / [fingers mirror_pmos A]
let ratio_p = i(ecopyp) / (gain_p * iref)
let ratio_error_percent = abs(ratio_p - 1) * 100
let ratio_pmos_percent = (ratio_p - 1) * 100
print ratio_error_percent
print ratio_pmos_percent
.endc
"}
