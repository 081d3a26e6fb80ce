v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 0 -300 1600 -300 {}
T {leerx_buffer.sch    class-AB loop buffer} 0 -290 0 0 0.4 0.4 {}
L 4 0 -250 1600 -250 {}
C {devices/iopin.sym} -120 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -120 -110 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -120 -80 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -120 -50 0 0 {name=p6 lab=vgn}
C {devices/ipin.sym} -120 -20 0 0 {name=p7 lab=vgp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MN W=320 L=0.15 nf=64 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 180 30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=out}
T {deep n-well in layout, body on source. lvt keeps vgn 0.2 V below vdd at ss_cold.
64 fingers of 5 um, short for the gate resistance of one-end contacts (about 8 ohm)} 120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MP W=400 L=0.35 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=out}
T {own n-well, body on source. half width loads outn lightly.
32 fingers of 12.5 um, each the size of the replica diode} 320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CN W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 560 30 0 0 {name=l10 lab=gn}
T {6 pF, gate divider above 0.97} 520 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=CP W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 760 30 0 0 {name=l12 lab=gp}
T {5 pF, scaled with MP so the gate divider holds} 720 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 0 0 0 {name=RN L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 lab=vgn}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=vss}
T {about 45 kohm, corner near 0.4 MHz} 920 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 0 0 0 {name=RP L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l16 lab=vgp}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l18 lab=vss}
T {about 45 kohm} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MENP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 lab=vdd}
T {enable inverter} 1320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MENN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 260 0 0 {name=MSN W=100 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 230 0 0 {name=l27 lab=gn}
C {devices/lab_pin.sym} 140 260 0 0 {name=l28 lab=enb}
C {devices/lab_pin.sym} 180 290 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 180 260 0 0 {name=l30 lab=vss}
T {loop off, gates held to the rails well below the coupling reactance} 120 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MSP W=200 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 0 {name=l31 lab=gp}
C {devices/lab_pin.sym} 340 260 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 380 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l34 lab=vdd}
