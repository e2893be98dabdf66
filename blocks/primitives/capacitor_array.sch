v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitor_array: cap_cmim 1:4 array, 5 um units in a substrate ring} -160 -190 0 0 0.4 0.4 {}
T {unit sides and unit counts from sizes.tcl, dummies shorted to SUB} -160 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -80 0 0 {name=p1 lab=TOPA}
C {devices/iopin.sym} -140 -50 0 0 {name=p2 lab=BOTA}
C {devices/iopin.sym} -140 -20 0 0 {name=p3 lab=TOPB}
C {devices/iopin.sym} -140 10 0 0 {name=p4 lab=BOTB}
C {devices/iopin.sym} -140 40 0 0 {name=p5 lab=SUB}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CA
model=cap_cmim
w="tcleval([size capacitor_array w]e-6)"
l="tcleval([size capacitor_array l]e-6)"
m="tcleval([letter_count capacitor_array A])"
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=TOPA}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=BOTA}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CB
model=cap_cmim
w="tcleval([size capacitor_array w]e-6)"
l="tcleval([size capacitor_array l]e-6)"
m="tcleval([letter_count capacitor_array B])"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=TOPB}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=BOTB}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CDUMMY
model=cap_cmim
w="tcleval([size capacitor_array w]e-6)"
l="tcleval([size capacitor_array l]e-6)"
m="tcleval([letter_count capacitor_array D])"
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 lab=SUB}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 lab=SUB}
