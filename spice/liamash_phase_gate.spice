* select complements and gated sampling phases
.subckt liamash_phase_inverter vdd vss in out
* minimum devices, each drives one gate pair
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends liamash_phase_inverter

* gated phase pair: gate = phi1d and sel, gateb = not gate
* Each output comes from its own phase in one stage, a nor of phi1db and
* selb for gate and a nand of phi1d and sel for gateb, so the pair keeps
* the alignment of phi1d and phi1db.
.subckt liamash_phase_gate vdd vss phi1d phi1db sel selb gate gateb
* nor, series pmos at three times the nmos: the pin gate is 80 um of nmos gate
xnorp1 norm phi1db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnorp2 gate selb norm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnorn1 gate phi1db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorn2 gate selb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nand, series nmos, drives 40 um of pmos gate
xnandp1 gateb phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnandp2 gateb sel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnandn1 gateb phi1d nandm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandn2 nandm sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwnorm norm vss 1f
cwnandm nandm vss 1f
.ends liamash_phase_gate
