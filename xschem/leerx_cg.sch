v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {leerx_cg.sch    complementary common gate, drains on the TIA} 0 -290 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=rfin}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ibcg}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0 W=0.84 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibcg sink, unit of M3} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M1 W=0.84 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {unit copy into the replica} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {replica, unit of M4} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 0 0 0 {name=R2 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {replica feed, unit of R1} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M3 W=0.84 L=0.3 nf=1 mult=40 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l16 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l18 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {CG nfet, 40 units, Vov 0.2 V, L 0.3 for flicker} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=48 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {CG pfet, 48 units, trimmed to carry the M3 current} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 220 0 0 {name=R1[47:0] L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 250 0 0 {name=l25 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {pfet source feed, 48 units of R2, one instance each: ngspice drops m on the 0p35 resistor} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 220 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 190 0 0 {name=l27 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 460 250 0 0 {name=l28 sig_type=std_logic lab=psrc}
T {sized for lead at 915 MHz} 400 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 220 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l29 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 720 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {3.2 pF, holds the CG gate at RF} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 220 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 250 0 0 {name=l32 sig_type=std_logic lab=pbias}
T {3.2 pF, holds the CG gate at RF} 920 270 0 0 0.2 0.2 {}
T {Both drains drive out directly, without a mirror, because mirror noise} -200 260 0 0 0.3 0.3 {}
T {never reaches rfin and so is never cancelled. At the TIA input voltage} -200 290 0 0 0.3 0.3 {}
T {M3 runs about 9 % above its unit share and M4 about 9 % below, so M4} -200 320 0 0 0.3 0.3 {}
T {has 48 units to M3's 40. An imbalance would flow through the CG TIA feedback.} -200 350 0 0 0.3 0.3 {}
