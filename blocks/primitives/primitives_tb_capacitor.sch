v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor ratio of the cap_cmim arrays} -300 -330 0 0 0.4 0.4 {}
T {One capacitor at a time: its top plate driven at DC vdd with 1 V AC, its bottom plate sensed by a 0 V source,} -300 -290 0 0 0.25 0.25 {}
T {the other capacitor and the substrate at ground.} -300 -265 0 0 0.25 0.25 {}
C {devices/vsource.sym} -200 0 0 0 {name=Vtopa value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=topa}
C {devices/gnd.sym} -200 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 250 0 0 0 {name=Vsensea value=0}
C {devices/lab_pin.sym} 250 -30 0 1 {name=l3 lab=bota}
C {devices/gnd.sym} 250 30 0 0 {name=l4 lab=GND}
C {capacitor_array.sym} 60 -60 0 0 {name=xa}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=topa}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=bota}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l7 lab=GND}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l8 lab=GND}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l9 lab=GND}
C {devices/vsource.sym} 500 0 0 0 {name=Vtopb value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l10 lab=topb}
C {devices/gnd.sym} 500 30 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 950 0 0 0 {name=Vsenseb value=0}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l12 lab=botb}
C {devices/gnd.sym} 950 30 0 0 {name=l13 lab=GND}
C {capacitor_array.sym} 760 -60 0 0 {name=xb}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l16 lab=topb}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l17 lab=botb}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l18 lab=GND}
C {devices/vsource.sym} -200 300 0 0 {name=Vtopa_12 value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} -200 270 0 0 {name=l19 lab=topa_12}
C {devices/gnd.sym} -200 330 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 250 300 0 0 {name=Vsensea_12 value=0}
C {devices/lab_pin.sym} 250 270 0 1 {name=l21 lab=bota_12}
C {devices/gnd.sym} 250 330 0 0 {name=l22 lab=GND}
C {capacitor_array_12.sym} 60 240 0 0 {name=xa_12}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=topa_12}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 lab=bota_12}
C {devices/lab_pin.sym} 140 200 0 1 {name=l25 lab=GND}
C {devices/lab_pin.sym} 140 220 0 1 {name=l26 lab=GND}
C {devices/lab_pin.sym} 140 280 0 1 {name=l27 lab=GND}
C {devices/vsource.sym} 500 300 0 0 {name=Vtopb_12 value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} 500 270 0 0 {name=l28 lab=topb_12}
C {devices/gnd.sym} 500 330 0 0 {name=l29 lab=GND}
C {devices/vsource.sym} 950 300 0 0 {name=Vsenseb_12 value=0}
C {devices/lab_pin.sym} 950 270 0 1 {name=l30 lab=botb_12}
C {devices/gnd.sym} 950 330 0 0 {name=l31 lab=GND}
C {capacitor_array_12.sym} 760 240 0 0 {name=xb_12}
C {devices/lab_pin.sym} 680 200 0 0 {name=l32 lab=GND}
C {devices/lab_pin.sym} 680 220 0 0 {name=l33 lab=GND}
C {devices/lab_pin.sym} 840 200 0 1 {name=l34 lab=topb_12}
C {devices/lab_pin.sym} 840 220 0 1 {name=l35 lab=botb_12}
C {devices/lab_pin.sym} 840 280 0 1 {name=l36 lab=GND}
C {devices/vsource.sym} -200 600 0 0 {name=Vtopa_30 value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} -200 570 0 0 {name=l37 lab=topa_30}
C {devices/gnd.sym} -200 630 0 0 {name=l38 lab=GND}
C {devices/vsource.sym} 250 600 0 0 {name=Vsensea_30 value=0}
C {devices/lab_pin.sym} 250 570 0 1 {name=l39 lab=bota_30}
C {devices/gnd.sym} 250 630 0 0 {name=l40 lab=GND}
C {capacitor_array_30.sym} 60 540 0 0 {name=xa_30}
C {devices/lab_pin.sym} -20 500 0 0 {name=l41 lab=topa_30}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=bota_30}
C {devices/lab_pin.sym} 140 500 0 1 {name=l43 lab=GND}
C {devices/lab_pin.sym} 140 520 0 1 {name=l44 lab=GND}
C {devices/lab_pin.sym} 140 580 0 1 {name=l45 lab=GND}
C {devices/vsource.sym} 500 600 0 0 {name=Vtopb_30 value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} 500 570 0 0 {name=l46 lab=topb_30}
C {devices/gnd.sym} 500 630 0 0 {name=l47 lab=GND}
C {devices/vsource.sym} 950 600 0 0 {name=Vsenseb_30 value=0}
C {devices/lab_pin.sym} 950 570 0 1 {name=l48 lab=botb_30}
C {devices/gnd.sym} 950 630 0 0 {name=l49 lab=GND}
C {capacitor_array_30.sym} 760 540 0 0 {name=xb_30}
C {devices/lab_pin.sym} 680 500 0 0 {name=l50 lab=GND}
C {devices/lab_pin.sym} 680 520 0 0 {name=l51 lab=GND}
C {devices/lab_pin.sym} 840 500 0 1 {name=l52 lab=topb_30}
C {devices/lab_pin.sym} 840 520 0 1 {name=l53 lab=botb_30}
C {devices/lab_pin.sym} 840 580 0 1 {name=l54 lab=GND}
C {devices/code_shown.sym} 1000 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.options num_threads=1
.control
ac lin 1 [size capacitor_bench frequency] [size capacitor_bench frequency]
let omega = 2 * pi * [size capacitor_bench frequency]
let ca = imag(i(vsensea)) / omega
let cb = imag(i(vsenseb)) / omega
let ratio = cb / (ca * [letter_count capacitor_array B] / [letter_count capacitor_array A])
let ratio_error_percent = abs(ratio - 1) * 100
let ratio_signed_percent = (ratio - 1) * 100
print ratio_error_percent
print ratio_signed_percent
let ca = imag(i(vsensea_12)) / omega
let cb = imag(i(vsenseb_12)) / omega
let ratio = cb / (ca * [letter_count capacitor_array_12 B] / [letter_count capacitor_array_12 A])
let ratio_error_percent = abs(ratio - 1) * 100
let ratio_signed_12_percent = (ratio - 1) * 100
print ratio_error_percent
print ratio_signed_12_percent
let ca = imag(i(vsensea_30)) / omega
let cb = imag(i(vsenseb_30)) / omega
let ratio = cb / (ca * [letter_count capacitor_array_30 B] / [letter_count capacitor_array_30 A])
let ratio_error_percent = abs(ratio - 1) * 100
let ratio_signed_30_percent = (ratio - 1) * 100
print ratio_error_percent
print ratio_signed_30_percent
.endc
"}
