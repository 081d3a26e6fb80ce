v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -300 1600 -300 {}
T {leerx_replica.sch    replica bias of the loop buffer} 0 -290 0 0 0.4 0.4 {}
L 4 0 -250 1600 -250 {}
C {devices/iopin.sym} -120 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -140 0 0 {name=p3 lab=ibrep}
C {devices/ipin.sym} -120 -110 0 0 {name=p4 lab=ibota}
C {devices/opin.sym} -120 -80 0 0 {name=p5 lab=vgn}
C {devices/opin.sym} -120 -50 0 0 {name=p6 lab=vgp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MRN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=vgn}
C {devices/lab_pin.sym} 180 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=mid}
T {1/32 of buffer MN, follower. two buffer fingers of 5 um,
short for the gate resistance of one-end contacts} 120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MRP W=12.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=vgp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vgp}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=mid}
T {1/32 of buffer MP, as diode. one buffer finger} 320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MBD W=7.4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l9 lab=ibrep}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 lab=ibrep}
C {devices/lab_pin.sym} 580 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MBS W=15 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l13 lab=vgp}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 lab=ibrep}
C {devices/lab_pin.sym} 780 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=vss}
T {49 uA, wide for 0.12 V margin at ss_cold} 720 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MOD W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=ibota}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=ibota}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MOT W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l22 lab=ibota}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 lab=vss}
T {40 uA tail} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=MOA W=16 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l25 lab=da}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 lab=vss}
T {lvt pair leaves the tail 0.1 V at ss_cold} 1320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MOB W=16 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l29 lab=vgn}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l30 lab=sense}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 260 0 0 {name=MLA W=32 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 290 0 0 {name=l33 lab=da}
C {devices/lab_pin.sym} 140 260 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 180 230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l36 lab=vdd}
T {wide, vgn reaches vdd - 0.2 V} 120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MLB W=32 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 0 {name=l37 lab=vgn}
C {devices/lab_pin.sym} 340 260 0 0 {name=l38 lab=da}
C {devices/lab_pin.sym} 380 230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=CC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l41 lab=vgn}
C {devices/lab_pin.sym} 560 290 0 0 {name=l42 lab=vss}
T {1.8 pF, dominant pole} 520 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 260 0 0 {name=RSENSE L=0.52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 230 0 0 {name=l43 lab=mid}
C {devices/lab_pin.sym} 760 290 0 0 {name=l44 lab=sense}
C {devices/lab_pin.sym} 740 260 0 0 {name=l45 lab=vss}
T {loop-gain probe point, the bench drives a source across it.
0.52 um, since 0.5 um draws a body sliver under the width rule} 720 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 260 0 0 {name=RD1 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 230 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 960 290 0 0 {name=l47 lab=ref}
C {devices/lab_pin.sym} 940 260 0 0 {name=l48 lab=vss}
T {vdd/2 reference, about 18 uA} 920 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 260 0 0 {name=RD2 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l49 lab=ref}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l51 lab=vss}
