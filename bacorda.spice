* bacorda top level
* conv_ctrl runs in d_cosim on Icarus, built by `make rtl`; every analog block is transistors

.subckt bacorda VDD VDDH VSS VREFH VREFL CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SYNC VOUT

* conversion control
* d_cosim lists every vector MSB first; out_bus leaves the logic as two ports of at most 32 bits.
* The input pins load only the logic's bridge: a transistor clock buffer here tripled the run time.
ain [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RST_N CLK]
+ [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rstn d_clk] to_logic
actrl [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rstn d_clk]
+ [d_sc3 d_sc2 d_sc1 d_sc0 d_pb d_pa
+  d_hb5 d_hb4 d_hb3 d_hb2 d_hb1 d_hb0 d_lb5 d_lb4 d_lb3 d_lb2 d_lb1 d_lb0
+  d_ha5 d_ha4 d_ha3 d_ha2 d_ha1 d_ha0 d_la5 d_la4 d_la3 d_la2 d_la1 d_la0
+  d_sb3 d_sb2 d_sb1 d_sb0 d_sa3 d_sa2 d_sa1 d_sa0 d_rstb d_rsta d_sel d_sync] null conv_ctrl_sim
aout [d_sc3 d_sc2 d_sc1 d_sc0 d_pb d_pa
+  d_hb5 d_hb4 d_hb3 d_hb2 d_hb1 d_hb0 d_lb5 d_lb4 d_lb3 d_lb2 d_lb1 d_lb0
+  d_ha5 d_ha4 d_ha3 d_ha2 d_ha1 d_ha0 d_la5 d_la4 d_la3 d_la2 d_la1 d_la0
+  d_sb3 d_sb2 d_sb1 d_sb0 d_sa3 d_sa2 d_sa1 d_sa0 d_rstb d_rsta d_sel d_sync]
+ [sc3 sc2 sc1 sc0 pb pa
+  hb5 hb4 hb3 hb2 hb1 hb0 lb5 lb4 lb3 lb2 lb1 lb0
+  ha5 ha4 ha3 ha2 ha1 ha0 la5 la4 la3 la2 la1 la0
+  sb3 sb2 sb1 sb0 sa3 sa2 sa1 sa0 rstb_q rsta_q sel_q sync_q] from_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.model conv_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"] delay=50p

xcore VDD VDDH VSS VREFH VREFL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SYNC VOUT
+ sc3 sc2 sc1 sc0 pb pa
+ hb5 hb4 hb3 hb2 hb1 hb0 lb5 lb4 lb3 lb2 lb1 lb0
+ ha5 ha4 ha3 ha2 ha1 ha0 la5 la4 la3 la2 la1 la0
+ sb3 sb2 sb1 sb0 sa3 sa2 sa1 sa0 rstb_q rsta_q sel_q sync_q bacorda_core
.ends bacorda

* everything that the logic drives; the replayed benches drive its logic lines from conv_ctrl's RTL run
.subckt bacorda_core VDD VDDH VSS VREFH VREFL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SYNC VOUT
+ sc3 sc2 sc1 sc0 pb pa
+ hb5 hb4 hb3 hb2 hb1 hb0 lb5 lb4 lb3 lb2 lb1 lb0
+ ha5 ha4 ha3 ha2 ha1 ha0 la5 la4 la3 la2 la1 la0
+ sb3 sb2 sb1 sb0 sa3 sa2 sa1 sa0 rstb_q rsta_q sel_q sync_q

* sync output
xsyncbuf SYNC sync_q VDD VSS sg13g2_buf_1

* tree drivers, array a
* each line is two inverters: the complement first, the true gate from it
xsa0n s0na sa0 VDD VSS sg13g2_inv_1
xsa0t s0a s0na VDD VSS sg13g2_inv_1
xsa1n s1na sa1 VDD VSS sg13g2_inv_1
xsa1t s1a s1na VDD VSS sg13g2_inv_1
xsa2n s2na sa2 VDD VSS sg13g2_inv_1
xsa2t s2a s2na VDD VSS sg13g2_inv_1
xsa3n s3na sa3 VDD VSS sg13g2_inv_1
xsa3t s3a s3na VDD VSS sg13g2_inv_1

* tree drivers, array b
xsb0n s0nb sb0 VDD VSS sg13g2_inv_1
xsb0t s0b s0nb VDD VSS sg13g2_inv_1
xsb1n s1nb sb1 VDD VSS sg13g2_inv_1
xsb1t s1b s1nb VDD VSS sg13g2_inv_1
xsb2n s2nb sb2 VDD VSS sg13g2_inv_1
xsb2t s2b s2nb VDD VSS sg13g2_inv_1
xsb3n s3nb sb3 VDD VSS sg13g2_inv_1
xsb3t s3b s3nb VDD VSS sg13g2_inv_1

* coarse tree drivers
xsc0n s0nc sc0 VDD VSS sg13g2_inv_1
xsc0t s0c s0nc VDD VSS sg13g2_inv_1
xsc1n s1nc sc1 VDD VSS sg13g2_inv_1
xsc1t s1c s1nc VDD VSS sg13g2_inv_1
xsc2n s2nc sc2 VDD VSS sg13g2_inv_1
xsc2t s2c s2nc VDD VSS sg13g2_inv_1
xsc3n s3nc sc3 VDD VSS sg13g2_inv_1
xsc3t s3c s3nc VDD VSS sg13g2_inv_1

* bus mux drivers
* the fine side's dummy takes its gates from the same pair in antiphase, so it cancels in time
xpan prena pa VDD VSS sg13g2_inv_1
xpat prea prena VDD VSS sg13g2_inv_1
xpbn prenb pb VDD VSS sg13g2_inv_1
xpbt preb prenb VDD VSS sg13g2_inv_1

* bottom-plate drivers, array a
xla0n blna0 la0 VDD VSS sg13g2_inv_1
xla0t bla0 blna0 VDD VSS sg13g2_inv_1
xla1n blna1 la1 VDD VSS sg13g2_inv_1
xla1t bla1 blna1 VDD VSS sg13g2_inv_1
xla2n blna2 la2 VDD VSS sg13g2_inv_1
xla2t bla2 blna2 VDD VSS sg13g2_inv_1
xla3n blna3 la3 VDD VSS sg13g2_inv_1
xla3t bla3 blna3 VDD VSS sg13g2_inv_1
xla4n blna4 la4 VDD VSS sg13g2_inv_1
xla4t bla4 blna4 VDD VSS sg13g2_inv_1
xla5n blna5 la5 VDD VSS sg13g2_inv_1
xla5t bla5 blna5 VDD VSS sg13g2_inv_1
xha0n bhna0 ha0 VDD VSS sg13g2_inv_1
xha0t bha0 bhna0 VDD VSS sg13g2_inv_1
xha1n bhna1 ha1 VDD VSS sg13g2_inv_1
xha1t bha1 bhna1 VDD VSS sg13g2_inv_1
xha2n bhna2 ha2 VDD VSS sg13g2_inv_1
xha2t bha2 bhna2 VDD VSS sg13g2_inv_1
xha3n bhna3 ha3 VDD VSS sg13g2_inv_1
xha3t bha3 bhna3 VDD VSS sg13g2_inv_1
xha4n bhna4 ha4 VDD VSS sg13g2_inv_1
xha4t bha4 bhna4 VDD VSS sg13g2_inv_1
xha5n bhna5 ha5 VDD VSS sg13g2_inv_1
xha5t bha5 bhna5 VDD VSS sg13g2_inv_1

* bottom-plate drivers, array b
xlb0n blnb0 lb0 VDD VSS sg13g2_inv_1
xlb0t blb0 blnb0 VDD VSS sg13g2_inv_1
xlb1n blnb1 lb1 VDD VSS sg13g2_inv_1
xlb1t blb1 blnb1 VDD VSS sg13g2_inv_1
xlb2n blnb2 lb2 VDD VSS sg13g2_inv_1
xlb2t blb2 blnb2 VDD VSS sg13g2_inv_1
xlb3n blnb3 lb3 VDD VSS sg13g2_inv_1
xlb3t blb3 blnb3 VDD VSS sg13g2_inv_1
xlb4n blnb4 lb4 VDD VSS sg13g2_inv_1
xlb4t blb4 blnb4 VDD VSS sg13g2_inv_1
xlb5n blnb5 lb5 VDD VSS sg13g2_inv_1
xlb5t blb5 blnb5 VDD VSS sg13g2_inv_1
xhb0n bhnb0 hb0 VDD VSS sg13g2_inv_1
xhb0t bhb0 bhnb0 VDD VSS sg13g2_inv_1
xhb1n bhnb1 hb1 VDD VSS sg13g2_inv_1
xhb1t bhb1 bhnb1 VDD VSS sg13g2_inv_1
xhb2n bhnb2 hb2 VDD VSS sg13g2_inv_1
xhb2t bhb2 bhnb2 VDD VSS sg13g2_inv_1
xhb3n bhnb3 hb3 VDD VSS sg13g2_inv_1
xhb3t bhb3 bhnb3 VDD VSS sg13g2_inv_1
xhb4n bhnb4 hb4 VDD VSS sg13g2_inv_1
xhb4t bhb4 bhnb4 VDD VSS sg13g2_inv_1
xhb5n bhnb5 hb5 VDD VSS sg13g2_inv_1
xhb5t bhb5 bhnb5 VDD VSS sg13g2_inv_1

* reset gates and array select, shifted to VDDH
xrstab rsta_d rsta_q VDD VSS sg13g2_buf_1
xrstbb rstb_d rstb_q VDD VSS sg13g2_buf_1
xselb sel_d sel_q VDD VSS sg13g2_buf_1
xlsra rsta_d rst_a rst_an VDD VDDH VSS level_shifter
xlsrb rstb_d rst_b rst_bn VDD VDDH VSS level_shifter
xlssel sel_d sel_h seln_h VDD VDDH VSS level_shifter
xho sel_h seln_h ho_a hon_a ho_b hon_b VDDH VSS handover_driver

* fine string and the two arrays' trees with their bus muxes
xstring VREFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VREFH VSS ref_string
xtreea VREFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VREFH
+ s0a s0na s1a s1na s2a s2na s3a s3na prea prena lo_c hi_c lo_a hi_a VDD VSS switch_tree
xtreeb VREFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VREFH
+ s0b s0nb s1b s1nb s2b s2nb s3b s3nb preb prenb lo_c hi_c lo_b hi_b VDD VSS switch_tree

* coarse string and its tree, seen only by the idle array
xcoarse VREFL p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 VREFH VSS ref_coarse
xtreec VREFL p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 VREFH
+ s0c s0nc s1c s1nc s2c s2nc s3c s3nc lo_c hi_c VDD VSS coarse_tree
* coarse buses to both muxes, about 150 um of Metal2 each
xwlc lo_c VSS cparasitic C=15f
xwhc hi_c VSS cparasitic C=15f

* arrays
xcdac vin lo_a hi_a lo_b hi_b rst_a rst_b rst_an rst_bn ho_a hon_a ho_b hon_b
+ bla0 bla1 bla2 bla3 bla4 bla5 blna0 blna1 blna2 blna3 blna4 blna5
+ bha0 bha1 bha2 bha3 bha4 bha5 bhna0 bhna1 bhna2 bhna3 bhna4 bhna5
+ blb0 blb1 blb2 blb3 blb4 blb5 blnb0 blnb1 blnb2 blnb3 blnb4 blnb5
+ bhb0 bhb1 bhb2 bhb3 bhb4 bhb5 bhnb0 bhnb1 bhnb2 bhnb3 bhnb4 bhnb5
+ VDD VSS cdac_pair

* bias, buffer and trim
xbias vbp vbn vcp vcn VDDH VSS bias_betamult
xbuf vin VOUT VOUT fp fn vbp vbn vcp vcn VDDH VSS buffer
xlst0 TRIM0 tr0 trn0 VDD VDDH VSS level_shifter
xlst1 TRIM1 tr1 trn1 VDD VDDH VSS level_shifter
xlst2 TRIM2 tr2 trn2 VDD VDDH VSS level_shifter
xlst3 TRIM3 tr3 trn3 VDD VDDH VSS level_shifter
xlst4 TRIM4 tr4 trn4 VDD VDDH VSS level_shifter
xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 VREFH VREFL fp fn vbp VDDH VSS trim_idac
.ends bacorda_core
