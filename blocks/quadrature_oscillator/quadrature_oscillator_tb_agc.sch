v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature oscillator with amplitude control, behavioural study} -300 -470 0 0 0.4 0.4 {}
T {Two-pole OTRA models clip a margin from each rail. R5 is a T-network whose shunt to mid-rail is a} -300 -430 0 0 0.25 0.25 {}
T {behavioural conductance set by the peak detector and PI control. cscale multiplies C1, C4 and Cp} -300 -405 0 0 0.25 0.25 {}
T {(1.235 for the RC product of slow_hot), ilim_b limits B's output current, and C1 starts at kick.} -300 -380 0 0 0.25 0.25 {}
T {R4 lies between C4 and B's minus input, as in the sized netlist.} -300 -355 0 0 0.25 0.25 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -300 200 0 0 {name=Vmid value="\{vdd / 2\}"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l3 lab=mid}
C {devices/gnd.sym} -300 230 0 0 {name=l4 lab=GND}
C {otra_model.sym} 100 -100 0 0 {name=xa
r0="tcleval([expr \{double([size otra_model r0_max])\}])"
cp="tcleval(\{[expr \{double([size otra_model cp])\}] * cscale\})"
p2="tcleval([expr \{double([size otra_model p2])\}])"
rin=\{rin\}
margin=\{margin\}
ilim=1}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l5 lab=a_plus}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l6 lab=a_minus}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l7 lab=v01}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l8 lab=mid}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l9 lab=vdd}
C {devices/gnd.sym} 80 -40 0 0 {name=l10 lab=GND}
C {otra_model.sym} 100 200 0 0 {name=xb
r0="tcleval([expr \{double([size otra_model r0_max])\}])"
cp="tcleval(\{[expr \{double([size otra_model cp])\}] * cscale\})"
p2="tcleval([expr \{double([size otra_model p2])\}])"
rin=\{rin\}
margin=\{margin\}
ilim=\{ilim_b\}}
C {devices/lab_pin.sym} 20 180 0 0 {name=l11 lab=b_plus}
C {devices/lab_pin.sym} 20 220 0 0 {name=l12 lab=b_minus}
C {devices/lab_pin.sym} 180 200 0 1 {name=l13 lab=v02}
C {devices/lab_pin.sym} 100 260 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 80 140 0 0 {name=l15 lab=vdd}
C {devices/gnd.sym} 80 260 0 0 {name=l16 lab=GND}
C {devices/res.sym} 400 -100 0 0 {name=R1 value="tcleval([expr \{double([size network r1])\}])" m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l17 lab=v01}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l18 lab=x}
C {devices/capa.sym} 520 -100 0 0 {name=C1 value="tcleval(\{[expr \{double([size network c1])\}] * cscale\} ic=\{kick\})" m=1}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l20 lab=a_minus}
C {devices/res.sym} 640 -100 0 0 {name=R3 value="tcleval([expr \{double([size network r3])\}])" m=1}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l21 lab=v02}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l22 lab=a_minus}
C {devices/capa.sym} 760 -100 0 0 {name=CL1 value="tcleval([expr \{double([size operating load])\}] ic=\{vdd / 2\})" m=1}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l23 lab=v01}
C {devices/gnd.sym} 760 -70 0 0 {name=l24 lab=GND}
C {devices/res.sym} 400 200 0 0 {name=R2 value="tcleval([expr \{double([size network r2])\}])" m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l25 lab=v01}
C {devices/lab_pin.sym} 400 230 0 0 {name=l26 lab=b_plus}
C {devices/res.sym} 520 140 0 0 {name=R5a value="tcleval([expr \{double([size network r5a])\}])" m=1}
C {devices/lab_pin.sym} 520 110 0 0 {name=l27 lab=v02}
C {devices/lab_pin.sym} 520 170 0 0 {name=l28 lab=t}
C {devices/res.sym} 520 260 0 0 {name=R5b value="tcleval([expr \{double([size network r5b])\}])" m=1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=t}
C {devices/lab_pin.sym} 520 290 0 0 {name=l30 lab=b_plus}
C {devices/capa.sym} 640 200 0 0 {name=C4 value="tcleval(\{[expr \{double([size network c4])\}] * cscale\})" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l31 lab=v02}
C {devices/lab_pin.sym} 640 230 0 0 {name=l32 lab=y}
C {devices/res.sym} 640 320 0 0 {name=R4 value="tcleval([expr \{double([size network r4])\}])" m=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 640 350 0 0 {name=l39 lab=b_minus}
C {devices/capa.sym} 760 200 0 0 {name=CL2 value="tcleval([expr \{double([size operating load])\}] ic=\{vdd / 2\})" m=1}
C {devices/lab_pin.sym} 760 170 0 0 {name=l33 lab=v02}
C {devices/gnd.sym} 760 230 0 0 {name=l34 lab=GND}
C {agc_model.sym} 400 460 0 0 {name=xagc
set_point="tcleval([expr \{double([size operating set_point])\}])"
kp="tcleval([expr \{double([size amplitude_control kp])\}])"
zero="tcleval([expr \{double([size amplitude_control zero])\}])"
ripple="tcleval([expr \{[size amplitude_control ripple] >= 160e3 ? double([size amplitude_control ripple]) : [error ripple_under_160kHz]\}])"
gmax="tcleval([expr \{double([size amplitude_control gmax])\}])"
tfreeze=\{tfreeze\}}
C {devices/lab_pin.sym} 320 440 0 0 {name=l35 lab=v02}
C {devices/lab_pin.sym} 320 480 0 0 {name=l36 lab=mid}
C {devices/lab_pin.sym} 480 460 0 1 {name=l37 lab=t}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=3.3 margin=0.35 rin=200 cscale=1 ilim_b=1 tfreeze=1 stop=50u
.param kick=[expr \{double([size ideal_bench kick])\}]
.csparam stop=\{stop\}
.options num_threads=1
.control
set wr_singlescale
set numdgt = 12
tran 2n $&stop 0 2n uic
wrdata oscillation.txt v(v01) - v(mid) v(v02) - v(mid)
wrdata control.txt v(xagc.detected) v(xagc.conductance)
.endc
"}
