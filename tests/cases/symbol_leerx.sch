v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {symbol_leerx.sch   leerx symbol placed for its netlist check} -200 -260 0 0 0.3 0.3 {}
T {each pin is wired to a port named after it} -200 -230 0 0 0.2 0.2 {}
C {leerx.sym} 0 0 0 0 {name=xdut}
C {devices/iopin.sym} 0 -160 3 0 {name=p1 lab=port_vdd}
C {devices/iopin.sym} 0 160 1 0 {name=p2 lab=port_vss}
C {devices/iopin.sym} -140 -100 0 1 {name=p3 lab=port_rfin}
C {devices/iopin.sym} -140 -80 0 1 {name=p4 lab=port_tka}
C {devices/opin.sym} 140 -20 0 0 {name=p5 lab=port_outp}
C {devices/opin.sym} 140 20 0 0 {name=p6 lab=port_outn}
C {devices/ipin.sym} -140 -40 0 0 {name=p7 lab=port_iref}
C {devices/ipin.sym} -140 0 0 0 {name=p8 lab=port_lp}
C {devices/ipin.sym} -140 20 0 0 {name=p9 lab=port_loop_en}
C {devices/ipin.sym} -140 60 0 0 {name=p10 lab=port_bank3}
C {devices/ipin.sym} -140 80 0 0 {name=p11 lab=port_bank2}
C {devices/ipin.sym} -140 100 0 0 {name=p12 lab=port_bank1}
C {devices/ipin.sym} -140 120 0 0 {name=p13 lab=port_bank0}
