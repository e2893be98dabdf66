v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplitude_control: trough detector, set point, PI amplifier with clamp, shunt driver} -200 -270 0 0 0.3 0.3 {}
T {sizes from sizes.tcl (block control); PMOS sources are 0.5 uA units on OTRA B's IBIAS} -200 -240 0 0 0.3 0.3 {}
T {the shunt gate follows a replica diode, so the shunt's conductance grows as the root of the drive current} -200 -210 0 0 0.3 0.3 {}
T {the clamp holds the integrator at the drive transistor's threshold, where the shunt is off} -200 -180 0 0 0.3 0.3 {}
T {the shunt returns to B's minus input, and MBALANCE takes the replica's current back out of it} -200 -150 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=V01}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=V02}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=REF}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=T}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=RETURN}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MFEED
w="tcleval([size control unit_w]u)"
l="tcleval([size control unit_l]u)"
ng=1
m="tcleval([size control feed_units])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MBIAS
w="tcleval([size control sink_w]u)"
l="tcleval([size control sink_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MFOLLOW1
w="tcleval([size control follower_w]u)"
l="tcleval([size control follower_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=P}
C {devices/lab_pin.sym} 500 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 lab=V01}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MFOLLOW2
w="tcleval([size control follower_w]u)"
l="tcleval([size control follower_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l13 lab=P}
C {devices/lab_pin.sym} 740 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l15 lab=V02}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MBLEED
w="tcleval([size control unit_w]u)"
l="tcleval([size control unit_l]u)"
ng=1
m="tcleval([size control bleed_units])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 980 30 0 1 {name=l18 lab=P}
C {devices/lab_pin.sym} 940 0 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CHOLD
w="tcleval([size control cap_side]u)"
l="tcleval([size control cap_side]u)"
model=cap_cmim
spiceprefix=X
m="tcleval([size control hold_units])"
}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l21 lab=P}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MREPLICA
w="tcleval([size control follower_w]u)"
l="tcleval([size control follower_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l23 lab=Q}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l25 lab=REF}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l26 lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MSETSOURCE
w="tcleval([size control unit_w]u)"
l="tcleval([size control unit_l]u)"
ng=1
m="tcleval([size control set_source_units])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l28 lab=Q}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RSET
w="tcleval([size control res_w]u)"
l="tcleval([size control set_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 170 0 1 {name=l31 lab=Q}
C {devices/lab_pin.sym} 0 230 0 1 {name=l32 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MSETSINK
w="tcleval([size control set_w]u)"
l="tcleval([size control sink_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 170 0 1 {name=l33 lab=S}
C {devices/lab_pin.sym} 260 230 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 260 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MPAIRP
w="tcleval([size control pair_w]u)"
l="tcleval([size control pair_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 170 0 1 {name=l37 lab=DRAINP}
C {devices/lab_pin.sym} 500 230 0 1 {name=l38 lab=SOURCEP}
C {devices/lab_pin.sym} 460 200 0 0 {name=l39 lab=P}
C {devices/lab_pin.sym} 500 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MPAIRS
w="tcleval([size control pair_w]u)"
l="tcleval([size control pair_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 0 1 {name=l41 lab=DRAINS}
C {devices/lab_pin.sym} 740 230 0 1 {name=l42 lab=SOURCES}
C {devices/lab_pin.sym} 700 200 0 0 {name=l43 lab=S}
C {devices/lab_pin.sym} 740 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=RDEGEN
w="tcleval([size control res_w]u)"
l="tcleval([size control degeneration_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 960 170 0 1 {name=l45 lab=SOURCEP}
C {devices/lab_pin.sym} 960 230 0 1 {name=l46 lab=SOURCES}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MTAILP
w="tcleval([size control sink_w]u)"
l="tcleval([size control sink_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l47 lab=SOURCEP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l49 lab=VBN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MTAILS
w="tcleval([size control sink_w]u)"
l="tcleval([size control sink_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l51 lab=SOURCES}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MLOADP
w="tcleval([size control load_w]u)"
l="tcleval([size control load_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l56 lab=DRAINP}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l57 lab=DRAINP}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MLOADS
w="tcleval([size control load_w]u)"
l="tcleval([size control load_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l60 lab=DRAINS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l61 lab=DRAINS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MCOPYP
w="tcleval([size control load_w]u)"
l="tcleval([size control load_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 260 430 0 1 {name=l64 lab=MIRROR}
C {devices/lab_pin.sym} 220 400 0 0 {name=l65 lab=DRAINP}
C {devices/lab_pin.sym} 260 400 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MCOPYS
w="tcleval([size control load_w]u)"
l="tcleval([size control load_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 500 430 0 1 {name=l68 lab=CONTROL}
C {devices/lab_pin.sym} 460 400 0 0 {name=l69 lab=DRAINS}
C {devices/lab_pin.sym} 500 400 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MMIRROR
w="tcleval([size control load_w]u)"
l="tcleval([size control load_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 370 0 1 {name=l71 lab=MIRROR}
C {devices/lab_pin.sym} 740 430 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 700 400 0 0 {name=l73 lab=MIRROR}
C {devices/lab_pin.sym} 740 400 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MMIRRORCOPY
w="tcleval([size control load_w]u)"
l="tcleval([size control load_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 370 0 1 {name=l75 lab=CONTROL}
C {devices/lab_pin.sym} 980 430 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 940 400 0 0 {name=l77 lab=MIRROR}
C {devices/lab_pin.sym} 980 400 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RZERO
w="tcleval([size control res_w]u)"
l="tcleval([size control zero_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l79 lab=CONTROL}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l80 lab=INTEGRAL}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CINTEGRAL
w="tcleval([size control cap_side]u)"
l="tcleval([size control cap_side]u)"
model=cap_cmim
spiceprefix=X
m="tcleval([size control integrator_units])"
}
C {devices/lab_pin.sym} 1440 370 0 1 {name=l81 lab=INTEGRAL}
C {devices/lab_pin.sym} 1440 430 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=CRIPPLE
w="tcleval([size control ripple_side]u)"
l="tcleval([size control ripple_side]u)"
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l83 lab=CONTROL}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MCLAMPFEED
w="tcleval([size control clamp_feed_w]u)"
l="tcleval([size control unit_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l86 lab=CLAMPGATE}
C {devices/lab_pin.sym} -20 600 0 0 {name=l87 lab=IBIAS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MSTACK
w="tcleval([size control clamp_w]u)"
l="tcleval([size control clamp_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 570 0 1 {name=l89 lab=CLAMPGATE}
C {devices/lab_pin.sym} 260 630 0 1 {name=l90 lab=STACK}
C {devices/lab_pin.sym} 220 600 0 0 {name=l91 lab=CLAMPGATE}
C {devices/lab_pin.sym} 260 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MSTACKBASE
w="tcleval([size control drive_w]u)"
l="tcleval([size control drive_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 570 0 1 {name=l93 lab=STACK}
C {devices/lab_pin.sym} 500 630 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 460 600 0 0 {name=l95 lab=STACK}
C {devices/lab_pin.sym} 500 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MCLAMP
w="tcleval([size control clamp_w]u)"
l="tcleval([size control clamp_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 570 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 740 630 0 1 {name=l98 lab=INTEGRAL}
C {devices/lab_pin.sym} 700 600 0 0 {name=l99 lab=CLAMPGATE}
C {devices/lab_pin.sym} 740 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MDRIVE
w="tcleval([size control drive_w]u)"
l="tcleval([size control drive_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 570 0 1 {name=l101 lab=DRIVE}
C {devices/lab_pin.sym} 980 630 0 1 {name=l102 lab=DRIVESOURCE}
C {devices/lab_pin.sym} 940 600 0 0 {name=l103 lab=CONTROL}
C {devices/lab_pin.sym} 980 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RDRIVE
w="tcleval([size control res_w]u)"
l="tcleval([size control drive_res_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l105 lab=DRIVESOURCE}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MDRIVELOAD
w="tcleval([size control driver_w]u)"
l="tcleval([size control driver_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l108 lab=DRIVE}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l109 lab=DRIVE}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MDRIVECOPY
w="tcleval([size control driver_w]u)"
l="tcleval([size control driver_l]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l112 lab=GATE}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l113 lab=DRIVE}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MBALANCE
w="tcleval([size control drive_w]u)"
l="tcleval([size control drive_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l115 lab=RETURN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l116 lab=BALANCESOURCE}
C {devices/lab_pin.sym} -20 800 0 0 {name=l117 lab=CONTROL}
C {devices/lab_pin.sym} 20 800 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/rppd.sym} 240 800 0 0 {name=RBALANCE
w="tcleval([size control res_w]u)"
l="tcleval([size control drive_res_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 770 0 1 {name=l119 lab=BALANCESOURCE}
C {devices/lab_pin.sym} 240 830 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MREPLICAG
w="tcleval([size control replica_w]u)"
l="tcleval([size control shunt_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 770 0 1 {name=l121 lab=GATE}
C {devices/lab_pin.sym} 500 830 0 1 {name=l122 lab=RETURN}
C {devices/lab_pin.sym} 460 800 0 0 {name=l123 lab=GATE}
C {devices/lab_pin.sym} 500 800 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MSHUNT
w="tcleval([size control shunt_w]u)"
l="tcleval([size control shunt_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 770 0 1 {name=l125 lab=T}
C {devices/lab_pin.sym} 740 830 0 1 {name=l126 lab=RETURN}
C {devices/lab_pin.sym} 700 800 0 0 {name=l127 lab=GATE}
C {devices/lab_pin.sym} 740 800 0 1 {name=l128 lab=VSS}
