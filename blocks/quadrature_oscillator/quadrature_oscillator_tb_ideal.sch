v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature oscillator with ideal OTRAs} -300 -370 0 0 0.4 0.4 {}
T {R5 is sized for the bench's start-up margin k (at most 1.05), C1 starts at the kick voltage,} -300 -330 0 0 0.25 0.25 {}
T {and the run lasts 16 periods of eq. (13).} -300 -305 0 0 0.25 0.25 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vmid value="\{vdd / 2\}"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=mid}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {otra_ideal.sym} 100 -100 0 0 {name=xa rm="tcleval([expr \{double([size ideal_bench rm])\}])" cp="tcleval([expr \{double([size ideal_bench cp])\}])"}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l3 lab=a_plus}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=a_minus}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l5 lab=v01}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l6 lab=mid}
C {otra_ideal.sym} 100 200 0 0 {name=xb rm="tcleval([expr \{double([size ideal_bench rm])\}])" cp="tcleval([expr \{double([size ideal_bench cp])\}])"}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=b_plus}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 lab=b_minus}
C {devices/lab_pin.sym} 180 200 0 1 {name=l9 lab=v02}
C {devices/lab_pin.sym} 100 260 0 0 {name=l10 lab=mid}
C {devices/res.sym} 400 -100 0 0 {name=R1 value="tcleval([expr \{double([size network r1])\}])" m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l11 lab=v01}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l12 lab=x}
C {devices/capa.sym} 520 -100 0 0 {name=C1 value="tcleval([expr \{double([size network c1])\}] ic=[expr \{double([size ideal_bench kick])\}])" m=1}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l14 lab=a_minus}
C {devices/res.sym} 640 -100 0 0 {name=R3 value="tcleval([expr \{double([size network r3])\}])" m=1}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l15 lab=v02}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l16 lab=a_minus}
C {devices/res.sym} 400 200 0 0 {name=R2 value="tcleval([expr \{double([size network r2])\}])" m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l17 lab=v01}
C {devices/lab_pin.sym} 400 230 0 0 {name=l18 lab=b_plus}
C {devices/res.sym} 520 200 0 0 {name=R5 value="tcleval([expr \{[size ideal_bench k] <= 1.05 ? [size network r2] * [size network r3] / ([size ideal_bench k] * [size network r1]) : [error k_above_1.05]\}])" m=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l19 lab=v02}
C {devices/lab_pin.sym} 520 230 0 0 {name=l20 lab=b_plus}
C {devices/capa.sym} 640 200 0 0 {name=C4 value="tcleval([expr \{double([size network c4])\}])" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l21 lab=v02}
C {devices/lab_pin.sym} 640 230 0 0 {name=l22 lab=b_minus}
C {devices/code_shown.sym} 800 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=3.3
.options num_threads=1
.control
set wr_singlescale
set numdgt = 12
tran 2n [expr \{32 * acos(-1) * sqrt([size network r2] * [size network r3] * [size network c1] * [size network c4])\}] 0 2n uic
wrdata oscillation.txt v(v01) - v(mid) v(v02) - v(mid)
.endc
"}
