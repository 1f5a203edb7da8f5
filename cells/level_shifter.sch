v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -60 -520 0 0 0.3 0.3 {}
T {cross-coupled latch on VDDH} 840 -520 0 0 0.3 0.3 {}
T {MIP 0.6/0.13} 80 -335 0 0 0.25 0.25 {}
T {twice the NMOS width for a balanced
edge, drives only one hv gate} 80 -318 0 0 0.2 0.2 {}
T {MIN 0.3/0.13} 80 -150 0 0 0.25 0.25 {}
T {minimum width} 80 -133 0 0 0.2 0.2 {}
T {CINB 1f} 375 -145 0 0 0.25 0.25 {}
T {10 um of Metal1 at 0.1 fF/um} 375 -128 0 0 0.2 0.2 {}
T {MP1 0.3/1.5} 680 -425 0 0 0.25 0.25 {}
T {long and narrow so the pull-down wins at
VDD 1.08 V, VDDH 3.6 V, sf, -40 C. With
L = 1 um the latch no longer flipped at
VDD 0.85 V} 680 -408 0 0 0.2 0.2 {}
T {MP2 0.3/1.5} 1260 -310 0 0 0.25 0.25 {}
T {as MP1} 1260 -293 0 0 0.2 0.2 {}
T {MN1 2/0.45} 700 -70 0 0 0.25 0.25 {}
T {wide because its gate sees only VDD. It
sinks 2.5 times the pull-up current at the
crossing and still flips within 10 ns at
VDD 0.9 V} 700 -53 0 0 0.2 0.2 {}
T {MN2 2/0.45} 1260 -90 0 0 0.25 0.25 {}
T {as MN1} 1260 -73 0 0 0.2 0.2 {}
T {COUTN 2f} 695 -155 0 0 0.25 0.25 {}
T {as COUT} 695 -138 0 0 0.2 0.2 {}
T {COUT 2f} 1415 -135 0 0 0.25 0.25 {}
T {latch node, 20 um of
Metal2 at 0.1 fF/um} 1415 -118 0 0 0.2 0.2 {}
N -240 -440 920 -440 {lab=VDDH}
N 920 -440 960 -440 {lab=VDDH}
N 960 -440 1200 -440 {lab=VDDH}
N 1200 -440 1240 -440 {lab=VDDH}
N 920 -440 920 -280 {lab=VDDH}
N 920 -280 960 -280 {lab=VDDH}
N 960 -440 960 -310 {lab=VDDH}
N 1200 -440 1200 -310 {lab=VDDH}
N 1240 -440 1240 -280 {lab=VDDH}
N 1200 -280 1240 -280 {lab=VDDH}
N -240 -380 20 -380 {lab=VDD}
N 20 -380 60 -380 {lab=VDD}
N 20 -380 20 -310 {lab=VDD}
N 60 -380 60 -280 {lab=VDD}
N 20 -280 60 -280 {lab=VDD}
N -240 100 20 100 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 60 100 360 100 {lab=VSS}
N 360 100 680 100 {lab=VSS}
N 680 100 960 100 {lab=VSS}
N 960 100 1020 100 {lab=VSS}
N 1020 100 1140 100 {lab=VSS}
N 1140 100 1200 100 {lab=VSS}
N 1200 100 1400 100 {lab=VSS}
N 20 -90 20 100 {lab=VSS}
N 20 -120 60 -120 {lab=VSS}
N 60 -120 60 100 {lab=VSS}
N 360 -120 360 100 {lab=VSS}
N 680 -110 680 100 {lab=VSS}
N 960 -90 960 100 {lab=VSS}
N 960 -120 1020 -120 {lab=VSS}
N 1020 -120 1020 100 {lab=VSS}
N 1200 -90 1200 100 {lab=VSS}
N 1140 -120 1200 -120 {lab=VSS}
N 1140 -120 1140 100 {lab=VSS}
N 1400 -90 1400 100 {lab=VSS}
N -240 -200 -60 -200 {lab=IN}
N -60 -280 -60 -200 {lab=IN}
N -60 -200 -60 -120 {lab=IN}
N -60 -280 -20 -280 {lab=IN}
N -60 -120 -20 -120 {lab=IN}
N 20 -250 20 -200 {lab=INB}
N 20 -200 20 -150 {lab=INB}
N 360 -200 440 -200 {lab=INB}
N 960 -250 960 -190 {lab=OUTN}
N 960 -190 960 -170 {lab=OUTN}
N 960 -170 960 -150 {lab=OUTN}
N 680 -170 960 -170 {lab=OUTN}
N 1160 -280 1160 -190 {lab=OUTN}
N 960 -190 1160 -190 {lab=OUTN}
N 1200 -250 1200 -220 {lab=OUT}
N 1200 -220 1200 -170 {lab=OUT}
N 1200 -170 1200 -150 {lab=OUT}
N 1000 -280 1000 -220 {lab=OUT}
N 1000 -220 1200 -220 {lab=OUT}
N 1400 -170 1480 -170 {lab=OUT}
N 360 -200 360 -180 {lab=INB}
N 1400 -170 1400 -150 {lab=OUT}
N 20 -200 360 -200 {lab=INB}
N 1200 -170 1400 -170 {lab=OUT}
C {ipin.sym} -240 -200 0 0 {name=p_in lab=IN}
C {opin.sym} 1480 -170 0 0 {name=p_out lab=OUT}
C {opin.sym} 1480 -230 0 0 {name=p_outn lab=OUTN}
C {iopin.sym} -240 -380 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -240 -440 0 1 {name=p_vddh lab=VDDH}
C {iopin.sym} -240 100 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -280 0 1 {name=MP1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -280 0 0 {name=MP2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -120 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -120 0 1 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 360 -150 0 0 {name=CINB model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1400 -120 0 0 {name=COUT model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 680 -140 0 0 {name=COUTN model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 440 -200 0 1 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 680 -170 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 -120 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1240 -120 0 1 {name=l4 sig_type=std_logic lab=INB}
