v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Systematic input offset of the common-centroid pairs} -520 -420 0 0 0.4 0.4 {}
T {A tail current feeds S, both drains sit at one voltage through 0 V ammeters and gate A at a fixed voltage.} -520 -380 0 0 0.25 0.25 {}
T {A high-gain source, limited to the swing, moves gate B until the drain currents are equal, so V(GB) - V(GA) is the offset.} -520 -355 0 0 0.25 0.25 {}
C {devices/vsource.sym} -520 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -520 -230 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -520 -170 0 0 {name=l2 lab=GND}
C {pair_nmos.sym} 0 0 0 0 {name=xn}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l3 lab=da_n}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 lab=ga_n}
C {devices/lab_pin.sym} -80 40 0 0 {name=l5 lab=s_n}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l6 lab=db_n}
C {devices/lab_pin.sym} 80 0 0 1 {name=l7 lab=gb_n}
C {devices/gnd.sym} 80 40 0 0 {name=l8 lab=GND}
C {devices/ammeter.sym} -220 -120 0 0 {name=Vda_n savecurrent=false}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -220 -90 0 0 {name=l10 lab=da_n}
C {devices/ammeter.sym} 220 -120 0 0 {name=Vdb_n savecurrent=false}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l12 lab=db_n}
C {devices/isource.sym} -220 140 0 0 {name=Itail_n value="tcleval([size pair_bench itail])"}
C {devices/lab_pin.sym} -220 110 0 0 {name=l13 lab=s_n}
C {devices/gnd.sym} -220 170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -360 140 0 0 {name=Vcm_n value="tcleval([size pair_bench vcm_nmos])"}
C {devices/lab_pin.sym} -360 110 0 0 {name=l15 lab=ga_n}
C {devices/gnd.sym} -360 170 0 0 {name=l16 lab=GND}
C {devices/bsource.sym} 220 140 0 0 {name=Bgate_n VAR=V FUNC="tcleval([size pair_bench swing] * tanh([size pair_bench gain] * (i(vda_n) - i(vdb_n)) / [size pair_bench swing]))" m=1}
C {devices/lab_pin.sym} 220 110 0 0 {name=l17 lab=gb_n}
C {devices/lab_pin.sym} 220 170 0 0 {name=l18 lab=ga_n}
C {pair_nmos_small.sym} 0 400 0 0 {name=xs}
C {devices/lab_pin.sym} -80 360 0 0 {name=l19 lab=da_s}
C {devices/lab_pin.sym} -80 400 0 0 {name=l20 lab=ga_s}
C {devices/lab_pin.sym} -80 440 0 0 {name=l21 lab=s_s}
C {devices/lab_pin.sym} 80 360 0 1 {name=l22 lab=db_s}
C {devices/lab_pin.sym} 80 400 0 1 {name=l23 lab=gb_s}
C {devices/gnd.sym} 80 440 0 0 {name=l24 lab=GND}
C {devices/ammeter.sym} -220 280 0 0 {name=Vda_s savecurrent=false}
C {devices/lab_pin.sym} -220 250 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -220 310 0 0 {name=l26 lab=da_s}
C {devices/ammeter.sym} 220 280 0 0 {name=Vdb_s savecurrent=false}
C {devices/lab_pin.sym} 220 250 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 310 0 0 {name=l28 lab=db_s}
C {devices/isource.sym} -220 540 0 0 {name=Itail_s value="tcleval([size pair_bench itail])"}
C {devices/lab_pin.sym} -220 510 0 0 {name=l29 lab=s_s}
C {devices/gnd.sym} -220 570 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} -360 540 0 0 {name=Vcm_s value="tcleval([size pair_bench vcm_nmos])"}
C {devices/lab_pin.sym} -360 510 0 0 {name=l31 lab=ga_s}
C {devices/gnd.sym} -360 570 0 0 {name=l32 lab=GND}
C {devices/bsource.sym} 220 540 0 0 {name=Bgate_s VAR=V FUNC="tcleval([size pair_bench swing] * tanh([size pair_bench gain] * (i(vda_s) - i(vdb_s)) / [size pair_bench swing]))" m=1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l33 lab=gb_s}
C {devices/lab_pin.sym} 220 570 0 0 {name=l34 lab=ga_s}
C {pair_pmos.sym} 0 800 0 0 {name=xp}
C {devices/lab_pin.sym} -80 760 0 0 {name=l35 lab=da_p}
C {devices/lab_pin.sym} -80 800 0 0 {name=l36 lab=ga_p}
C {devices/lab_pin.sym} -80 840 0 0 {name=l37 lab=s_p}
C {devices/lab_pin.sym} 80 760 0 1 {name=l38 lab=db_p}
C {devices/lab_pin.sym} 80 800 0 1 {name=l39 lab=gb_p}
C {devices/lab_pin.sym} -80 880 0 0 {name=l40 lab=vdd}
C {devices/gnd.sym} 80 840 0 0 {name=l41 lab=GND}
C {devices/ammeter.sym} -220 680 0 0 {name=Vda_p savecurrent=false}
C {devices/lab_pin.sym} -220 650 0 0 {name=l42 lab=da_p}
C {devices/gnd.sym} -220 710 0 0 {name=l43 lab=GND}
C {devices/ammeter.sym} 220 680 0 0 {name=Vdb_p savecurrent=false}
C {devices/lab_pin.sym} 220 650 0 0 {name=l44 lab=db_p}
C {devices/gnd.sym} 220 710 0 0 {name=l45 lab=GND}
C {devices/isource.sym} -220 940 0 0 {name=Itail_p value="tcleval([size pair_bench itail])"}
C {devices/lab_pin.sym} -220 910 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} -220 970 0 0 {name=l47 lab=s_p}
C {devices/vsource.sym} -360 940 0 0 {name=Vcm_p value="tcleval([size pair_bench vcm_pmos])"}
C {devices/lab_pin.sym} -360 910 0 0 {name=l48 lab=ga_p}
C {devices/gnd.sym} -360 970 0 0 {name=l49 lab=GND}
C {devices/bsource.sym} 220 940 0 0 {name=Bgate_p VAR=V FUNC="tcleval([size pair_bench swing] * tanh([size pair_bench gain] * (i(vdb_p) - i(vda_p)) / [size pair_bench swing]))" m=1}
C {devices/lab_pin.sym} 220 910 0 0 {name=l50 lab=gb_p}
C {devices/lab_pin.sym} 220 970 0 0 {name=l51 lab=ga_p}
C {devices/code_shown.sym} 400 -300 0 0 {name=CONTROL only_toplevel=true
value="
.options num_threads=1
.control
op
let offset_signed_mv = (v(gb_n) - v(ga_n)) * 1000
let offset_mv = abs(offset_signed_mv)
print offset_mv
print offset_signed_mv
let offset_small_signed_mv = (v(gb_s) - v(ga_s)) * 1000
let offset_mv = abs(offset_small_signed_mv)
print offset_mv
print offset_small_signed_mv
let offset_pmos_signed_mv = (v(gb_p) - v(ga_p)) * 1000
let offset_mv = abs(offset_pmos_signed_mv)
print offset_mv
print offset_pmos_signed_mv
.endc
"}
