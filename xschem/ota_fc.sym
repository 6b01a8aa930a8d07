v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_fc"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=OUTP dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=OUTN dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VCMFB dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=IBIAS dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=VDD dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {INP} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {INN} -55 24 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {OUTP} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {OUTN} 55 24 0 1 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {VCMFB} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {IBIAS} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {VDD} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {VSS} -55 104 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {ota_fc} -60 135 0 0 0.2 0.2 {}
