v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {leerx_bank.sch   4-bit MIM notch bank} -200 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -160 -540 0 0 {name=p3 lab=tka}
C {devices/iopin.sym} -160 -510 0 0 {name=p4 lab=rfin}
C {devices/ipin.sym} -160 -480 0 0 {name=p5 lab=b3}
C {devices/ipin.sym} -160 -450 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -160 -420 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -160 -390 0 0 {name=p8 lab=b0}
T {fixed part} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -500 0 0 {name=CF W=12.7 L=12.7 MF=13 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -530 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 60 -470 0 0 {name=l2 lab=tka}
T {13 units, sets the code 0 centre with the drawn switches} 100 -540 0 0 0.3 0.3 {}
T {binary units, bottom plate on tka} 200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C0 W=12.7 L=12.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l3 lab=sw0}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l4 lab=tka}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M0 W=150 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=sw0}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l6 lab=rfin}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l7 lab=gate0}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -300 0 0 {name=R0 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l9 lab=nb0}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l10 lab=sw0}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -120 0 0 {name=MP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l12 lab=nb0}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l14 lab=gate0}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 20 0 0 {name=MN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -10 0 0 {name=l16 lab=nb0}
C {devices/lab_pin.sym} 380 50 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 340 20 0 0 {name=l18 lab=gate0}
C {devices/lab_pin.sym} 380 20 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=C1 W=12.7 L=12.7 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l20 lab=sw1}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l21 lab=tka}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M1 W=150 L=0.15 nf=4 mult=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l22 lab=sw1}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l23 lab=rfin}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l24 lab=gate1}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -300 0 0 {name=R1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l26 lab=nb1}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l27 lab=sw1}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -120 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l29 lab=nb1}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l31 lab=gate1}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 20 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l33 lab=nb1}
C {devices/lab_pin.sym} 800 50 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 760 20 0 0 {name=l35 lab=gate1}
C {devices/lab_pin.sym} 800 20 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -500 0 0 {name=C2 W=12.7 L=12.7 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -530 0 0 {name=l37 lab=sw2}
C {devices/lab_pin.sym} 1140 -470 0 0 {name=l38 lab=tka}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=M2 W=150 L=0.15 nf=4 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 -330 0 0 {name=l39 lab=sw2}
C {devices/lab_pin.sym} 1160 -270 0 0 {name=l40 lab=rfin}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l41 lab=gate2}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -300 0 0 {name=R2 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l43 lab=nb2}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l44 lab=sw2}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l46 lab=nb2}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l48 lab=gate2}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l50 lab=nb2}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l52 lab=gate2}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -500 0 0 {name=C3 W=12.7 L=12.7 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -530 0 0 {name=l54 lab=sw3}
C {devices/lab_pin.sym} 1560 -470 0 0 {name=l55 lab=tka}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=M3 W=150 L=0.15 nf=4 mult=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -330 0 0 {name=l56 lab=sw3}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l57 lab=rfin}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l58 lab=gate3}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 -300 0 0 {name=R3 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l60 lab=nb3}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l61 lab=sw3}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -120 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 -90 0 0 {name=l63 lab=nb3}
C {devices/lab_pin.sym} 1640 -150 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1600 -120 0 0 {name=l65 lab=gate3}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 20 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 -10 0 0 {name=l67 lab=nb3}
C {devices/lab_pin.sym} 1640 50 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l69 lab=gate3}
C {devices/lab_pin.sym} 1640 20 0 0 {name=l70 lab=vss}
T {unit 12.7 um square, one code step} 340 -560 0 0 0.3 0.3 {}
T {150 um per unit as 4 fingers of 37.5 um, in the 7 to 100 um bin; an on unit puts its gate on rfin} 340 -250 0 0 0.3 0.3 {}
T {100 kohm, alone limits Q near 1700} 480 -250 0 0 0.3 0.3 {}
T {minimum inverter, static load} 400 60 0 0 0.3 0.3 {}
T {An off switch node is held at vdd to reverse-bias its junctions.} 200 120 0 0 0.3 0.3 {}
T {The resistor is fed from the bit's complement, so an on switch draws no DC.} 200 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=MPA0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 210 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 380 270 0 0 {name=l72 lab=drive0}
C {devices/lab_pin.sym} 340 240 0 0 {name=l73 lab=b0}
C {devices/lab_pin.sym} 380 240 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 380 0 0 {name=MNA0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 350 0 0 {name=l75 lab=drive0}
C {devices/lab_pin.sym} 380 410 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 340 380 0 0 {name=l77 lab=b0}
C {devices/lab_pin.sym} 380 380 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MPB0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 210 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 540 270 0 0 {name=l80 lab=gate0}
C {devices/lab_pin.sym} 500 240 0 0 {name=l81 lab=drive0}
C {devices/lab_pin.sym} 540 240 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 380 0 0 {name=MNB0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 350 0 0 {name=l83 lab=gate0}
C {devices/lab_pin.sym} 540 410 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 500 380 0 0 {name=l85 lab=drive0}
C {devices/lab_pin.sym} 540 380 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 310 0 0 {name=CD0 W=14 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 280 0 0 {name=l87 lab=gate0}
C {devices/lab_pin.sym} 660 340 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MPA1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 210 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 800 270 0 0 {name=l90 lab=drive1}
C {devices/lab_pin.sym} 760 240 0 0 {name=l91 lab=b1}
C {devices/lab_pin.sym} 800 240 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 380 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 350 0 0 {name=l93 lab=drive1}
C {devices/lab_pin.sym} 800 410 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 760 380 0 0 {name=l95 lab=b1}
C {devices/lab_pin.sym} 800 380 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 210 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 960 270 0 0 {name=l98 lab=gate1}
C {devices/lab_pin.sym} 920 240 0 0 {name=l99 lab=drive1}
C {devices/lab_pin.sym} 960 240 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 380 0 0 {name=MNB1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 350 0 0 {name=l101 lab=gate1}
C {devices/lab_pin.sym} 960 410 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 920 380 0 0 {name=l103 lab=drive1}
C {devices/lab_pin.sym} 960 380 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 310 0 0 {name=CD1 W=14 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l105 lab=gate1}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPA2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l108 lab=drive2}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l109 lab=b2}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=MNA2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l111 lab=drive2}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l113 lab=b2}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 210 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l116 lab=gate2}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l117 lab=drive2}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 380 0 0 {name=MNB2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l119 lab=gate2}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l121 lab=drive2}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 310 0 0 {name=CD2 W=14 L=30 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l123 lab=gate2}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 240 0 0 {name=MPA3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 210 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1640 270 0 0 {name=l126 lab=drive3}
C {devices/lab_pin.sym} 1600 240 0 0 {name=l127 lab=b3}
C {devices/lab_pin.sym} 1640 240 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 380 0 0 {name=MNA3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 350 0 0 {name=l129 lab=drive3}
C {devices/lab_pin.sym} 1640 410 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l131 lab=b3}
C {devices/lab_pin.sym} 1640 380 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 240 0 0 {name=MPB3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 210 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l134 lab=gate3}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l135 lab=drive3}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 380 0 0 {name=MNB3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l137 lab=gate3}
C {devices/lab_pin.sym} 1800 410 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1760 380 0 0 {name=l139 lab=drive3}
C {devices/lab_pin.sym} 1800 380 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 310 0 0 {name=CD3 W=14 L=30 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l141 lab=gate3}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l142 lab=vss}
T {local driver, two minimum inverters, static load} 340 440 0 0 0.3 0.3 {}
T {gate line decoupling, 14 x 30 um units: 16, 8, 4 and 2 for bits 3 to 0} 340 470 0 0 0.3 0.3 {}
T {1.7 pF per 150 um unit of switch, about seven times the gate of an on unit, holds each gate at RF ground} 200 520 0 0 0.3 0.3 {}
T {whatever logic drives the pin, since an on switch puts its gate capacitance on the input node.} 200 550 0 0 0.3 0.3 {}
