v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_nmos_short: hv NMOS mirror 1:4, short channel, in a substrate ring} -160 -190 0 0 0.4 0.4 {}
T {sizes and finger counts from sizes.tcl} -160 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -80 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -140 -50 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -140 -20 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -140 10 0 0 {name=p4 lab=SUB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF
w="tcleval([size mirror_nmos_short w]u)"
l="tcleval([size mirror_nmos_short l]u)"
ng=1
m="tcleval([letter_count mirror_nmos_short A])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=SUB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MOUT
w="tcleval([size mirror_nmos_short w]u)"
l="tcleval([size mirror_nmos_short l]u)"
ng=1
m="tcleval([letter_count mirror_nmos_short B])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=SUB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MDUMMY
w="tcleval([size mirror_nmos_short w]u)"
l="tcleval([size mirror_nmos_short l]u)"
ng=1
m="tcleval([letter_count mirror_nmos_short D])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=SUB}
