v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -40 -860 0 0 0.3 0.3 {}
T {outputs} 1360 -860 0 0 0.3 0.3 {}
T {start-up} 2760 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M5 L=1 W=48 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=lm5d lab=pdrain1}
C {lab_pin.sym} -20 -700 0 0 {name=lm5g lab=pgate}
C {lab_pin.sym} 20 -730 0 0 {name=lm5s lab=vdd}
C {lab_pin.sym} 20 -700 0 0 {name=lm5b lab=vdd}
T {W x L = 48 um2 for matching of the output copies} 50 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M9 L=1 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=lm9d lab=ncascode}
C {lab_pin.sym} -20 -500 0 0 {name=lm9g lab=vss}
C {lab_pin.sym} 20 -530 0 0 {name=lm9s lab=pdrain1}
C {lab_pin.sym} 20 -500 0 0 {name=lm9b lab=vdd}
T {gate at vss: the source settles near 1.33 V, leaving M5 to M8 0.28 V at ss_cold} 50 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R2 W=0.35 L=29 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=lr2p lab=ncascode}
C {lab_pin.sym} 0 -270 0 0 {name=lr2m lab=ngate}
C {lab_pin.sym} -20 -300 0 0 {name=lr2b lab=vss}
T {0.15 V at 5 uA biases the NMOS cascodes} 30 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lm3d lab=ngate}
C {lab_pin.sym} -20 -100 0 0 {name=lm3g lab=ncascode}
C {lab_pin.sym} 20 -70 0 0 {name=lm3s lab=ndrain1}
C {lab_pin.sym} 20 -100 0 0 {name=lm3b lab=vss}
T {W/L = 8 leaves M1 and M2 about 0.2 V of drain voltage} 50 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=lm1d lab=ndrain1}
C {lab_pin.sym} -20 100 0 0 {name=lm1g lab=ngate}
C {lab_pin.sym} 20 130 0 0 {name=lm1s lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=lm1b lab=vss}
T {W/L = 1: Vov near 0.17 V at 5 uA} 50 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=M6 L=1 W=48 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -670 0 0 {name=lm6d lab=pdrain2}
C {lab_pin.sym} 680 -700 0 0 {name=lm6g lab=pgate}
C {lab_pin.sym} 720 -730 0 0 {name=lm6s lab=vdd}
C {lab_pin.sym} 720 -700 0 0 {name=lm6b lab=vdd}
T {as M5} 750 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M10 L=1 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 0 {name=lm10d lab=pgate}
C {lab_pin.sym} 680 -500 0 0 {name=lm10g lab=vss}
C {lab_pin.sym} 720 -530 0 0 {name=lm10s lab=pdrain2}
C {lab_pin.sym} 720 -500 0 0 {name=lm10b lab=vdd}
T {as M9} 750 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=lm4d lab=pgate}
C {lab_pin.sym} 680 -100 0 0 {name=lm4g lab=ncascode}
C {lab_pin.sym} 720 -70 0 0 {name=lm4s lab=ndrain2}
C {lab_pin.sym} 720 -100 0 0 {name=lm4b lab=vss}
T {as M3} 750 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=lm2d lab=ndrain2}
C {lab_pin.sym} 680 100 0 0 {name=lm2g lab=ngate}
C {lab_pin.sym} 720 130 0 0 {name=lm2s lab=nsource2}
C {lab_pin.sym} 720 100 0 0 {name=lm2b lab=vss}
T {4 x M1, so K = 4} 750 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=R1 W=0.5 L=28.9 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=lr1p lab=nsource2}
C {lab_pin.sym} 700 330 0 0 {name=lr1m lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=lr1b lab=vss}
T {L set in simulation for 5 uA at tt} 730 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M7 L=1 W=48 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 0 {name=lm7d lab=pdrain3}
C {lab_pin.sym} 1380 -700 0 0 {name=lm7g lab=pgate}
C {lab_pin.sym} 1420 -730 0 0 {name=lm7s lab=vdd}
C {lab_pin.sym} 1420 -700 0 0 {name=lm7b lab=vdd}
T {as M5: 5 uA} 1450 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M11 L=1 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 0 {name=lm11d lab=ibias1}
C {lab_pin.sym} 1380 -500 0 0 {name=lm11g lab=vss}
C {lab_pin.sym} 1420 -530 0 0 {name=lm11s lab=pdrain3}
C {lab_pin.sym} 1420 -500 0 0 {name=lm11b lab=vdd}
T {as M9} 1450 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=M8 L=1 W=31.6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -670 0 0 {name=lm8d lab=pdrain4}
C {lab_pin.sym} 2080 -700 0 0 {name=lm8g lab=pgate}
C {lab_pin.sym} 2120 -730 0 0 {name=lm8s lab=vdd}
C {lab_pin.sym} 2120 -700 0 0 {name=lm8b lab=vdd}
T {W set in simulation for 3.33 uA, near 2/3 of M5} 2150 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 0 {name=lm12d lab=ibias2}
C {lab_pin.sym} 2080 -500 0 0 {name=lm12g lab=vss}
C {lab_pin.sym} 2120 -530 0 0 {name=lm12s lab=pdrain4}
C {lab_pin.sym} 2120 -500 0 0 {name=lm12b lab=vdd}
T {2/3 of M9} 2150 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=M13 L=8 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -670 0 0 {name=lm13d lab=kick}
C {lab_pin.sym} 2780 -700 0 0 {name=lm13g lab=ncascode}
C {lab_pin.sym} 2820 -730 0 0 {name=lm13s lab=vdd}
C {lab_pin.sym} 2820 -700 0 0 {name=lm13b lab=vdd}
T {long and weak: under 0.1 uA once ncascode is up} 2850 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=lm14d lab=kick}
C {lab_pin.sym} 2780 100 0 0 {name=lm14g lab=ngate}
C {lab_pin.sym} 2820 130 0 0 {name=lm14s lab=vss}
C {lab_pin.sym} 2820 100 0 0 {name=lm14b lab=vss}
T {sinks microamps once ngate is up} 2850 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=lm15d lab=pgate}
C {lab_pin.sym} 2780 -300 0 0 {name=lkick lab=kick}
C {lab_pin.sym} 2820 -270 0 0 {name=lm15s lab=vss}
C {lab_pin.sym} 2820 -300 0 0 {name=lm15b lab=vss}
T {pulls pgate down until the core runs} 2850 -320 0 0 0.2 0.2 {}
C {capa.sym} 3600 -700 0 0 {name=C1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3600 -730 0 0 {name=lc1p lab=ngate}
C {lab_pin.sym} 3600 -670 0 0 {name=lc1m lab=vss}
C {capa.sym} 3800 -700 0 0 {name=C2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3800 -730 0 0 {name=lc2p lab=ncascode}
C {lab_pin.sym} 3800 -670 0 0 {name=lc2m lab=vss}
C {capa.sym} 4000 -700 0 0 {name=C3 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 4000 -730 0 0 {name=lc3p lab=pgate}
C {lab_pin.sym} 4000 -670 0 0 {name=lc3m lab=vss}
C {capa.sym} 4200 -700 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4200 -730 0 0 {name=lc4p lab=ndrain1}
C {lab_pin.sym} 4200 -670 0 0 {name=lc4m lab=vss}
C {capa.sym} 4400 -700 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4400 -730 0 0 {name=lc5p lab=ndrain2}
C {lab_pin.sym} 4400 -670 0 0 {name=lc5m lab=vss}
C {capa.sym} 4600 -700 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4600 -730 0 0 {name=lc6p lab=nsource2}
C {lab_pin.sym} 4600 -670 0 0 {name=lc6m lab=vss}
C {capa.sym} 3600 -400 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3600 -430 0 0 {name=lc7p lab=pdrain1}
C {lab_pin.sym} 3600 -370 0 0 {name=lc7m lab=vss}
C {capa.sym} 3800 -400 0 0 {name=C8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3800 -430 0 0 {name=lc8p lab=pdrain2}
C {lab_pin.sym} 3800 -370 0 0 {name=lc8m lab=vss}
C {capa.sym} 4000 -400 0 0 {name=C9 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4000 -430 0 0 {name=lc9p lab=pdrain3}
C {lab_pin.sym} 4000 -370 0 0 {name=lc9m lab=vss}
C {capa.sym} 4200 -400 0 0 {name=C10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4200 -430 0 0 {name=lc10p lab=pdrain4}
C {lab_pin.sym} 4200 -370 0 0 {name=lc10m lab=vss}
C {capa.sym} 4400 -400 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 4400 -430 0 0 {name=lc11p lab=kick}
C {lab_pin.sym} 4400 -370 0 0 {name=lc11m lab=vss}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -680 0 0 {name=p2 lab=vss}
C {opin.sym} -500 -660 0 0 {name=p3 lab=ibias1}
C {opin.sym} -500 -640 0 0 {name=p4 lab=ibias2}
