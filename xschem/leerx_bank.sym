v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=tka dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=rfin dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=b3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=b1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=b0 dir=in}
T {vdd} -75 -87 0 0 0.15 0.15 {}
T {vss} -75 -67 0 0 0.15 0.15 {}
T {tka} 75 -47 0 1 0.15 0.15 {}
T {rfin} 75 33 0 1 0.15 0.15 {}
T {b3} -75 -7 0 0 0.15 0.15 {}
T {b2} -75 13 0 0 0.15 0.15 {}
T {b1} -75 33 0 0 0.15 0.15 {}
T {b0} -75 53 0 0 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
