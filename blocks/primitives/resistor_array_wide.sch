v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor_array_wide: rppd A and B in a 1:4 ratio, 2 um units, in a substrate ring} -160 -190 0 0 0.4 0.4 {}
T {unit W and L from sizes.tcl, one instance a unit in series order; the unit counts must equal those of sizes.tcl, which LVS checks} -160 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -80 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} -140 -50 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} -140 -20 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} -140 10 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -140 40 0 0 {name=p5 lab=SUB}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA1
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=A1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=a_1}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RA2
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=a_1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 lab=a_2}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RA3
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=a_2}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 lab=A2}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RB1
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 130 0 0 {name=l7 lab=B1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l8 lab=b_1}
C {sg13g2_pr/rppd.sym} 120 160 0 0 {name=RB2
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 130 0 0 {name=l9 lab=b_1}
C {devices/lab_pin.sym} 120 190 0 0 {name=l10 lab=b_2}
C {sg13g2_pr/rppd.sym} 240 160 0 0 {name=RB3
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 130 0 0 {name=l11 lab=b_2}
C {devices/lab_pin.sym} 240 190 0 0 {name=l12 lab=b_3}
C {sg13g2_pr/rppd.sym} 360 160 0 0 {name=RB4
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 130 0 0 {name=l13 lab=b_3}
C {devices/lab_pin.sym} 360 190 0 0 {name=l14 lab=b_4}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=RB5
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 130 0 0 {name=l15 lab=b_4}
C {devices/lab_pin.sym} 480 190 0 0 {name=l16 lab=b_5}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=RB6
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 130 0 0 {name=l17 lab=b_5}
C {devices/lab_pin.sym} 600 190 0 0 {name=l18 lab=b_6}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=RB7
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 130 0 0 {name=l19 lab=b_6}
C {devices/lab_pin.sym} 720 190 0 0 {name=l20 lab=b_7}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=RB8
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 130 0 0 {name=l21 lab=b_7}
C {devices/lab_pin.sym} 840 190 0 0 {name=l22 lab=b_8}
C {sg13g2_pr/rppd.sym} 960 160 0 0 {name=RB9
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 960 130 0 0 {name=l23 lab=b_8}
C {devices/lab_pin.sym} 960 190 0 0 {name=l24 lab=b_9}
C {sg13g2_pr/rppd.sym} 1080 160 0 0 {name=RB10
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l25 lab=b_9}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l26 lab=b_10}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RB11
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l27 lab=b_10}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l28 lab=b_11}
C {sg13g2_pr/rppd.sym} 1320 160 0 0 {name=RB12
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l29 lab=b_11}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l30 lab=B2}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RD1
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l31 lab=SUB}
C {devices/lab_pin.sym} 0 350 0 0 {name=l32 lab=SUB}
C {sg13g2_pr/rppd.sym} 120 320 0 0 {name=RD2
w="tcleval([size resistor_array_wide w]u)"
l="tcleval([size resistor_array_wide l]u)"
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 290 0 0 {name=l33 lab=SUB}
C {devices/lab_pin.sym} 120 350 0 0 {name=l34 lab=SUB}
