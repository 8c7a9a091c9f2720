* the including deck defines the d_cosim model card liamash_logic_model with the path of the compiled logic

.subckt liamash_logic_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cmid mid vss 1f
.ends liamash_logic_buffer

.subckt liamash_logic_io vdd vss clk rst_n tm1 tm0 y1 t1 t2 t3 y1_out y2_out1 y2_out0 sel_in sel_zero sel_fs4 tdo tvalid

* inputs, in the port order of liamash_logic with vector bits msb first
ain [%vd(clk vss) %vd(rst_n vss) %vd(tm1 vss) %vd(tm0 vss) %vd(y1 vss) %vd(t3 vss) %vd(t2 vss) %vd(t1 vss)]
+ [dclk drst_n dtm1 dtm0 dy1 dt3 dt2 dt1] liamash_logic_in
.model liamash_logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p

alogic [dclk drst_n dtm1 dtm0 dy1 dt3 dt2 dt1]
+ [dy1_out dy2_out1 dy2_out0 dsel_in dsel_zero dsel_fs4 dtdo dtvalid] liamash_logic_model

aout [dy1_out dy2_out1 dy2_out0 dsel_in dsel_zero dsel_fs4 dtdo dtvalid]
+ [%vd(by1_out vss) %vd(by2_out1 vss) %vd(by2_out0 vss) %vd(bsel_in vss) %vd(bsel_zero vss) %vd(bsel_fs4 vss)
+ %vd(btdo vss) %vd(btvalid vss)] liamash_logic_out
.model liamash_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=300p t_fall=300p

* every output leaves through two inverters
xby1_out vdd vss by1_out y1_out liamash_logic_buffer
xby2_out1 vdd vss by2_out1 y2_out1 liamash_logic_buffer
xby2_out0 vdd vss by2_out0 y2_out0 liamash_logic_buffer
xbsel_in vdd vss bsel_in sel_in liamash_logic_buffer
xbsel_zero vdd vss bsel_zero sel_zero liamash_logic_buffer
xbsel_fs4 vdd vss bsel_fs4 sel_fs4 liamash_logic_buffer
xbtdo vdd vss btdo tdo liamash_logic_buffer
xbtvalid vdd vss btvalid tvalid liamash_logic_buffer

.ends liamash_logic_io
