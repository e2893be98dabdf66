v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname set_point=@set_point kp=@kp zero=@zero ripple=@ripple gmax=@gmax tfreeze=@tfreeze"
template="name=x1 set_point=1.25 kp=2e-3 zero=15e3 ripple=400e3 gmax=1e-3 tfreeze=1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path agc_model.spice]])"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SENSE dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=MID dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=SHUNT dir=inout}
T {SENSE} -55 -28 0 0 0.15 0.15 {}
T {MID} -55 12 0 0 0.15 0.15 {}
T {SHUNT} 55 -8 0 1 0.15 0.15 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} -55 45 0 0 0.2 0.2 {}
