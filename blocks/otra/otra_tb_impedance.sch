v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTRA input impedance and Cp at 1 MHz, with the oscillator's R3 and output load} -300 -470 0 0 0.4 0.4 {}
T {An AC current is put into INP, then into INN. Ammeters give the current that enters each pin, so Rm = V(OUT) / (I(INP) - I(INN)) is exact.} -300 -430 0 0 0.25 0.25 {}
T {R3 is an ideal resistor of the sized value. Cp is Im(1/Rm) / w at 1 MHz, the single-pole model 1/Rm = G0 + s Cp.} -300 -405 0 0 0.25 0.25 {}
T {The second pole fits 1/Rm = (G0 + s Cp)(1 + s/p2) at 1 MHz, with G0 taken at the low frequency.} -300 -380 0 0 0.25 0.25 {}
T {The two analyses together give each input's own transresistance, and Cp from each.} -300 -355 0 0 0.25 0.25 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {devices/ammeter.sym} -160 0 0 0 {name=Vsupply savecurrent=false}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -160 30 0 0 {name=l4 lab=vdd_otra}
C {bias.sym} 0 300 0 0 {name=xbias}
C {devices/lab_pin.sym} 80 280 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 80 320 0 1 {name=l6 lab=ibb}
C {devices/lab_pin.sym} 0 220 0 0 {name=l7 lab=vdd}
C {devices/gnd.sym} 0 380 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 200 300 0 0 {name=Vibb value="tcleval([size otra_bench ibb_drop])"}
C {devices/lab_pin.sym} 200 270 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 200 330 0 0 {name=l10 lab=ibb}
C {otra.sym} 300 0 0 0 {name=xotra}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 220 40 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 380 0 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 380 40 0 1 {name=l15 lab=ref}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l16 lab=vdd_otra}
C {devices/gnd.sym} 300 100 0 0 {name=l17 lab=GND}
C {devices/isource.sym} 0 -170 2 0 {name=Iinp value="dc 0 ac 1"}
C {devices/gnd.sym} 0 -140 0 0 {name=l18 lab=GND}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l19 lab=inp_drive}
C {devices/ammeter.sym} 100 -170 0 0 {name=Vsense_inp savecurrent=false}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l20 lab=inp_drive}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l21 lab=inp}
C {devices/isource.sym} 500 -170 2 0 {name=Iinn value="dc 0 ac 0"}
C {devices/gnd.sym} 500 -140 0 0 {name=l22 lab=GND}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l23 lab=inn_drive}
C {devices/ammeter.sym} 600 -170 0 0 {name=Vsense_inn savecurrent=false}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l24 lab=inn_drive}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l25 lab=inn}
C {devices/res.sym} 700 -170 0 0 {name=R3 value="tcleval([size network r3])" m=1}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l27 lab=inn_drive}
C {devices/capa.sym} 500 100 0 0 {name=Cload value="tcleval([size operating load])" m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l28 lab=out}
C {devices/gnd.sym} 500 130 0 0 {name=l29 lab=GND}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.options num_threads=1
.control
let omega = 2 * pi * [size otra_bench f_test]
let capacitance = sqrt(([size network c1] + [size damping cp]) * ([size network c4] + [size damping cp]))
let f_oscillation = 1 / (2 * pi * sqrt([size network r2] * [size network r3]) * capacitance)

* Vectors made before any analysis live in the constants plot, which the
* later plots see. A G0 that was never set stays 0 and gives no p2.
let g0 = 0
let out_plus = 0
let inp_plus = 0
let inn_plus = 0

* Current into INP
ac lin 1 [size otra_bench f_low] [size otra_bench f_low]
let g0 = real((i(vsense_inp) - i(vsense_inn)) / v(out))
ac lin 1 [size otra_bench f_test] [size otra_bench f_test]
let admittance = (i(vsense_inp) - i(vsense_inn)) / v(out)
let out_plus = v(out)
let inp_plus = i(vsense_inp)
let inn_plus = i(vsense_inn)
let input_ohm = abs(v(inp) / i(vsense_inp))
let cp_ff = imag(admittance) / omega * 1e15
let rm_conductance_us = real(admittance) * 1e6
let rm_susceptance_us = imag(admittance) * 1e6
print input_ohm
print cp_ff
print rm_conductance_us
print rm_susceptance_us

* Second pole. With 1/Rm = Re + j Im at w, x = 1/p2 solves
* G0 x^2 - (Im / w) x + (G0 - Re) / w^2 = 0. The small root is written so
* that a small G0 loses no digits, and exists only with a phase lag.
let linear = imag(admittance) / omega
let constant = (g0 - real(admittance)) / omega^2
if (constant > 0) & (g0 > 0)
  let p2_mhz = (linear + sqrt(linear^2 - 4 * g0 * constant)) / (2 * constant) / (2 * pi * 1e6)
  print p2_mhz
end

* At the oscillation frequency of the sized network
ac lin 1 $&f_oscillation $&f_oscillation
let admittance = (i(vsense_inp) - i(vsense_inn)) / v(out)
let rm_conductance_f0_us = real(admittance) * 1e6
let rm_susceptance_f0_us = imag(admittance) * 1e6
print rm_conductance_f0_us
print rm_susceptance_f0_us

* Current into INN
alter iinp acmag = 0
alter iinn acmag = 1
ac lin 1 [size otra_bench f_test] [size otra_bench f_test]
let input_ohm = abs(v(inn) / i(vsense_inn))
print input_ohm

* Each input's own transresistance, from V(OUT) = Rp I(INP) - Rn I(INN)
* in both analyses. Cp from INN is the one that adds to C1 and C4.
let determinant = inn_plus * i(vsense_inp) - inp_plus * i(vsense_inn)
let rm_plus = (inn_plus * v(out) - out_plus * i(vsense_inn)) / determinant
let rm_minus = (inp_plus * v(out) - out_plus * i(vsense_inp)) / determinant
let cp_inp_ff = imag(1 / rm_plus) / omega * 1e15
let cp_inn_ff = imag(1 / rm_minus) / omega * 1e15
print cp_inp_ff
print cp_inn_ff
.endc
"}
