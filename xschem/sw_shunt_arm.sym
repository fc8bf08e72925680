v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110 60 -110 60 190 -60 190 -60 -110 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A dir=inout}
L 4 -80 -80 -60 -80 {}
T {A} -55 -86 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=B dir=inout}
L 4 60 -80 80 -80 {}
T {B} 55 -86 0 1 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=in}
L 4 -80 -40 -60 -40 {}
T {G} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=W dir=inout}
L 4 -80 80 -60 80 {}
T {W} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=B1 dir=inout}
L 4 60 -40 80 -40 {}
T {B1} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=B2 dir=inout}
L 4 60 0 80 0 {}
T {B2} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=B3 dir=inout}
L 4 60 40 80 40 {}
T {B3} 55 34 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=B4 dir=inout}
L 4 60 80 80 80 {}
T {B4} 55 74 0 1 0.2 0.2 {}
T {@symname} 0 -135 0 0 0.25 0.25 {hcenter=true}
B 5 77.5 117.5 82.5 122.5 {name=B5 dir=inout}
L 4 60 120 80 120 {}
T {B5} 55 114 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=B6 dir=inout}
L 4 60 160 80 160 {}
T {B6} 55 154 0 1 0.2 0.2 {}
T {@name} 0 195 0 0 0.25 0.25 {hcenter=true}
