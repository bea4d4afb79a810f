v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=diode
format="@spiceprefix@name @pinlist recava_pw2dn area=@area perim=@perim"
template="name=D1
area=1
perim=1
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 0 5 0 30 {}
L 4 0 -30 0 -5 {}
L 4 -10 -5 10 -5 {}
P 4 4 0 -5 -10 5 10 5 0 -5 {fill=true}
B 5 -2.5 27.5 2.5 32.5 {name=a dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=c dir=inout}
T {@name} 15 -15 0 0 0.2 0.2 {}
T {pw2dn} 15 0 0 0 0.2 0.2 {}
T {area=@area um2 perim=@perim um} 15 10 0 0 0.15 0.15 {}
T {p-well (a) to deep n-well (c): the kit's pw2dn junction, rs = 0 (spice/make_pw2dn.py)} -10 40 0 0 0.1 0.1 {}
