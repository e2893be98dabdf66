v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname r0=@r0 cp=@cp p2=@p2 rin=@rin margin=@margin ilim=@ilim"
template="name=x1 r0=5e6 cp=0.8e-12 p2=16e6 rin=200 margin=0.35 ilim=1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path otra_model.spice]])"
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
L 4 -20 -60 -20 -30 {}
L 4 -20 30 -20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PLUS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=MINUS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=MID dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
T {MID} 5 40 0 0 0.15 0.15 {}
T {VDD} -15 -75 0 0 0.15 0.15 {}
T {VSS} -45 40 0 0 0.15 0.15 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 30 40 0 0 0.2 0.2 {}
