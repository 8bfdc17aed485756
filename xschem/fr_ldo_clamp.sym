v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 -90 100 -90 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDDC dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=Y dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=X dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=YP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PB dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCGP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=ENB dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=RUNB dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=PRONB dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=HOLD dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=HOLDB dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=VRAMP dir=out}
T {VDDC} 0 -125 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 110 0 0 0.2 0.2 {hcenter=true}
T {Y} -75 -97.5 0 0 0.2 0.2 {}
T {X} -75 -77.5 0 0 0.2 0.2 {}
T {YP} -75 -57.5 0 0 0.2 0.2 {}
T {PB} -75 -37.5 0 0 0.2 0.2 {}
T {VCGP} -75 -17.5 0 0 0.2 0.2 {}
T {ENB} -75 2.5 0 0 0.2 0.2 {}
T {RUNB} -75 22.5 0 0 0.2 0.2 {}
T {PRONB} -75 42.5 0 0 0.2 0.2 {}
T {HOLD} -75 62.5 0 0 0.2 0.2 {}
T {HOLDB} -75 82.5 0 0 0.2 0.2 {}
T {VRAMP} 75 -97.5 0 1 0.2 0.2 {}
T {@symname} 85 135 0 0 0.2 0.2 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
