v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDDC dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VCORE dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VRAMP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=NB dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VCG dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=RUNB dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=DH dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=DHB dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=Y dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=X dir=out}
T {VDDC} 0 -105 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 90 0 0 0.2 0.2 {hcenter=true}
T {VCORE} -75 -77.5 0 0 0.2 0.2 {}
T {VRAMP} -75 -57.5 0 0 0.2 0.2 {}
T {NB} -75 -37.5 0 0 0.2 0.2 {}
T {PB} -75 -17.5 0 0 0.2 0.2 {}
T {VCG} -75 2.5 0 0 0.2 0.2 {}
T {RUNB} -75 22.5 0 0 0.2 0.2 {}
T {DH} -75 42.5 0 0 0.2 0.2 {}
T {DHB} -75 62.5 0 0 0.2 0.2 {}
T {Y} 75 -77.5 0 1 0.2 0.2 {}
T {X} 75 -57.5 0 1 0.2 0.2 {}
T {@symname} 85 115 0 0 0.2 0.2 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
