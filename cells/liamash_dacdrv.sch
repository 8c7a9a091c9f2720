v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=phi2d}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=phi2db}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bit}
C {opin.sym} -400 -300 0 0 {name=p6 lab=selp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=selpb}
C {opin.sym} -400 -260 0 0 {name=p8 lab=seln}
C {opin.sym} -400 -240 0 0 {name=p9 lab=selnb}
T {bit complement} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bitb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bit}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {two gate pairs, off the critical edge} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI2 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=bitb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=bit}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {capa.sym} 400 0 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=bitb}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {selpb = nand(phi2d, bit)} -60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=selpb}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=phi2d}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=nandp}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
T {two pmos gates of 10 um} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=nandp}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=bit}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=selpb}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=phi2d}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=vdd}
T {rises while the dac is off} 340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=selpb}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=bit}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l26 lab=vdd}
C {capa.sym} 800 300 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=nandp}
C {lab_pin.sym} 800 330 0 0 {name=l28 lab=vss}
T {selp = nor(phi2db, bitb)} -60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=selp}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=phi2db}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vss}
T {turns the gates off at phi2d fall} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=selp}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=bitb}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l37 lab=selp}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=phi2db}
C {lab_pin.sym} 420 570 0 0 {name=l39 lab=norp}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vdd}
T {two nmos gates of 20 um} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l41 lab=norp}
C {lab_pin.sym} 580 600 0 0 {name=l42 lab=bitb}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=vdd}
C {capa.sym} 800 600 0 0 {name=C3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 570 0 0 {name=l45 lab=norp}
C {lab_pin.sym} 800 630 0 0 {name=l46 lab=vss}
T {selnb = nand(phi2d, bitb)} -60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l47 lab=selnb}
C {lab_pin.sym} -20 900 0 0 {name=l48 lab=phi2d}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=nandn}
C {lab_pin.sym} 20 900 0 0 {name=l50 lab=vss}
T {two pmos gates of 10 um} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l51 lab=nandn}
C {lab_pin.sym} 180 900 0 0 {name=l52 lab=bitb}
C {lab_pin.sym} 220 930 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=selnb}
C {lab_pin.sym} 380 900 0 0 {name=l56 lab=phi2d}
C {lab_pin.sym} 420 870 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l58 lab=vdd}
T {rises while the dac is off} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l59 lab=selnb}
C {lab_pin.sym} 580 900 0 0 {name=l60 lab=bitb}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l62 lab=vdd}
C {capa.sym} 800 900 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l63 lab=nandn}
C {lab_pin.sym} 800 930 0 0 {name=l64 lab=vss}
T {seln = nor(phi2db, bit)} -60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=seln}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=phi2db}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vss}
T {turns the gates off at phi2d fall} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l69 lab=seln}
C {lab_pin.sym} 180 1200 0 0 {name=l70 lab=bit}
C {lab_pin.sym} 220 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l73 lab=seln}
C {lab_pin.sym} 380 1200 0 0 {name=l74 lab=phi2db}
C {lab_pin.sym} 420 1170 0 0 {name=l75 lab=norn}
C {lab_pin.sym} 420 1200 0 0 {name=l76 lab=vdd}
T {two nmos gates of 20 um} 340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M16 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l77 lab=norn}
C {lab_pin.sym} 580 1200 0 0 {name=l78 lab=bit}
C {lab_pin.sym} 620 1170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l80 lab=vdd}
C {capa.sym} 800 1200 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=norn}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=vss}
