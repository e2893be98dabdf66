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
L 4 60 -60 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT2 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WELL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=SUB dir=inout}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {OUT} 55 -26 0 1 0.2 0.2 {}
T {OUT2} 55 -46 0 1 0.2 0.2 {}
T {S} -55 14 0 0 0.2 0.2 {}
T {WELL} -55 -46 0 0 0.2 0.2 {}
T {SUB} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
