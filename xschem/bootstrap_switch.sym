v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 5 -85 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 100 0 80 {}
T {VSS} 5 75 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRACK dir=in}
L 7 -100 -40 -80 -40 {}
T {TRACK} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
L 7 -100 0 -80 0 {}
T {VIN} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VINX dir=inout}
L 7 -100 40 -80 40 {}
T {VINX} -75 35 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=TOP dir=inout}
L 7 100 0 80 0 {}
T {TOP} 50 -5 0 0 0.15 0.15 {}
