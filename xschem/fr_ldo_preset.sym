v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDDC dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VM dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=DH dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=YP dir=out}
T {VDDC} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {VM} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VH} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {NB} -75 -27.5 0 0 0.2 0.2 {}
T {PB} -75 -7.5 0 0 0.2 0.2 {}
T {DH} -75 12.5 0 0 0.2 0.2 {}
T {YP} 75 -27.5 0 1 0.2 0.2 {}
T {@symname} 85 65 0 0 0.2 0.2 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
