v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
T {leerx_bias.sym    bias currents and constant-gm reference} -60 190 0 0 0.15 0.15 {layer=13}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 60 0 80 0 {}
T {vdd} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
L 4 -80 0 -60 0 {}
T {iref} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=ibcs dir=out}
L 4 60 40 80 40 {}
T {ibcs} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=ibcas dir=out}
L 4 60 60 80 60 {}
T {ibcas} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=ibcg dir=out}
L 4 60 80 80 80 {}
T {ibcg} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=ibrep dir=out}
L 4 60 100 80 100 {}
T {ibrep} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=ibota dir=out}
L 4 60 120 80 120 {}
T {ibota} 55 114 0 1 0.2 0.2 {}
