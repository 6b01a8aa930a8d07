v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist switch_top"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=B dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=CLK dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {A} -55 4 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {B} 55 4 0 1 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {CLK} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {switch_top} -60 75 0 0 0.2 0.2 {}
