v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cmfb_sc"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
B 5 -82.5 7.5 -77.5 12.5 {name=OUTP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=OUTN dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VCMFB dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VCM dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=VBIAS dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=P1 dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=P1B dir=inout}
B 5 -82.5 127.5 -77.5 132.5 {name=P2 dir=inout}
B 5 -82.5 147.5 -77.5 152.5 {name=P2B dir=inout}
B 5 -82.5 167.5 -77.5 172.5 {name=VDD dir=inout}
B 5 -82.5 187.5 -77.5 192.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {OUTP} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {OUTN} -55 24 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {VCMFB} 55 4 0 1 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {VCM} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {VBIAS} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {P1} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {P1B} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {P2} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {P2B} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
T {VDD} -55 164 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
T {VSS} -55 184 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {cmfb_sc} -60 215 0 0 0.2 0.2 {}
