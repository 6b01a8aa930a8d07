v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist capcc_int2"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
B 5 77.5 7.5 82.5 12.5 {name=CSP_TOP dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=CSP_BOT dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=CDP_TOP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=CDP_BOT dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=CIP_TOP dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=CIP_BOT dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=CSN_TOP dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=CSN_BOT dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=CDN_TOP dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=CDN_BOT dir=inout}
B 5 77.5 107.5 82.5 112.5 {name=CIN_TOP dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=CIN_BOT dir=inout}
B 5 -82.5 127.5 -77.5 132.5 {name=VSS dir=inout}
L 4 60 10 80 10 {}
T {CSP_TOP} 55 4 0 1 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {CSP_BOT} -55 4 0 0 0.15 0.15 {}
L 4 60 30 80 30 {}
T {CDP_TOP} 55 24 0 1 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {CDP_BOT} -55 24 0 0 0.15 0.15 {}
L 4 60 50 80 50 {}
T {CIP_TOP} 55 44 0 1 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {CIP_BOT} -55 44 0 0 0.15 0.15 {}
L 4 60 70 80 70 {}
T {CSN_TOP} 55 64 0 1 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {CSN_BOT} -55 64 0 0 0.15 0.15 {}
L 4 60 90 80 90 {}
T {CDN_TOP} 55 84 0 1 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {CDN_BOT} -55 84 0 0 0.15 0.15 {}
L 4 60 110 80 110 {}
T {CIN_TOP} 55 104 0 1 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {CIN_BOT} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {VSS} -55 124 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {capcc_int2} -60 155 0 0 0.2 0.2 {}
