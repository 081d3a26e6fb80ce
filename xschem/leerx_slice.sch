v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=gn}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=gp}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=vcn}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=vcp}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=1.75 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Vov 0.2 V, fingers match the core replica} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 W=14 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 W=5 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Vov 0.3 V, fingers match the core replica} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {passes vcn} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {off pull-down} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l25 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 250 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 220 0 1 {name=l28 sig_type=std_logic lab=vss}
T {passes vcp} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 220 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 250 0 1 {name=l29 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 440 220 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 480 190 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {off pull-up} 400 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 190 0 1 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 220 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 960 220 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 220 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l41 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cascode gate decoupling} 1180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 220 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l44 sig_type=std_logic lab=cp}
T {cascode gate decoupling} 1440 270 0 0 0.2 0.2 {}
