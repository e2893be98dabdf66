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
C {devices/isource.sym} -100 460 0 0 {name=Irefs value="tcleval([size mirror_bench iref])"}
C {devices/lab_pin.sym} -100 430 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -100 490 0 0 {name=l25 lab=in_s}
C {mirror_nmos_short.sym} 60 500 0 0 {name=xshort}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=in_s}
C {devices/lab_pin.sym} 140 480 0 1 {name=l27 lab=out_s}
C {devices/gnd.sym} -20 520 0 0 {name=l28 lab=GND}
C {devices/gnd.sym} 140 520 0 0 {name=l29 lab=GND}
C {devices/vcvs.sym} 260 500 0 0 {name=Ecopys value=1}
C {devices/lab_pin.sym} 260 470 0 1 {name=l30 lab=out_s}
C {devices/gnd.sym} 260 530 0 0 {name=l31 lab=GND}
C {devices/lab_pin.sym} 220 480 0 0 {name=l32 lab=in_s}
C {devices/gnd.sym} 220 520 0 0 {name=l33 lab=GND}
C {devices/isource.sym} -100 760 0 0 {name=Irefw value="tcleval([size mirror_bench iref])"}
C {devices/lab_pin.sym} -100 730 0 0 {name=l34 lab=in_w}
C {devices/gnd.sym} -100 790 0 0 {name=l35 lab=GND}
C {mirror_pmos_wide.sym} 60 760 0 0 {name=xwide}
C {devices/lab_pin.sym} -20 740 0 0 {name=l36 lab=in_w}
C {devices/lab_pin.sym} 140 740 0 1 {name=l37 lab=out_w}
C {devices/lab_pin.sym} 140 720 0 1 {name=l38 lab=out2_w}
C {devices/lab_pin.sym} -20 780 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l40 lab=vdd}
C {devices/gnd.sym} 140 780 0 0 {name=l41 lab=GND}
C {devices/vcvs.sym} 260 760 0 0 {name=Ecopyw value=1}
C {devices/lab_pin.sym} 260 730 0 1 {name=l42 lab=out_w}
C {devices/gnd.sym} 260 790 0 0 {name=l43 lab=GND}
C {devices/lab_pin.sym} 220 740 0 0 {name=l44 lab=in_w}
C {devices/gnd.sym} 220 780 0 0 {name=l45 lab=GND}
C {devices/vcvs.sym} 400 760 0 0 {name=Ecopyw2 value=1}
C {devices/lab_pin.sym} 400 730 0 1 {name=l46 lab=out2_w}
C {devices/gnd.sym} 400 790 0 0 {name=l47 lab=GND}
C {devices/lab_pin.sym} 360 740 0 0 {name=l48 lab=in_w}
C {devices/gnd.sym} 360 780 0 0 {name=l49 lab=GND}
C {devices/code_shown.sym} 400 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.options num_threads=1
.control
op
let iref = [size mirror_bench iref]
let gain_n = [letter_count mirror_nmos B] / [letter_count mirror_nmos A]
let ratio_n = -i(ecopyn) / (gain_n * iref)
let ratio_error_percent = abs(ratio_n - 1) * 100
let ratio_percent = (ratio_n - 1) * 100
print ratio_error_percent
print ratio_percent
let gain_p = [letter_count mirror_pmos B] / [letter_count mirror_pmos A]
let ratio_p = i(ecopyp) / (gain_p * iref)
let ratio_error_percent = abs(ratio_p - 1) * 100
let ratio_pmos_percent = (ratio_p - 1) * 100
print ratio_error_percent
print ratio_pmos_percent
let gain_s = [letter_count mirror_nmos_short B] / [letter_count mirror_nmos_short A]
let ratio_s = -i(ecopys) / (gain_s * iref)
let ratio_error_percent = abs(ratio_s - 1) * 100
print ratio_error_percent
let gain_w = [letter_count mirror_pmos_wide B] / [letter_count mirror_pmos_wide A]
let ratio_w = i(ecopyw) / (gain_w * iref)
let ratio_error_percent = abs(ratio_w - 1) * 100
print ratio_error_percent
let gain_w2 = [letter_count mirror_pmos_wide C] / [letter_count mirror_pmos_wide A]
let ratio_w2 = i(ecopyw2) / (gain_w2 * iref)
let ratio_error_percent = abs(ratio_w2 - 1) * 100
print ratio_error_percent
.endc
"}
