v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDC dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PICK dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=REL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RELB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SOFF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IBN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=SEL dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=BIAS dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=HOLD dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=HOLDB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ACT dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ACTB dir=out}
B 5 97.5 57.5 102.5 62.5 {name=OFFB dir=out}
T {VDDC} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {EN} -75 -67.5 0 0 0.2 0.2 {}
T {PICK} -75 -47.5 0 0 0.2 0.2 {}
T {REL} -75 -27.5 0 0 0.2 0.2 {}
T {RELB} -75 -7.5 0 0 0.2 0.2 {}
T {SOFF} -75 12.5 0 0 0.2 0.2 {}
T {IBN} -75 32.5 0 0 0.2 0.2 {}
T {SEL} 75 -67.5 0 1 0.2 0.2 {}
T {BIAS} 75 -47.5 0 1 0.2 0.2 {}
T {HOLD} 75 -27.5 0 1 0.2 0.2 {}
T {HOLDB} 75 -7.5 0 1 0.2 0.2 {}
T {ACT} 75 12.5 0 1 0.2 0.2 {}
T {ACTB} 75 32.5 0 1 0.2 0.2 {}
T {OFFB} 75 52.5 0 1 0.2 0.2 {}
T {@symname} 85 105 0 0 0.2 0.2 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
