v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=source
format="@name @pinlist @value"
template="name=B1 value=\\"V = 0\\""
}
V {}
S {}
E {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
L 4 -7.5 -5 7.5 -5 {}
L 4 -7.5 5 7.5 5 {}
A 4 0 0 15 270 360 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 20 -27.5 0 0 0.2 0.2 {}
T {@value} 20 -10 0 0 0.15 0.15 {}
