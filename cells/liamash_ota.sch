v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=phi1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=phi1b}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=phi2}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=phi2b}
T {bias input and tail} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {weak inversion, tail keeps 0.17 V} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT L=1 W=64 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {8 x MB0} 140 45 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {input pair} -60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=1.65 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=fold1}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
T {W*L 100 um2: offset against the summing-node load} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=1.65 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=fold2}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l18 lab=vss}
T {folding sources and pmos cascodes} -60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1 L=6 W=96 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=fold1}
C {lab_pin.sym} -20 600 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l22 lab=well}
T {W 96: 0.33 V of vdsat at ff, 85 C, W*L 576 um2 for offset} -60 645 0 0 0.2 0.2 {}
T {well on the switched well: no junction into vdd at 0 from outputs held at vcm} -60 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP2 L=6 W=96 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l23 lab=fold2}
C {lab_pin.sym} 180 600 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l26 lab=well}
T {1.2 x tail, no fold collapse in slew} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MC1 L=1 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 380 600 0 0 {name=l28 lab=vcp}
C {lab_pin.sym} 420 570 0 0 {name=l29 lab=fold1}
C {lab_pin.sym} 420 600 0 0 {name=l30 lab=fold1}
T {W 60, bulk on source for headroom} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MC2 L=1 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=1: gain at ff, 85 C and 1.62 V} 340 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l32 lab=vcp}
C {lab_pin.sym} 620 570 0 0 {name=l33 lab=fold2}
C {lab_pin.sym} 620 600 0 0 {name=l34 lab=fold2}
C {capa.sym} 800 600 0 0 {name=C2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 570 0 0 {name=l35 lab=fold1}
C {lab_pin.sym} 800 630 0 0 {name=l36 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1000 570 0 0 {name=l37 lab=fold2}
C {lab_pin.sym} 1000 630 0 0 {name=l38 lab=vss}
T {nmos cascodes and sinks} -60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1 L=0.5 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l39 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l40 lab=vcn}
C {lab_pin.sym} 20 930 0 0 {name=l41 lab=sink1}
C {lab_pin.sym} 20 900 0 0 {name=l42 lab=vss}
T {L=0.5 for gain, Vdsat 0.1 V} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MN2 L=0.5 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 180 900 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 220 930 0 0 {name=l45 lab=sink2}
C {lab_pin.sym} 220 900 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MS1 L=6 W=1.5 nf=1 mult=6 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l47 lab=sink1}
C {lab_pin.sym} 380 900 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 420 930 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l50 lab=vss}
T {6 units, W*L 54 um2 for offset} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MS2 L=6 W=1.5 nf=1 mult=6 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l51 lab=sink2}
C {lab_pin.sym} 580 900 0 0 {name=l52 lab=vctrl}
C {lab_pin.sym} 620 930 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l54 lab=vss}
C {capa.sym} 800 900 0 0 {name=C4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l55 lab=sink1}
C {lab_pin.sym} 800 930 0 0 {name=l56 lab=vss}
C {capa.sym} 1000 900 0 0 {name=C5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1000 870 0 0 {name=l57 lab=sink2}
C {lab_pin.sym} 1000 930 0 0 {name=l58 lab=vss}
T {local bias} -60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} -20 1200 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 20 1230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l62 lab=vss}
T {copy of MB0} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MB2 L=6 W=8.85 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 180 1200 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 220 1170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l66 lab=well}
T {1/11 of a folding source} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l67 lab=vcp}
C {lab_pin.sym} 380 1200 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 420 1230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l70 lab=vss}
T {half of MB0} 340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MB4 L=1 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l71 lab=vcp}
C {lab_pin.sym} 580 1200 0 0 {name=l72 lab=vcp}
C {lab_pin.sym} 620 1170 0 0 {name=l73 lab=vcr}
C {lab_pin.sym} 620 1200 0 0 {name=l74 lab=vcr}
T {replica of MC1 at about 9 x its density: its extra vsg is the margin of MP1} 540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MB10 L=6 W=5.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l212 lab=vcr}
C {lab_pin.sym} 780 1500 0 0 {name=l213 lab=vbp}
C {lab_pin.sym} 820 1470 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l215 lab=vdd}
T {replica of MP1 at 0.83 x its density, just into triode} 740 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MB5 L=6 W=4.425 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l75 lab=vcn}
C {lab_pin.sym} 780 1200 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 820 1170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l78 lab=vdd}
T {half of MB2} 740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MB6 L=20 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l79 lab=vcn}
C {lab_pin.sym} 980 1200 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 1020 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l82 lab=vss}
T {L=20: 0.32 V to 0.54 V over the sinks} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MB7 L=6 W=8.85 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l83 lab=vbref}
C {lab_pin.sym} 1180 1200 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=vdd}
T {copy of MB2} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MB11 L=2 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l220 lab=vbp}
C {lab_pin.sym} 1780 1200 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1820 1170 0 0 {name=l222 lab=well}
C {lab_pin.sym} 1820 1200 0 0 {name=l223 lab=well}
T {holds vbp at the well while vdd is 0, so the folding sources stay off} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MB8 L=6 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l87 lab=vbrefd}
C {lab_pin.sym} 1380 1200 0 0 {name=l88 lab=vbref}
C {lab_pin.sym} 1420 1230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l90 lab=vss}
T {one sink unit, cmfb reference} 1340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MB9 L=0.5 W=1.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l200 lab=vbref}
C {lab_pin.sym} 1580 1200 0 0 {name=l201 lab=vcn}
C {lab_pin.sym} 1620 1230 0 0 {name=l202 lab=vbrefd}
C {lab_pin.sym} 1620 1200 0 0 {name=l203 lab=vss}
T {cascode at MN1 density, MB8 drain on the sink drains} 1540 1245 0 0 0.2 0.2 {}
T {bias wiring} -60 1380 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=C6 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 1470 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 0 1530 0 0 {name=l92 lab=vss}
C {capa.sym} 200 1500 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1470 0 0 {name=l93 lab=vcp}
C {lab_pin.sym} 200 1530 0 0 {name=l94 lab=vss}
C {capa.sym} 400 1500 0 0 {name=C8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 1470 0 0 {name=l95 lab=vcn}
C {lab_pin.sym} 400 1530 0 0 {name=l96 lab=vss}
C {capa.sym} 600 1500 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 1470 0 0 {name=l97 lab=vbref}
C {lab_pin.sym} 600 1530 0 0 {name=l98 lab=vss}
T {switched-capacitor cmfb, sense caps, refresh in phi2, share in phi1} -60 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CC1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 0 1830 0 0 {name=l100 lab=outp}
T {200 fF against 600 fF of sink gates} -60 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=CC2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} 200 1830 0 0 {name=l102 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CS1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l103 lab=share3}
C {lab_pin.sym} 400 1830 0 0 {name=l104 lab=share1}
T {100 fF} 340 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=CS2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l105 lab=share4}
C {lab_pin.sym} 600 1830 0 0 {name=l106 lab=share2}
C {capa.sym} 800 1800 0 0 {name=C10 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 1770 0 0 {name=l107 lab=vctrl}
C {lab_pin.sym} 800 1830 0 0 {name=l108 lab=vss}
T {cmfb switches, pmos wells off vcm: no junction into vcm when the outputs rail} -60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MW1 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l109 lab=share1}
C {lab_pin.sym} -20 2100 0 0 {name=l110 lab=phi2}
C {lab_pin.sym} 20 2130 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 20 2100 0 0 {name=l112 lab=vss}
T {6 and 12 um: 0.9 V in ss_cold with the body at vdd} -60 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MW2 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l113 lab=share1}
C {lab_pin.sym} 180 2100 0 0 {name=l114 lab=phi2b}
C {lab_pin.sym} 220 2070 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 220 2100 0 0 {name=l116 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MW3 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l117 lab=share2}
C {lab_pin.sym} 380 2100 0 0 {name=l118 lab=phi2}
C {lab_pin.sym} 420 2130 0 0 {name=l119 lab=vcm}
C {lab_pin.sym} 420 2100 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MW4 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l121 lab=share2}
C {lab_pin.sym} 580 2100 0 0 {name=l122 lab=phi2b}
C {lab_pin.sym} 620 2070 0 0 {name=l123 lab=vcm}
C {lab_pin.sym} 620 2100 0 0 {name=l124 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MW5 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l125 lab=share3}
C {lab_pin.sym} 780 2100 0 0 {name=l126 lab=phi2}
C {lab_pin.sym} 820 2130 0 0 {name=l127 lab=vbref}
C {lab_pin.sym} 820 2100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2100 0 0 {name=MW6 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 0 {name=l129 lab=share3}
C {lab_pin.sym} 980 2100 0 0 {name=l130 lab=phi2b}
C {lab_pin.sym} 1020 2070 0 0 {name=l131 lab=vbref}
C {lab_pin.sym} 1020 2100 0 0 {name=l132 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MW7 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l133 lab=share4}
C {lab_pin.sym} 1180 2100 0 0 {name=l134 lab=phi2}
C {lab_pin.sym} 1220 2130 0 0 {name=l135 lab=vbref}
C {lab_pin.sym} 1220 2100 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2100 0 0 {name=MW8 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 0 {name=l137 lab=share4}
C {lab_pin.sym} 1380 2100 0 0 {name=l138 lab=phi2b}
C {lab_pin.sym} 1420 2070 0 0 {name=l139 lab=vbref}
C {lab_pin.sym} 1420 2100 0 0 {name=l140 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MW9 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l141 lab=share1}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=phi1}
C {lab_pin.sym} 20 2430 0 0 {name=l143 lab=outp}
C {lab_pin.sym} 20 2400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MW10 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l145 lab=share1}
C {lab_pin.sym} 180 2400 0 0 {name=l146 lab=phi1b}
C {lab_pin.sym} 220 2370 0 0 {name=l147 lab=outp}
C {lab_pin.sym} 220 2400 0 0 {name=l148 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MW11 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l149 lab=share2}
C {lab_pin.sym} 380 2400 0 0 {name=l150 lab=phi1}
C {lab_pin.sym} 420 2430 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 420 2400 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MW12 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l153 lab=share2}
C {lab_pin.sym} 580 2400 0 0 {name=l154 lab=phi1b}
C {lab_pin.sym} 620 2370 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 620 2400 0 0 {name=l156 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MW13 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l157 lab=share3}
C {lab_pin.sym} 780 2400 0 0 {name=l158 lab=phi1}
C {lab_pin.sym} 820 2430 0 0 {name=l159 lab=vctrl}
C {lab_pin.sym} 820 2400 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MW14 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 0 {name=l161 lab=share3}
C {lab_pin.sym} 980 2400 0 0 {name=l162 lab=phi1b}
C {lab_pin.sym} 1020 2370 0 0 {name=l163 lab=vctrl}
C {lab_pin.sym} 1020 2400 0 0 {name=l164 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MW15 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l165 lab=share4}
C {lab_pin.sym} 1180 2400 0 0 {name=l166 lab=phi1}
C {lab_pin.sym} 1220 2430 0 0 {name=l167 lab=vctrl}
C {lab_pin.sym} 1220 2400 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=MW16 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l169 lab=share4}
C {lab_pin.sym} 1380 2400 0 0 {name=l170 lab=phi1b}
C {lab_pin.sym} 1420 2370 0 0 {name=l171 lab=vctrl}
C {lab_pin.sym} 1420 2400 0 0 {name=l172 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=MV1 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l204 lab=well}
C {lab_pin.sym} 1580 2100 0 0 {name=l205 lab=vcm}
C {lab_pin.sym} 1620 2070 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1620 2100 0 0 {name=l207 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=MV2 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l208 lab=well}
C {lab_pin.sym} 1580 2400 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1620 2370 0 0 {name=l210 lab=vcm}
C {lab_pin.sym} 1620 2400 0 0 {name=l211 lab=well}
T {switch wells on the higher of vdd and vcm, so vcm ahead of the supply finds no junction} 1540 2145 0 0 0.2 0.2 {}
T {low threshold: a standard pmos has 0.72 V against about 0.95 V of threshold at ss_cold} 1540 2165 0 0 0.2 0.2 {}
C {capa.sym} 0 2700 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2670 0 0 {name=l173 lab=share1}
C {lab_pin.sym} 0 2730 0 0 {name=l174 lab=vss}
C {capa.sym} 200 2700 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 2670 0 0 {name=l175 lab=share2}
C {lab_pin.sym} 200 2730 0 0 {name=l176 lab=vss}
C {capa.sym} 400 2700 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 2670 0 0 {name=l177 lab=share3}
C {lab_pin.sym} 400 2730 0 0 {name=l178 lab=vss}
C {capa.sym} 600 2700 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 2670 0 0 {name=l179 lab=share4}
C {lab_pin.sym} 600 2730 0 0 {name=l180 lab=vss}
