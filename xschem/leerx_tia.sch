v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {leerx_tia.sch    inverter RF TIA with switched feedback} 0 -290 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=lp}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=ibcg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=24 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt, self-biased through R1} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M2 W=105 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {current source and gm, 18 times M8} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 0 0 0 {name=R1 L=1.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets the lp = 1 value} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 0 0 0 {name=R2 L=1.27 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {R1 || (R2 + switch) sets the full value} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=M3 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {lvt switch, conducts at ss_cold with out near 0.85 V} 1180 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M7 W=0.84 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 190 0 1 {name=l31 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 700 220 0 0 {name=l32 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 740 250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 220 0 1 {name=l34 sig_type=std_logic lab=vss}
T {four units of the CG bias diode, 80 uA} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 220 0 0 {name=M8 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l35 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 960 220 0 0 {name=l36 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {about 1.7 mA in M2 at tt} 920 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 220 0 0 {name=R3 L=18.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l39 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l40 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 sig_type=std_logic lab=vss}
T {20 kohm gate feed} 1180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 220 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l43 sig_type=std_logic lab=pg}
T {2 pF, ten times the M2 gate} 1440 270 0 0 0.2 0.2 {}
T {The pfet is a current source taken from the constant-gm ibcg current,} -200 340 0 0 0.3 0.3 {}
T {and its gate is AC-coupled to in, so the inverter keeps its full gm.} -200 370 0 0 0.3 0.3 {}
T {A self-biased inverter starves at ss_cold (0.34 mA against 1.6 mA at tt).} -200 400 0 0 0.3 0.3 {}
