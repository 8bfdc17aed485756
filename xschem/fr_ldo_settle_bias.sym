v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDC dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=NB dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ENB dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=PB dir=out}
B 5 97.5 7.5 102.5 12.5 {name=NS dir=out}
B 5 97.5 27.5 102.5 32.5 {name=VCG dir=out}
T {VDDC} 0 -65 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 50 0 0 0.2 0.2 {hcenter=true}
T {EN} -75 -37.5 0 0 0.2 0.2 {}
T {NB} -75 -17.5 0 0 0.2 0.2 {}
T {ENB} 75 -37.5 0 1 0.2 0.2 {}
T {PB} 75 -17.5 0 1 0.2 0.2 {}
T {NS} 75 2.5 0 1 0.2 0.2 {}
T {VCG} 75 22.5 0 1 0.2 0.2 {}
T {@symname} 85 75 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
