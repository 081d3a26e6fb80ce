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
B 4 -60 -20 60 100 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
T {leerx_buffer.sym    class-AB loop buffer} -60 130 0 0 0.15 0.15 {layer=13}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 60 0 80 0 {}
T {vdd} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 4 60 40 80 40 {}
T {out} 55 34 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
L 4 -80 20 -60 20 {}
T {en} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vgn dir=in}
L 4 -80 40 -60 40 {}
T {vgn} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vgp dir=in}
L 4 -80 60 -60 60 {}
T {vgp} -55 54 0 0 0.2 0.2 {}
