v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path leerx.sym]]/../spice/leerx.spice])"
}
V {}
S {}
E {}
P 4 5 -120 -140 120 -140 120 140 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 140 -20 120 -20 {}
L 4 140 20 120 20 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=rfin dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=tka dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=lp dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=loop_en dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=bank3 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=bank2 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=bank1 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=bank0 dir=in}
T {vdd} -9 -135 0 0 0.2 0.2 {}
T {vss} -9 118 0 0 0.2 0.2 {}
T {rfin} -115 -107 0 0 0.2 0.2 {}
T {tka} -115 -87 0 0 0.2 0.2 {}
T {outp} 115 -27 0 1 0.2 0.2 {}
T {outn} 115 13 0 1 0.2 0.2 {}
T {iref} -115 -47 0 0 0.2 0.2 {}
T {lp} -115 -7 0 0 0.2 0.2 {}
T {loop_en} -115 13 0 0 0.2 0.2 {}
T {bank3} -115 53 0 0 0.2 0.2 {}
T {bank2} -115 73 0 0 0.2 0.2 {}
T {bank1} -115 93 0 0 0.2 0.2 {}
T {bank0} -115 113 0 0 0.2 0.2 {}
T {@symname} 10 -170 0 0 0.25 0.25 {}
T {@name} 10 150 0 0 0.25 0.25 {}
