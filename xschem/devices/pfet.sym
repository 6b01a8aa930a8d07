v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="tcleval(@name @pinlist [lsl::fet p @cell @device @row ])"
template="name=XM1 cell=ota_fc device=SP row=\\"\\""
}
V {}
S {}
E {}
L 4 -20 0 -12.5 0 {}
L 4 -7.5 -15 -7.5 15 {}
L 4 0 -20 0 20 {}
L 4 0 -15 20 -15 {}
L 4 20 -30 20 -15 {}
L 4 0 15 20 15 {}
L 4 20 15 20 30 {}
L 4 0 0 40 0 {}
A 4 -10 0 2.5 0 360 {}
P 4 4 20 15 12.5 10 12.5 20 20 15 {fill=true}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
T {@name} -10 -32.5 0 1 0.2 0.2 {}
T {@device @row} -10 17.5 0 1 0.15 0.15 {}
