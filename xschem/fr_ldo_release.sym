v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -60 -100 -60 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VDDC dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VL dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VM dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=VH dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IBN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=SM dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=REL dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SOFF dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=GL dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=GM dir=inout}
T {VDDC} -60 -75 0 0 0.2 0.2 {hcenter=true}
T {VL} -20 -75 0 0 0.2 0.2 {hcenter=true}
T {VM} 20 -75 0 0 0.2 0.2 {hcenter=true}
T {VH} 60 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {IBN} -95 -47.5 0 0 0.2 0.2 {}
T {EN} -95 -27.5 0 0 0.2 0.2 {}
T {SM} -95 -7.5 0 0 0.2 0.2 {}
T {REL} -95 12.5 0 0 0.2 0.2 {}
T {SOFF} -95 32.5 0 0 0.2 0.2 {}
T {GL} 95 -47.5 0 1 0.2 0.2 {}
T {GM} 95 -27.5 0 1 0.2 0.2 {}
T {@symname} 105 85 0 0 0.2 0.2 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
