v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname rm=@rm cp=@cp"
template="name=x1 rm=1e9 cp=1e-18"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path otra_ideal.spice]])"
}
V {}
S {}
E {}
L 4 -60 -50 -60 50 {}
L 4 -60 -50 60 0 {}
L 4 -60 50 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 25 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PLUS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=MINUS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=MID dir=inout}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
T {MID} 5 40 0 0 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} -40 55 0 0 0.2 0.2 {}
