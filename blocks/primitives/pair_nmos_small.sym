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
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=DA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=DB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=GA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GB dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=S dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SUB dir=inout}
T {DA} -55 -46 0 0 0.2 0.2 {}
T {DB} 55 -46 0 1 0.2 0.2 {}
T {GA} -55 -6 0 0 0.2 0.2 {}
T {GB} 55 -6 0 1 0.2 0.2 {}
T {S} -55 34 0 0 0.2 0.2 {}
T {SUB} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
