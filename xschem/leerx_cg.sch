v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=rfin}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ibcg}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibcg sink} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {ibcg copy into the replica} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1/54 of M4, sets pbias} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 0 0 0 {name=R2 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {54 times R1} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=7 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l16 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l18 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {CG nfet, seven copies of M0, Vov 0.17 V} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=4 L=0.15 nf=2 mult=27 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {CG pfet, carries N times M3 for DC balance} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 220 0 0 {name=R1 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 250 0 0 {name=l25 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {pfet source feed} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 220 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 190 0 0 {name=l27 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 460 250 0 0 {name=l28 sig_type=std_logic lab=psrc}
T {sized for lead at 915 MHz} 400 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=M5 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 250 0 1 {name=l29 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 220 0 0 {name=l30 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 190 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {high Vov for a fast pole} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 220 0 0 {name=M6 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l33 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 960 220 0 0 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1:1, restores the sign} 920 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=M7 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l37 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l38 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {high Vov for a fast pole} 1180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M8 W=1.2 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l42 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {N = 8, eight copies of M7} 1440 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 440 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 410 0 0 {name=l45 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 200 470 0 0 {name=l46 sig_type=std_logic lab=vss}
T {gate decoupling} 140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 440 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 470 0 0 {name=l48 sig_type=std_logic lab=pbias}
T {gate decoupling} 400 490 0 0 0.2 0.2 {}
