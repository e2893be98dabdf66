v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor ratio at DC} -300 -330 0 0 0.4 0.4 {}
T {A and B of each array carry the same current, which puts vunit across each unit.} -300 -290 0 0 0.25 0.25 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -100 -100 0 0 {name=Ia_array value="tcleval([unit_current resistor_array])"}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l4 lab=a_array}
C {devices/isource.sym} 260 -100 0 0 {name=Ib_array value="tcleval([unit_current resistor_array])"}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l6 lab=b_array}
C {resistor_array.sym} 80 -40 0 0 {name=xarray}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l7 lab=a_array}
C {devices/gnd.sym} 0 -20 0 0 {name=l8 lab=GND}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l9 lab=b_array}
C {devices/gnd.sym} 160 -20 0 0 {name=l10 lab=GND}
C {devices/gnd.sym} 80 20 0 0 {name=l11 lab=GND}
C {devices/isource.sym} -100 140 0 0 {name=Ia_narrow value="tcleval([unit_current resistor_array_narrow])"}
C {devices/lab_pin.sym} -100 110 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -100 170 0 0 {name=l13 lab=a_narrow}
C {devices/isource.sym} 260 140 0 0 {name=Ib_narrow value="tcleval([unit_current resistor_array_narrow])"}
C {devices/lab_pin.sym} 260 110 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 260 170 0 0 {name=l15 lab=b_narrow}
C {resistor_array_narrow.sym} 80 200 0 0 {name=xnarrow}
C {devices/lab_pin.sym} 0 180 0 0 {name=l16 lab=a_narrow}
C {devices/gnd.sym} 0 220 0 0 {name=l17 lab=GND}
C {devices/lab_pin.sym} 160 180 0 1 {name=l18 lab=b_narrow}
C {devices/gnd.sym} 160 220 0 0 {name=l19 lab=GND}
C {devices/gnd.sym} 80 260 0 0 {name=l20 lab=GND}
C {devices/isource.sym} -100 380 0 0 {name=Ia_wide value="tcleval([unit_current resistor_array_wide])"}
C {devices/lab_pin.sym} -100 350 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -100 410 0 0 {name=l22 lab=a_wide}
C {devices/isource.sym} 260 380 0 0 {name=Ib_wide value="tcleval([unit_current resistor_array_wide])"}
C {devices/lab_pin.sym} 260 350 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 260 410 0 0 {name=l24 lab=b_wide}
C {resistor_array_wide.sym} 80 440 0 0 {name=xwide}
C {devices/lab_pin.sym} 0 420 0 0 {name=l25 lab=a_wide}
C {devices/gnd.sym} 0 460 0 0 {name=l26 lab=GND}
C {devices/lab_pin.sym} 160 420 0 1 {name=l27 lab=b_wide}
C {devices/gnd.sym} 160 460 0 0 {name=l28 lab=GND}
C {devices/gnd.sym} 80 500 0 0 {name=l29 lab=GND}
C {devices/code_shown.sym} 400 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.options num_threads=1
.control
op
let gain = [letter_count resistor_array B] / [letter_count resistor_array A]
let ratio = v(b_array) / (gain * v(a_array))
let ratio_error_percent = abs(ratio - 1) * 100
let ratio_signed_percent = (ratio - 1) * 100
print ratio_error_percent
print ratio_signed_percent
let gain = [letter_count resistor_array_narrow B] / [letter_count resistor_array_narrow A]
let ratio = v(b_narrow) / (gain * v(a_narrow))
let ratio_error_percent = abs(ratio - 1) * 100
let ratio_narrow_percent = (ratio - 1) * 100
print ratio_error_percent
print ratio_narrow_percent
let gain = [letter_count resistor_array_wide B] / [letter_count resistor_array_wide A]
let ratio = v(b_wide) / (gain * v(a_wide))
let ratio_error_percent = abs(ratio - 1) * 100
let ratio_wide_percent = (ratio - 1) * 100
print ratio_error_percent
print ratio_wide_percent
.endc
"}
