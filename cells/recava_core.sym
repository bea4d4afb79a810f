v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 7 -80 -80 -60 -80 {}
T {vdd} -55 -87 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 7 -80 80 -60 80 {}
T {vss} -55 73 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vc dir=inout}
L 7 60 -80 80 -80 {}
T {vc} 55 -87 0 1 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim0 dir=in}
L 7 -80 -40 -60 -40 {}
T {trim0} -55 -47 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim1 dir=in}
L 7 -80 -20 -60 -20 {}
T {trim1} -55 -27 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim2 dir=in}
L 7 -80 0 -60 0 {}
T {trim2} -55 -7 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim3 dir=in}
L 7 -80 20 -60 20 {}
T {trim3} -55 13 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim4 dir=in}
L 7 -80 40 -60 40 {}
T {trim4} -55 33 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=inout}
L 7 60 -40 80 -40 {}
T {d} 55 -47 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=x dir=inout}
L 7 60 -20 80 -20 {}
T {x} 55 -27 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=s0 dir=inout}
L 7 60 0 80 0 {}
T {s0} 55 -7 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=s1 dir=inout}
L 7 60 20 80 20 {}
T {s1} 55 13 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=s2 dir=inout}
L 7 60 40 80 40 {}
T {s2} 55 33 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=s3 dir=inout}
L 7 60 60 80 60 {}
T {s3} 55 53 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=s4 dir=inout}
L 7 60 80 80 80 {}
T {s4} 55 73 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -125 0 0 0.2 0.2 {}
