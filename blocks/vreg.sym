v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist vreg"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -90 60 90 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
T {vss} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=inout}
T {en} -55 14 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=inout}
T {vref} -55 54 0 0 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=inout}
T {out} 55 -66 0 1 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 94 0 0 0.2 0.2 {}
