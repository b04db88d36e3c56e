v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist lo24_ind"
template="name=L1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 0 0 20 0 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=ct dir=inout}
T {@name} 10 -30 0 0 0.2 0.2 {}
T {p} -12 -30 0 0 0.15 0.15 {layer=7}
T {n} -12 20 0 0 0.15 0.15 {layer=7}
T {ct} 12 -12 0 0 0.15 0.15 {layer=7}
T {------------------------------------------------------------
lo24_ind.sym  Centre-tapped tank inductor model
------------------------------------------------------------} 0 -80 0 0 0.1 0.1 {hide=true}
