v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input devices on two tails} -60 -120 0 0 0.2 0.2 {}
T {each tail carries one signal and one reference device, so each group is balanced at the flash threshold and a common-mode kick does not move it} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W*L 20 um2 each for offset} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=refp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail_a}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=refn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail_b}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail_b}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=tail_a}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {sets the decision time} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=tail_b}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {kickback cancellation} -60 180 0 0 0.2 0.2 {}
T {the dummy source and drain sit on clk, so each dummy channel is released as the input channel forms and the input draws little net charge from its source} -60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=clk}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {0.52 of the input area cancels its kick} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M8 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M9 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=refp}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M10 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=refn}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
T {latch} -60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=0.8 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {W*L 2 um2 for offset} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M12 L=0.8 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 220 630 0 0 {name=l47 lab=xn}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vdd}
T {small, fast reset} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 620 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vdd}
T {reset of every internal node} -60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l57 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vdd}
T {resets 20 fF well inside 60 ns} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 180 900 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 220 870 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 420 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 620 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l72 lab=vdd}
T {wire loads} -60 1080 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Ctail_a m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 0 {name=l73 lab=tail_a}
C {lab_pin.sym} 0 1230 0 0 {name=l74 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Ctail_b m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1170 0 0 {name=l75 lab=tail_b}
C {lab_pin.sym} 200 1230 0 0 {name=l76 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cxp m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 1170 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 400 1230 0 0 {name=l78 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cxn m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 600 1230 0 0 {name=l80 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Coutn m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=Coutp m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 1170 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1000 1230 0 0 {name=l84 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=Cset m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 1170 0 0 {name=l85 lab=set}
C {lab_pin.sym} 1200 1230 0 0 {name=l86 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=Cclear m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1400 1170 0 0 {name=l87 lab=clear}
C {lab_pin.sym} 1400 1230 0 0 {name=l88 lab=vss}
T {output buffers and set-reset latch} -60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNSETBUF L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l89 lab=set}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 20 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l92 lab=vss}
T {isolate the latch nodes} -60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPSETBUF L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l93 lab=set}
C {lab_pin.sym} 180 1500 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 220 1470 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNCLEARBUF L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l97 lab=clear}
C {lab_pin.sym} 380 1500 0 0 {name=l98 lab=outp}
C {lab_pin.sym} 420 1530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPCLEARBUF L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l101 lab=clear}
C {lab_pin.sym} 580 1500 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 620 1470 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNQGATEa L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l105 lab=q}
C {lab_pin.sym} 780 1500 0 0 {name=l106 lab=clear}
C {lab_pin.sym} 820 1530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l108 lab=vss}
T {series pmos, 3.5x} 740 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MNQGATEb L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l109 lab=q}
C {lab_pin.sym} 980 1500 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1020 1530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPQGATEa L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1180 1500 0 0 {name=l114 lab=clear}
C {lab_pin.sym} 1220 1470 0 0 {name=l115 lab=q_stack}
C {lab_pin.sym} 1220 1500 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MPQGATEb L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l117 lab=q_stack}
C {lab_pin.sym} 1380 1500 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1420 1470 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1420 1500 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNQBGATEa L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l121 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l122 lab=set}
C {lab_pin.sym} 20 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MNQBGATEb L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 180 1800 0 0 {name=l126 lab=q}
C {lab_pin.sym} 220 1830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPQBGATEa L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l129 lab=qb}
C {lab_pin.sym} 380 1800 0 0 {name=l130 lab=set}
C {lab_pin.sym} 420 1770 0 0 {name=l131 lab=qb_stack}
C {lab_pin.sym} 420 1800 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPQBGATEb L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l133 lab=qb_stack}
C {lab_pin.sym} 580 1800 0 0 {name=l134 lab=q}
C {lab_pin.sym} 620 1770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l136 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=refp}
C {ipin.sym} -400 0 0 0 {name=p6 lab=refn}
C {ipin.sym} -400 20 0 0 {name=p7 lab=clk}
C {opin.sym} -400 40 0 0 {name=p8 lab=q}
C {opin.sym} -400 60 0 0 {name=p9 lab=qb}
