v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TOPA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BOTA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=TOPB dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BOTB dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SUB dir=inout}
T {TOPA} -55 -46 0 0 0.2 0.2 {}
T {BOTA} -55 -26 0 0 0.2 0.2 {}
T {TOPB} 55 -46 0 1 0.2 0.2 {}
T {BOTB} 55 -26 0 1 0.2 0.2 {}
T {SUB} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
