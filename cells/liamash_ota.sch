v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1700 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1700 100 0 1 {name=p2 lab=vss}
C {ipin.sym} -1700 -480 0 0 {name=p3 lab=inp}
C {ipin.sym} -1700 -450 0 0 {name=p4 lab=inn}
C {opin.sym} 1100 -300 0 0 {name=p5 lab=outp}
C {opin.sym} 1100 -270 0 0 {name=p6 lab=outn}
C {ipin.sym} -1700 -420 0 0 {name=p7 lab=vcm}
C {ipin.sym} -1700 -100 0 0 {name=p8 lab=ibias}
C {ipin.sym} -1700 -390 0 0 {name=p9 lab=phi1}
C {ipin.sym} -1700 -360 0 0 {name=p10 lab=phi1b}
C {ipin.sym} -1700 -330 0 0 {name=p11 lab=phi2}
C {ipin.sym} -1700 -300 0 0 {name=p12 lab=phi2b}
C {sky130_fd_pr/nfet_01v8.sym} -1360 -20 0 1 {name=MB0 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MT L=1 W=64 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 520 880 0 0 {name=C1 m=1 value=3f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 0 {name=M1 L=1.65 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 1 {name=M2 L=1.65 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 -500 0 0 {name=MP1 L=6 W=96 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 -500 0 1 {name=MP2 L=6 W=96 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 -340 0 0 {name=MC1 L=1 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 -340 0 1 {name=MC2 L=1 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 620 880 0 0 {name=C2 m=1 value=5f lvs_ignore=open}
C {capa.sym} 720 880 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} -260 -180 0 0 {name=MN1 L=0.5 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 1 {name=MN2 L=0.5 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 -20 0 0 {name=MS1 L=6 W=1.5 nf=1 mult=6 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -20 0 1 {name=MS2 L=6 W=1.5 nf=1 mult=6 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 820 880 0 0 {name=C4 m=1 value=3f lvs_ignore=open}
C {capa.sym} 920 880 0 0 {name=C5 m=1 value=3f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -20 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -500 0 0 {name=MB2 L=6 W=8.85 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -20 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -340 0 0 {name=MB4 L=1 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -500 0 0 {name=MB10 L=6 W=5.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=MB5 L=6 W=4.425 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -20 0 0 {name=MB6 L=20 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MB7 L=6 W=8.85 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -340 0 0 {name=MB11 L=2 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -20 0 0 {name=MB8 L=6 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -180 0 0 {name=MB9 L=0.5 W=1.65 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1020 880 0 0 {name=C6 m=1 value=3f lvs_ignore=open}
C {capa.sym} 1120 880 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {capa.sym} 520 1080 0 0 {name=C8 m=1 value=2f lvs_ignore=open}
C {capa.sym} 620 1080 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 1020 2 0 {name=CC1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1020 2 0 {name=CC2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 720 1 0 {name=CS1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 720 3 0 {name=CS2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {capa.sym} 720 1080 0 0 {name=C10 m=1 value=5f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} -1400 620 2 1 {name=MW1 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 620 0 1 {name=MW2 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 620 2 1 {name=MW3 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 620 0 1 {name=MW4 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 620 2 1 {name=MW5 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -680 620 0 1 {name=MW6 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -460 620 2 1 {name=MW7 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 620 0 1 {name=MW8 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1400 820 0 0 {name=MW9 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 820 2 0 {name=MW10 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 820 0 0 {name=MW11 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 820 2 0 {name=MW12 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 820 0 0 {name=MW13 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -680 820 2 0 {name=MW14 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -460 820 0 0 {name=MW15 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 820 2 0 {name=MW16 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 480 0 0 {name=MV1 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 640 2 1 {name=MV2 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 820 1080 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {capa.sym} 920 1080 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {capa.sym} 1020 1080 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {capa.sym} 1120 1080 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -120 -180 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 120 -180 0 1 {name=l2 lab=inn}
C {lab_pin.sym} -50 -180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 50 -180 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 30 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=ibias}
C {lab_wire.sym} -60 -110 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} -280 -340 0 0 {name=l9 lab=vcp}
C {lab_pin.sym} -280 -180 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} -280 -20 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} -210 -500 0 1 {name=l12 lab=well}
C {lab_pin.sym} -210 -180 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -210 -20 0 1 {name=l14 lab=vss}
C {lab_wire.sym} -240 -400 1 0 {name=l15 lab=fold1}
C {lab_wire.sym} -240 -235 1 0 {name=l16 lab=outn}
C {lab_wire.sym} -240 -75 1 0 {name=l17 lab=sink1}
C {lab_pin.sym} 280 -500 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 280 -340 0 1 {name=l19 lab=vcp}
C {lab_pin.sym} 280 -180 0 1 {name=l20 lab=vcn}
C {lab_pin.sym} 280 -20 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 210 -500 0 0 {name=l22 lab=well}
C {lab_pin.sym} 210 -180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 210 -20 0 0 {name=l24 lab=vss}
C {lab_wire.sym} 240 -400 1 0 {name=l25 lab=fold2}
C {lab_wire.sym} 240 -235 1 0 {name=l26 lab=outp}
C {lab_wire.sym} 240 -75 1 0 {name=l27 lab=sink2}
C {lab_pin.sym} -1410 -20 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -1220 -20 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} -1150 -20 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -1150 -500 0 1 {name=l31 lab=well}
C {lab_wire.sym} -1180 -200 1 0 {name=l32 lab=vbp}
C {lab_pin.sym} -1320 -340 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -1250 -340 0 1 {name=l34 lab=well}
C {lab_pin.sym} -1280 -420 1 0 {name=l35 lab=well}
C {lab_pin.sym} -1020 -500 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} -950 -500 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -1020 -20 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} -950 -20 0 1 {name=l39 lab=vss}
C {lab_wire.sym} -980 -440 1 0 {name=l40 lab=vcr}
C {lab_wire.sym} -980 -150 1 0 {name=l41 lab=vcp}
C {lab_pin.sym} -820 -500 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} -750 -500 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -750 -20 0 1 {name=l44 lab=vss}
C {lab_wire.sym} -780 -250 1 0 {name=l45 lab=vcn}
C {lab_pin.sym} -620 -500 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} -550 -500 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -620 -180 0 0 {name=l48 lab=vcn}
C {lab_pin.sym} -550 -180 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -550 -20 0 1 {name=l50 lab=vss}
C {lab_wire.sym} -580 -380 1 0 {name=l51 lab=vbref}
C {lab_wire.sym} -580 -100 1 0 {name=l52 lab=vbrefd}
C {lab_pin.sym} 540 480 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 540 640 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 580 400 1 0 {name=l55 lab=vdd}
C {lab_pin.sym} 700 560 0 1 {name=l56 lab=well}
C {lab_pin.sym} 580 720 3 0 {name=l57 lab=vcm}
C {lab_pin.sym} -1420 620 0 0 {name=l58 lab=phi2}
C {lab_pin.sym} -1180 620 0 1 {name=l59 lab=phi2b}
C {lab_pin.sym} -1350 620 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -1250 620 0 0 {name=l61 lab=well}
C {lab_pin.sym} -1420 820 0 0 {name=l62 lab=phi1}
C {lab_pin.sym} -1180 820 0 1 {name=l63 lab=phi1b}
C {lab_pin.sym} -1350 820 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -1250 820 0 0 {name=l65 lab=well}
C {lab_pin.sym} -900 620 0 0 {name=l66 lab=phi2}
C {lab_pin.sym} -660 620 0 1 {name=l67 lab=phi2b}
C {lab_pin.sym} -830 620 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -730 620 0 0 {name=l69 lab=well}
C {lab_pin.sym} -900 820 0 0 {name=l70 lab=phi1}
C {lab_pin.sym} -660 820 0 1 {name=l71 lab=phi1b}
C {lab_pin.sym} -830 820 0 1 {name=l72 lab=vss}
C {lab_pin.sym} -730 820 0 0 {name=l73 lab=well}
C {lab_pin.sym} -480 620 0 0 {name=l74 lab=phi2}
C {lab_pin.sym} -240 620 0 1 {name=l75 lab=phi2b}
C {lab_pin.sym} -410 620 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -310 620 0 0 {name=l77 lab=well}
C {lab_pin.sym} -480 820 0 0 {name=l78 lab=phi1}
C {lab_pin.sym} -240 820 0 1 {name=l79 lab=phi1b}
C {lab_pin.sym} -410 820 0 1 {name=l80 lab=vss}
C {lab_pin.sym} -310 820 0 0 {name=l81 lab=well}
C {lab_pin.sym} 40 620 0 0 {name=l82 lab=phi2}
C {lab_pin.sym} 280 620 0 1 {name=l83 lab=phi2b}
C {lab_pin.sym} 110 620 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 210 620 0 0 {name=l85 lab=well}
C {lab_pin.sym} 40 820 0 0 {name=l86 lab=phi1}
C {lab_pin.sym} 280 820 0 1 {name=l87 lab=phi1b}
C {lab_pin.sym} 110 820 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 210 820 0 0 {name=l89 lab=well}
C {lab_pin.sym} -1300 520 1 0 {name=l90 lab=vcm}
C {lab_pin.sym} 160 520 1 0 {name=l91 lab=vcm}
C {lab_wire.sym} -570 520 0 0 {name=l92 lab=vbref}
C {lab_wire.sym} -1300 695 1 0 {name=l93 lab=share1}
C {lab_wire.sym} -780 745 1 0 {name=l94 lab=share3}
C {lab_wire.sym} -360 745 1 0 {name=l95 lab=share4}
C {lab_wire.sym} 160 695 1 0 {name=l96 lab=share2}
C {lab_wire.sym} -1300 960 1 0 {name=l97 lab=outp}
C {lab_wire.sym} 160 960 1 0 {name=l98 lab=outn}
C {lab_wire.sym} -570 1120 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 520 850 1 0 {name=l100 lab=tail}
C {lab_pin.sym} 520 910 3 0 {name=l101 lab=vss}
C {lab_pin.sym} 620 850 1 0 {name=l102 lab=fold1}
C {lab_pin.sym} 620 910 3 0 {name=l103 lab=vss}
C {lab_pin.sym} 720 850 1 0 {name=l104 lab=fold2}
C {lab_pin.sym} 720 910 3 0 {name=l105 lab=vss}
C {lab_pin.sym} 820 850 1 0 {name=l106 lab=sink1}
C {lab_pin.sym} 820 910 3 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 850 1 0 {name=l108 lab=sink2}
C {lab_pin.sym} 920 910 3 0 {name=l109 lab=vss}
C {lab_pin.sym} 1020 850 1 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1020 910 3 0 {name=l111 lab=vss}
C {lab_pin.sym} 1120 850 1 0 {name=l112 lab=vcp}
C {lab_pin.sym} 1120 910 3 0 {name=l113 lab=vss}
C {lab_pin.sym} 520 1050 1 0 {name=l114 lab=vcn}
C {lab_pin.sym} 520 1110 3 0 {name=l115 lab=vss}
C {lab_pin.sym} 620 1050 1 0 {name=l116 lab=vbref}
C {lab_pin.sym} 620 1110 3 0 {name=l117 lab=vss}
C {lab_pin.sym} 720 1050 1 0 {name=l118 lab=vctrl}
C {lab_pin.sym} 720 1110 3 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 1050 1 0 {name=l120 lab=share1}
C {lab_pin.sym} 820 1110 3 0 {name=l121 lab=vss}
C {lab_pin.sym} 920 1050 1 0 {name=l122 lab=share2}
C {lab_pin.sym} 920 1110 3 0 {name=l123 lab=vss}
C {lab_pin.sym} 1020 1050 1 0 {name=l124 lab=share3}
C {lab_pin.sym} 1020 1110 3 0 {name=l125 lab=vss}
C {lab_pin.sym} 1120 1050 1 0 {name=l126 lab=share4}
C {lab_pin.sym} 1120 1110 3 0 {name=l127 lab=vss}
N -1700 -600 -1180 -600 {}
N -1180 -600 -980 -600 {}
N -980 -600 -780 -600 {}
N -780 -600 -580 -600 {}
N -580 -600 -240 -600 {}
N -240 -600 -200 -600 {}
N -200 -600 240 -600 {}
N -1700 100 -1380 100 {}
N -1380 100 -1180 100 {}
N -1180 100 -980 100 {}
N -980 100 -780 100 {}
N -780 100 -580 100 {}
N -580 100 -240 100 {}
N -240 100 -200 100 {}
N -200 100 0 100 {}
N 0 100 240 100 {}
N -80 -180 -50 -180 {}
N 80 -180 50 -180 {}
N 0 0 30 0 {}
N -80 -150 -80 -110 {}
N -80 -110 -60 -110 {}
N -60 -110 0 -110 {}
N 0 -110 80 -110 {}
N 80 -110 80 -150 {}
N 0 -110 0 -30 {}
N 0 30 0 100 {}
N -240 -500 -210 -500 {}
N -240 -180 -210 -180 {}
N -240 -20 -210 -20 {}
N -240 -530 -240 -600 {}
N -240 10 -240 100 {}
N -240 -470 -240 -420 {}
N -240 -420 -240 -400 {}
N -240 -400 -240 -370 {}
N -80 -210 -80 -420 {}
N -80 -420 -200 -420 {}
N -200 -420 -240 -420 {}
N -240 -340 -200 -340 {}
N -200 -340 -200 -420 {}
N -240 -310 -240 -260 {}
N -240 -260 -240 -235 {}
N -240 -235 -240 -210 {}
N -240 -150 -240 -100 {}
N -240 -100 -240 -75 {}
N -240 -75 -240 -50 {}
N 240 -500 210 -500 {}
N 240 -180 210 -180 {}
N 240 -20 210 -20 {}
N 240 -530 240 -600 {}
N 240 10 240 100 {}
N 240 -470 240 -420 {}
N 240 -420 240 -400 {}
N 240 -400 240 -370 {}
N 80 -210 80 -420 {}
N 80 -420 200 -420 {}
N 200 -420 240 -420 {}
N 240 -340 200 -340 {}
N 200 -340 200 -420 {}
N 240 -310 240 -260 {}
N 240 -260 240 -235 {}
N 240 -235 240 -210 {}
N 240 -150 240 -100 {}
N 240 -100 240 -75 {}
N 240 -75 240 -50 {}
N -1380 -20 -1410 -20 {}
N -1700 -100 -1380 -100 {}
N -1380 -50 -1380 -100 {}
N -1380 -100 -1320 -100 {}
N -1320 -100 -1320 -20 {}
N -1320 -20 -1340 -20 {}
N -1380 10 -1380 100 {}
N -1180 -20 -1150 -20 {}
N -1180 -500 -1150 -500 {}
N -1180 -530 -1180 -600 {}
N -1180 10 -1180 100 {}
N -1180 -470 -1180 -420 {}
N -1180 -420 -1180 -280 {}
N -1180 -280 -1180 -200 {}
N -1180 -200 -1180 -50 {}
N -1180 -420 -1260 -420 {}
N -1260 -420 -1260 -500 {}
N -1260 -500 -1220 -500 {}
N -1280 -340 -1250 -340 {}
N -1280 -310 -1280 -280 {}
N -1280 -280 -1180 -280 {}
N -1280 -370 -1280 -420 {}
N -980 -500 -950 -500 {}
N -980 -20 -950 -20 {}
N -980 -530 -980 -600 {}
N -980 10 -980 100 {}
N -980 -470 -980 -440 {}
N -980 -440 -980 -420 {}
N -980 -420 -980 -370 {}
N -980 -340 -940 -340 {}
N -940 -340 -940 -420 {}
N -940 -420 -980 -420 {}
N -980 -310 -980 -260 {}
N -980 -260 -980 -150 {}
N -980 -150 -980 -50 {}
N -980 -260 -1060 -260 {}
N -1060 -260 -1060 -340 {}
N -1060 -340 -1020 -340 {}
N -780 -500 -750 -500 {}
N -780 -20 -750 -20 {}
N -780 -530 -780 -600 {}
N -780 10 -780 100 {}
N -780 -470 -780 -250 {}
N -780 -250 -780 -100 {}
N -780 -100 -780 -50 {}
N -780 -100 -860 -100 {}
N -860 -100 -860 -20 {}
N -860 -20 -820 -20 {}
N -580 -500 -550 -500 {}
N -580 -180 -550 -180 {}
N -580 -20 -550 -20 {}
N -580 -530 -580 -600 {}
N -580 10 -580 100 {}
N -580 -470 -580 -380 {}
N -580 -380 -580 -260 {}
N -580 -260 -580 -210 {}
N -580 -260 -700 -260 {}
N -700 -260 -700 -20 {}
N -700 -20 -620 -20 {}
N -580 -150 -580 -100 {}
N -580 -100 -580 -50 {}
N 580 450 580 400 {}
N 580 510 580 560 {}
N 580 560 580 610 {}
N 580 480 620 480 {}
N 620 480 620 560 {}
N 620 560 580 560 {}
N 580 640 620 640 {}
N 620 640 620 560 {}
N 620 560 700 560 {}
N 580 670 580 720 {}
N -1380 590 -1380 570 {}
N -1380 570 -1300 570 {}
N -1220 590 -1220 570 {}
N -1220 570 -1300 570 {}
N -1380 650 -1380 670 {}
N -1380 670 -1300 670 {}
N -1220 650 -1220 670 {}
N -1220 670 -1300 670 {}
N -1380 620 -1350 620 {}
N -1220 620 -1250 620 {}
N -1380 790 -1380 770 {}
N -1380 770 -1300 770 {}
N -1220 790 -1220 770 {}
N -1220 770 -1300 770 {}
N -1380 850 -1380 870 {}
N -1380 870 -1300 870 {}
N -1220 850 -1220 870 {}
N -1220 870 -1300 870 {}
N -1380 820 -1350 820 {}
N -1220 820 -1250 820 {}
N -1300 570 -1300 520 {}
N -1300 670 -1300 695 {}
N -1300 695 -1300 720 {}
N -1300 720 -1300 770 {}
N -1300 870 -1300 920 {}
N -860 590 -860 570 {}
N -860 570 -780 570 {}
N -700 590 -700 570 {}
N -700 570 -780 570 {}
N -860 650 -860 670 {}
N -860 670 -780 670 {}
N -700 650 -700 670 {}
N -700 670 -780 670 {}
N -860 620 -830 620 {}
N -700 620 -730 620 {}
N -860 790 -860 770 {}
N -860 770 -780 770 {}
N -700 790 -700 770 {}
N -700 770 -780 770 {}
N -860 850 -860 870 {}
N -860 870 -780 870 {}
N -700 850 -700 870 {}
N -700 870 -780 870 {}
N -860 820 -830 820 {}
N -700 820 -730 820 {}
N -780 570 -780 520 {}
N -780 670 -780 720 {}
N -780 720 -780 745 {}
N -780 745 -780 770 {}
N -780 870 -780 920 {}
N -440 590 -440 570 {}
N -440 570 -360 570 {}
N -280 590 -280 570 {}
N -280 570 -360 570 {}
N -440 650 -440 670 {}
N -440 670 -360 670 {}
N -280 650 -280 670 {}
N -280 670 -360 670 {}
N -440 620 -410 620 {}
N -280 620 -310 620 {}
N -440 790 -440 770 {}
N -440 770 -360 770 {}
N -280 790 -280 770 {}
N -280 770 -360 770 {}
N -440 850 -440 870 {}
N -440 870 -360 870 {}
N -280 850 -280 870 {}
N -280 870 -360 870 {}
N -440 820 -410 820 {}
N -280 820 -310 820 {}
N -360 570 -360 520 {}
N -360 670 -360 720 {}
N -360 720 -360 745 {}
N -360 745 -360 770 {}
N -360 870 -360 920 {}
N 80 590 80 570 {}
N 80 570 160 570 {}
N 240 590 240 570 {}
N 240 570 160 570 {}
N 80 650 80 670 {}
N 80 670 160 670 {}
N 240 650 240 670 {}
N 240 670 160 670 {}
N 80 620 110 620 {}
N 240 620 210 620 {}
N 80 790 80 770 {}
N 80 770 160 770 {}
N 240 790 240 770 {}
N 240 770 160 770 {}
N 80 850 80 870 {}
N 80 870 160 870 {}
N 240 850 240 870 {}
N 240 870 160 870 {}
N 80 820 110 820 {}
N 240 820 210 820 {}
N 160 570 160 520 {}
N 160 670 160 695 {}
N 160 695 160 720 {}
N 160 720 160 770 {}
N 160 870 160 920 {}
N -780 520 -570 520 {}
N -570 520 -360 520 {}
N -1300 720 -1070 720 {}
N -1010 720 -780 720 {}
N -360 720 -130 720 {}
N -70 720 160 720 {}
N -1300 920 -1300 960 {}
N -1300 960 -1300 990 {}
N 160 920 160 960 {}
N 160 960 160 990 {}
N -1300 1050 -1300 1120 {}
N -1300 1120 -780 1120 {}
N -780 1120 -570 1120 {}
N -570 1120 -360 1120 {}
N -360 1120 160 1120 {}
N 160 1120 160 1050 {}
N -780 920 -780 1120 {}
N -360 920 -360 1120 {}
T {M1, M2: W*L 100 um2} -170 -300 0 0 0.2 0.2 {}
T {for offset against the} -170 -280 0 0 0.2 0.2 {}
T {summing-node load} -170 -260 0 0 0.2 0.2 {}
T {weak inversion,} 20 30 0 0 0.2 0.2 {}
T {tail keeps 0.17 V, 8 x MB0} 20 50 0 0 0.2 0.2 {}
T {MP: W 96 for 0.33 V of vdsat at ff, 85 C,} 330 -530 0 0 0.2 0.2 {}
T {W*L 576 um2 for offset, 1.2 x tail,} 330 -510 0 0 0.2 0.2 {}
T {no fold collapse in slew, well on the} 330 -490 0 0 0.2 0.2 {}
T {switched well, so outputs held at vcm} 330 -470 0 0 0.2 0.2 {}
T {find no junction into vdd at 0} 330 -450 0 0 0.2 0.2 {}
T {MC: W 60, bulk on source} 330 -310 0 0 0.2 0.2 {}
T {for headroom, L=1 for gain} 330 -290 0 0 0.2 0.2 {}
T {at ff, 85 C and 1.62 V} 330 -270 0 0 0.2 0.2 {}
T {MN: L=0.5 for gain,} 330 -150 0 0 0.2 0.2 {}
T {Vdsat 0.1 V} 330 -130 0 0 0.2 0.2 {}
T {MS: 6 units, W*L 54 um2} 330 10 0 0 0.2 0.2 {}
T {for offset} 330 30 0 0 0.2 0.2 {}
T {local bias} -1420 -680 0 0 0.3 0.3 {}
T {MB0, MB1: bias input and its copy, MB3: half of MB0} -1420 160 0 0 0.2 0.2 {}
T {MB2: 1/11 of a folding source, MB7: copy of MB2, MB5: half of MB2} -1420 180 0 0 0.2 0.2 {}
T {MB10: replica of MP1 at 0.83 x its density, just into triode} -1420 200 0 0 0.2 0.2 {}
T {MB4: replica of MC1 at about 9 x its density, its extra vsg is the margin of MP1} -1420 220 0 0 0.2 0.2 {}
T {MB6: L=20 for 0.32 V to 0.54 V over the sinks} -1420 240 0 0 0.2 0.2 {}
T {MB8: one sink unit, cmfb reference, MB9: cascode at MN1 density, MB8 drain on the sink drains} -1420 260 0 0 0.2 0.2 {}
T {MB11: holds vbp at the well while vdd is 0, so the folding sources stay off} -1420 280 0 0 0.2 0.2 {}
T {switched well} 500 320 0 0 0.3 0.3 {}
T {MV: wells on the higher of vdd and vcm,} 660 620 0 0 0.2 0.2 {}
T {so vcm ahead of the supply finds no junction,} 660 640 0 0 0.2 0.2 {}
T {low threshold: a standard pmos has 0.72 V} 660 660 0 0 0.2 0.2 {}
T {against about 0.95 V of threshold at ss_cold} 660 680 0 0 0.2 0.2 {}
T {switched-capacitor cmfb} -1460 380 0 0 0.3 0.3 {}
T {sense caps CC, refresh in phi2, share in phi1, switches 6 and 12 um: 0.9 V at ss_cold with the body at vdd} -1460 420 0 0 0.2 0.2 {}
T {pmos wells on the switched well: no junction into vcm when the outputs rail} -1460 440 0 0 0.2 0.2 {}
T {CC: 200 fF against 600 fF of sink gates} -1260 1060 0 0 0.2 0.2 {}
T {CS: 100 fF} -1200 750 0 0 0.2 0.2 {}
T {wire loads} 500 780 0 0 0.3 0.3 {}
