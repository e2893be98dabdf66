v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_pmos: hv PMOS common-centroid pair in an n-well ring and a substrate ring} -160 -250 0 0 0.4 0.4 {}
T {sizes and finger counts from sizes.tcl, dummies shorted to S} -160 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -140 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -140 -110 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} -140 -80 0 0 {name=p3 lab=GA}
C {devices/iopin.sym} -140 -50 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -140 -20 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -140 10 0 0 {name=p6 lab=WELL}
C {devices/iopin.sym} -140 40 0 0 {name=p7 lab=SUB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA
w="tcleval([size pair_pmos w]u)"
l="tcleval([size pair_pmos l]u)"
ng=1
m="tcleval([letter_count pair_pmos A])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=WELL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB
w="tcleval([size pair_pmos w]u)"
l="tcleval([size pair_pmos l]u)"
ng=1
m="tcleval([letter_count pair_pmos B])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=WELL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MDUMMY
w="tcleval([size pair_pmos w]u)"
l="tcleval([size pair_pmos l]u)"
ng=1
m="tcleval([letter_count pair_pmos D])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=WELL}
