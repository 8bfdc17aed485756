v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDC dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RUNB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PRONB dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=NB dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=PB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCG dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VCGP dir=out}
T {VDDC} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {IBN} -75 -47.5 0 0 0.2 0.2 {}
T {EN} -75 -27.5 0 0 0.2 0.2 {}
T {ENB} -75 -7.5 0 0 0.2 0.2 {}
T {RUNB} -75 12.5 0 0 0.2 0.2 {}
T {PRONB} -75 32.5 0 0 0.2 0.2 {}
T {NB} 75 -47.5 0 1 0.2 0.2 {}
T {PB} 75 -27.5 0 1 0.2 0.2 {}
T {VCG} 75 -7.5 0 1 0.2 0.2 {}
T {VCGP} 75 12.5 0 1 0.2 0.2 {}
T {@symname} 85 85 0 0 0.2 0.2 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
