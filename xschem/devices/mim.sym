v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="tcleval(@name @pinlist [lsl::mim @cell @device ])"
template="name=XC1 cell=cmfb_sc device=sense"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -12.5 -5 12.5 -5 {}
L 4 -12.5 5 12.5 5 {}
L 4 0 5 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=T dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
T {T} 5 -25 0 0 0.12 0.12 {}
T {@name} 17.5 -15 0 0 0.2 0.2 {}
T {@device} 17.5 0 0 0 0.15 0.15 {}
