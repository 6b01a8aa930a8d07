v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mirror_n112"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=GC dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=D0 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=D1 dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=D2 dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=X0 dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=X1 dir=inout}
B 5 77.5 107.5 82.5 112.5 {name=X2 dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {G} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {GC} -55 24 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {D0} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {D1} 55 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {D2} 55 44 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
T {X0} 55 64 0 1 0.15 0.15 {}
L 4 60 90 80 90 {}
T {X1} 55 84 0 1 0.15 0.15 {}
L 4 60 110 80 110 {}
T {X2} 55 104 0 1 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {mirror_n112} -60 135 0 0 0.2 0.2 {}
