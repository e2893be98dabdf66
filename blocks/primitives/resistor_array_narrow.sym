v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=A2 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=SUB dir=inout}
T {A1} -55 -26 0 0 0.2 0.2 {}
T {A2} -55 14 0 0 0.2 0.2 {}
T {B1} 55 -26 0 1 0.2 0.2 {}
T {B2} 55 14 0 1 0.2 0.2 {}
T {SUB} 5 24 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
