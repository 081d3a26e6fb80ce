v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=lp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=24 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt, more current at ss_cold} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M2 W=105 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1.6 mA with M1} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 0 0 0 {name=R1 L=1.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets the lp = 1 value} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 0 0 0 {name=R2 L=1.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {R1 || R2 sets the full value} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {switch on the output side} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=80 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l23 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 180 220 0 0 {name=l24 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 220 250 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 220 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 250 0 1 {name=l27 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 440 220 0 0 {name=l28 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 480 190 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 220 0 1 {name=l30 sig_type=std_logic lab=vdd}
