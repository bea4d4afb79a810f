v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 5 -80 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} 5 70 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 7 -80 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 7 -80 0 -60 0 {}
T {inn} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 7 60 0 80 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pb dir=in}
L 7 -80 40 -60 40 {}
T {pb} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=mode dir=in}
L 7 -80 60 -60 60 {}
T {mode} -55 54 0 0 0.15 0.15 {}
T {@symname} -40 -25 0 0 0.2 0.2 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
