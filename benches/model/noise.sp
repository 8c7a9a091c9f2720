liamash model noise: stage-1 integration network in phi2, noise across the sampling capacitors
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/liamash_int1.spice"

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vhigh high 0 {vdd}

* phi2 held: the bottom plates on the summing nodes, the top plates on the dac
rp1 0 phi1 1k
rp1b high phi1b 1k
rp2 high phi2 1k
rp2b 0 phi2b 1k
rsp high selp 1k
rspb 0 selpb 1k
rsn 0 seln 1k
rsnb high selnb 1k
rclkc 0 clkc 1k

xbias vdd 0 ibias1 ibias2 liamash_bias
xota vdd 0 sump sumn outp outn vcm ibias1 0 high high 0 liamash_ota
xrefpp topp vrefp selp selpb vrefp 0 liamash_tg
xrefnp topp vrefn seln selnb vrefp 0 liamash_tg
xcs1p botp topp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmp botp vcm phi1 phi1b vrefp 0 liamash_int1_tg
xsump botp sumn phi2 phi2b vrefp 0 liamash_int1_tg
xci1p sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xrefpn topn vrefn selp selpb vrefp 0 liamash_tg
xrefnn topn vrefp seln selnb vrefp 0 liamash_tg
xcs1n botn topn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcmn botn vcm phi1 phi1b vrefp 0 liamash_int1_tg
xsumn botn sump phi2 phi2b vrefp 0 liamash_int1_tg
xci1n sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
cwsump sump 0 5f
cwsumn sumn 0 5f
xcmp1 vdd 0 outp outn vcm vcm clkc q1 q1b liamash_comparator
cwv1p outp 0 10f
cwv1n outn 0 10f

* Dc paths: 1 Gohm across each integrating capacitor, and a servo that holds
* the output common mode on the control node, as in the loop probe of the ota
* bench. Above 100 kHz their noise at the output is under 2 uV rms.
rdcp outp sumn 1g
rdcn outn sump 1g
ecmfb servo 0 vol='v(xota.vbref) + 10 * ((v(outp) + v(outn)) / 2 - v(vcm))'
rdcc servo xota.vctrl 1g
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1g

* The charge left in the integrator when phi2 opens is the one that crossed Cs1, so the noise
* across Cs1 is the noise of phi2 referred to the input.
ecs cs 0 vol='v(topp) - v(botp) - v(topn) + v(botn)'

.control
set num_threads=1
* Sparse: KLU gives wrong noise
noise v(cs) vnoise dec 20 100k 10g
setplot noise2
let total = onoise_total
echo "phi2_input_noise_v = $&total"
.endc
.end
