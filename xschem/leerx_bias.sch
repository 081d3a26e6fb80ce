v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -300 1600 -300 {}
T {leerx_bias.sch    bias currents and constant-gm reference} 0 -290 0 0 0.4 0.4 {}
L 4 0 -250 1600 -250 {}
C {devices/iopin.sym} -120 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -140 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -120 -110 0 0 {name=p4 lab=ibcs}
C {devices/opin.sym} -120 -80 0 0 {name=p5 lab=ibcas}
C {devices/opin.sym} -120 -50 0 0 {name=p6 lab=ibcg}
C {devices/opin.sym} -120 -20 0 0 {name=p7 lab=ibrep}
C {devices/opin.sym} -120 10 0 0 {name=p8 lab=ibota}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l1 lab=ng}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} 180 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=vss}
T {constant-gm core, 20 uA} 120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN2 W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=rs}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {K = 4} 320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP1 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 30 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vdd}
T {L = 2 for mirror accuracy, wide for headroom} 520 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MP2 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 30 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 0 0 0 {name=RS L=7.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 960 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l19 lab=vss}
T {about 8.7 kohm, sets gm of MN1} 920 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MP3 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l20 lab=ibcg}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MP4 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l24 lab=ibrep}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MS1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l29 lab=su}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l31 lab=vss}
T {start-up kick} 1520 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 260 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 290 0 0 {name=l32 lab=su}
C {devices/lab_pin.sym} 140 260 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 180 230 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l35 lab=vdd}
T {weak pull-up, about 1 uA. W 0.42 L 20 fails the ss model check} 120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MS3 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 230 0 0 {name=l36 lab=su}
C {devices/lab_pin.sym} 340 260 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 380 290 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 260 0 0 {name=l39 lab=vss}
T {turns the kick off} 320 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MI0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 230 0 0 {name=l40 lab=iref}
C {devices/lab_pin.sym} 540 260 0 0 {name=l41 lab=iref}
C {devices/lab_pin.sym} 580 290 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 580 260 0 0 {name=l43 lab=vss}
T {iref mirrors} 520 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MI1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 230 0 0 {name=l44 lab=pm}
C {devices/lab_pin.sym} 740 260 0 0 {name=l45 lab=iref}
C {devices/lab_pin.sym} 780 290 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 260 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MQ0 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 290 0 0 {name=l48 lab=pm}
C {devices/lab_pin.sym} 940 260 0 0 {name=l49 lab=pm}
C {devices/lab_pin.sym} 980 230 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 980 260 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 260 0 0 {name=MQ1 W=43 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l52 lab=ibcs}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l53 lab=pm}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l55 lab=vdd}
T {43/40 makes up the 1 Mohm shunt and Vds loss} 1120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MQ2 W=43 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l56 lab=ibcas}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l57 lab=pm}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=MQ3 W=43 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l60 lab=ibota}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l61 lab=pm}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l63 lab=vdd}
