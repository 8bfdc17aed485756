v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDDC dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VCORE dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VRAMP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ENB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=PB dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=NS dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=VCG dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=OLO dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=OHI dir=out}
T {VDDC} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 70 0 0 0.2 0.2 {hcenter=true}
T {VCORE} -75 -57.5 0 0 0.2 0.2 {}
T {VRAMP} -75 -37.5 0 0 0.2 0.2 {}
T {ENB} -75 -17.5 0 0 0.2 0.2 {}
T {PB} -75 2.5 0 0 0.2 0.2 {}
T {NS} -75 22.5 0 0 0.2 0.2 {}
T {VCG} -75 42.5 0 0 0.2 0.2 {}
T {OLO} 75 -57.5 0 1 0.2 0.2 {}
T {OHI} 75 -37.5 0 1 0.2 0.2 {}
T {@symname} 85 95 0 0 0.2 0.2 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
