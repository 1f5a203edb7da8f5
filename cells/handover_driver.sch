v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each gate line stays low until the other switch gate has fallen, so the switches break before they make.} -100 -720 0 0 0.3 0.3 {}
T {A side, on while SEL is low, HO_A = NOR(SEL, HO_B)} -100 -640 0 0 0.3 0.3 {}
T {B side, on while SEL is high, HO_B = NOR(SELN, HO_A)} -100 160 0 0 0.3 0.3 {}
T {cross-coupled NOR} 180 -580 0 0 0.25 0.25 {}
T {switch driver} 720 -580 0 0 0.25 0.25 {}
T {dummy driver} 1840 -580 0 0 0.25 0.25 {}
T {MPSA 6/0.4} 360 -475 0 0 0.25 0.25 {}
T {select input at the rail end because it
settles first, as wide as MPFA} 360 -458 0 0 0.2 0.2 {}
T {MPFA 6/0.4} 360 -345 0 0 0.25 0.25 {}
T {feedback input at the output end, 6 um
to keep the float near 0.2 ns at ss_cold} 360 -328 0 0 0.2 0.2 {}
T {MNSA 0.5/0.45} 80 -95 0 0 0.25 0.25 {}
T {small, the gate line drives only
MP1A, MN1A, MP3A and MN4A} 80 -78 0 0 0.2 0.2 {}
T {MNFA 0.5/0.45} 430 -95 0 0 0.25 0.25 {}
T {as MNSA} 430 -78 0 0 0.2 0.2 {}
T {CMA 0.5f} -80 -330 0 0 0.25 0.25 {}
T {stack node, diffusion
and 5 um of Metal1} -80 -313 0 0 0.2 0.2 {}
T {CGA 3f} 575 -185 0 0 0.25 0.25 {}
T {Metal1 and Metal2 to MP1A, MN1A
and across to the dummy driver,
about 30 um} 575 -168 0 0 0.2 0.2 {}
T {MP1A 3/0.4} 860 -345 0 0 0.25 0.25 {}
T {buffers the NOR, which drives only
this pair, MP3A and MN4A} 860 -328 0 0 0.2 0.2 {}
T {MN1A 3/0.45} 860 -95 0 0 0.25 0.25 {}
T {as MP1A} 860 -78 0 0 0.2 0.2 {}
T {CNA 1f} 1055 -185 0 0 0.25 0.25 {}
T {local Metal1 to MP2A
and MN2A, about 10 um} 1055 -168 0 0 0.2 0.2 {}
T {MP2A 5/0.4} 1360 -345 0 0 0.25 0.25 {}
T {with MN2A drives the switch,
MN3A and the other NOR} 1360 -328 0 0 0.2 0.2 {}
T {MN2A 5/0.45} 1360 -95 0 0 0.25 0.25 {}
T {as MP2A} 1360 -78 0 0 0.2 0.2 {}
T {CSA 2f} 1615 -185 0 0 0.25 0.25 {}
T {HO to the switch in cdac_pair
and the other NOR, about 20 um} 1615 -168 0 0 0.2 0.2 {}
T {MP3A 6/0.4} 1980 -405 0 0 0.25 0.25 {}
T {gate on GA, which falls two stages before
HO_A, so it is on when HO_A falls and HON_A
rises with the switch gate: the dummies form
as the channel goes. An inverter on HO_A
lagged by 50 ps and left 0.25 LSB at VOUT.
6 um against MN3A sets the crossing} 1980 -388 0 0 0.2 0.2 {}
T {MN3A 2/0.45} 1980 -95 0 0 0.25 0.25 {}
T {holds HON_A low against MP3A
until HO_A falls; at 1.5 um
HON_A led by 45 ps} 1980 -78 0 0 0.2 0.2 {}
T {MN4A 0.4/0.45} 2640 -95 0 0 0.25 0.25 {}
T {weak, on GA: starts HON_A down
before HO_A rises, so the dummies
release as the channel forms.
Without it HON_A lagged 27 ps;
0.6 um more than doubles the
spike at VOUT} 2640 -78 0 0 0.2 0.2 {}
T {CHA 2f} 2275 -185 0 0 0.25 0.25 {}
T {HON to the two dummies
in cdac_pair, about 20 um} 2275 -168 0 0 0.2 0.2 {}
T {MPSB 6/0.4} 360 325 0 0 0.25 0.25 {}
T {as MPSA} 360 342 0 0 0.2 0.2 {}
T {MPFB 6/0.4} 360 455 0 0 0.25 0.25 {}
T {as MPFA} 360 472 0 0 0.2 0.2 {}
T {MNSB 0.5/0.45} 80 705 0 0 0.25 0.25 {}
T {as MNSA} 80 722 0 0 0.2 0.2 {}
T {MNFB 0.5/0.45} 430 705 0 0 0.25 0.25 {}
T {as MNFA} 430 722 0 0 0.2 0.2 {}
T {CMB 0.5f} -80 470 0 0 0.25 0.25 {}
T {as CMA} -80 487 0 0 0.2 0.2 {}
T {CGB 3f} 575 615 0 0 0.25 0.25 {}
T {as CGA} 575 632 0 0 0.2 0.2 {}
T {MP1B 3/0.4} 860 455 0 0 0.25 0.25 {}
T {as MP1A} 860 472 0 0 0.2 0.2 {}
T {MN1B 3/0.45} 860 705 0 0 0.25 0.25 {}
T {as MN1A} 860 722 0 0 0.2 0.2 {}
T {CNB 1f} 1055 615 0 0 0.25 0.25 {}
T {as CNA} 1055 632 0 0 0.2 0.2 {}
T {MP2B 5/0.4} 1360 455 0 0 0.25 0.25 {}
T {as MP2A} 1360 472 0 0 0.2 0.2 {}
T {MN2B 5/0.45} 1360 705 0 0 0.25 0.25 {}
T {as MN2A} 1360 722 0 0 0.2 0.2 {}
T {CSB 2f} 1615 615 0 0 0.25 0.25 {}
T {as CSA} 1615 632 0 0 0.2 0.2 {}
T {MP3B 6/0.4} 1980 455 0 0 0.25 0.25 {}
T {as MP3A} 1980 472 0 0 0.2 0.2 {}
T {MN3B 2/0.45} 1980 705 0 0 0.25 0.25 {}
T {as MN3A} 1980 722 0 0 0.2 0.2 {}
T {MN4B 0.4/0.45} 2640 705 0 0 0.25 0.25 {}
T {as MN4A} 2640 722 0 0 0.2 0.2 {}
T {CHB 2f} 2275 615 0 0 0.25 0.25 {}
T {as CHA} 2275 632 0 0 0.2 0.2 {}
N -100 -500 300 -500 {lab=VDDH}
N 300 -500 340 -500 {lab=VDDH}
N 340 -500 800 -500 {lab=VDDH}
N 800 -500 840 -500 {lab=VDDH}
N 840 -500 1300 -500 {lab=VDDH}
N 1300 -500 1340 -500 {lab=VDDH}
N 1340 -500 1920 -500 {lab=VDDH}
N 1920 -500 1960 -500 {lab=VDDH}
N 300 -500 300 -430 {lab=VDDH}
N 340 -500 340 -400 {lab=VDDH}
N 340 -400 340 -300 {lab=VDDH}
N 300 -400 340 -400 {lab=VDDH}
N 300 -300 340 -300 {lab=VDDH}
N 800 -500 800 -330 {lab=VDDH}
N 840 -500 840 -300 {lab=VDDH}
N 800 -300 840 -300 {lab=VDDH}
N 1300 -500 1300 -330 {lab=VDDH}
N 1340 -500 1340 -300 {lab=VDDH}
N 1300 -300 1340 -300 {lab=VDDH}
N 1920 -500 1920 -330 {lab=VDDH}
N 1960 -500 1960 -300 {lab=VDDH}
N 1920 -300 1960 -300 {lab=VDDH}
N -100 40 60 40 {lab=VSS}
N 60 40 300 40 {lab=VSS}
N 300 40 340 40 {lab=VSS}
N 340 40 380 40 {lab=VSS}
N 380 40 560 40 {lab=VSS}
N 560 40 800 40 {lab=VSS}
N 800 40 840 40 {lab=VSS}
N 840 40 1040 40 {lab=VSS}
N 1040 40 1300 40 {lab=VSS}
N 1300 40 1340 40 {lab=VSS}
N 1340 40 1600 40 {lab=VSS}
N 1600 40 1920 40 {lab=VSS}
N 1920 40 1960 40 {lab=VSS}
N 1960 40 2260 40 {lab=VSS}
N 2260 40 2580 40 {lab=VSS}
N 2580 40 2620 40 {lab=VSS}
N 2580 -90 2580 40 {lab=VSS}
N 2580 -120 2620 -120 {lab=VSS}
N 2620 -120 2620 40 {lab=VSS}
N 60 -290 60 40 {lab=VSS}
N 300 -90 300 40 {lab=VSS}
N 300 -120 340 -120 {lab=VSS}
N 340 -120 380 -120 {lab=VSS}
N 340 -120 340 40 {lab=VSS}
N 380 -90 380 40 {lab=VSS}
N 560 -140 560 40 {lab=VSS}
N 800 -90 800 40 {lab=VSS}
N 800 -120 840 -120 {lab=VSS}
N 840 -120 840 40 {lab=VSS}
N 1040 -140 1040 40 {lab=VSS}
N 1300 -90 1300 40 {lab=VSS}
N 1300 -120 1340 -120 {lab=VSS}
N 1340 -120 1340 40 {lab=VSS}
N 1600 -140 1600 40 {lab=VSS}
N 1920 -90 1920 40 {lab=VSS}
N 1920 -120 1960 -120 {lab=VSS}
N 1960 -120 1960 40 {lab=VSS}
N 2260 -140 2260 40 {lab=VSS}
N -100 -400 260 -400 {lab=SEL}
N 300 -370 300 -350 {lab=MID_A}
N 300 -350 300 -330 {lab=MID_A}
N 60 -350 300 -350 {lab=MID_A}
N 300 -270 300 -220 {lab=GA}
N 300 -220 300 -150 {lab=GA}
N 300 -220 380 -220 {lab=GA}
N 380 -220 380 -150 {lab=GA}
N 560 -220 720 -220 {lab=GA}
N 720 -300 760 -300 {lab=GA}
N 720 -300 720 -220 {lab=GA}
N 720 -220 720 -120 {lab=GA}
N 720 -120 760 -120 {lab=GA}
N 800 -270 800 -220 {lab=GN_A}
N 800 -220 800 -150 {lab=GN_A}
N 1040 -220 1220 -220 {lab=GN_A}
N 1220 -300 1260 -300 {lab=GN_A}
N 1220 -300 1220 -220 {lab=GN_A}
N 1220 -220 1220 -120 {lab=GN_A}
N 1220 -120 1260 -120 {lab=GN_A}
N 1300 -270 1300 -220 {lab=HO_A}
N 1300 -220 1300 -150 {lab=HO_A}
N 1600 -220 1840 -220 {lab=HO_A}
N 1840 -220 1840 -120 {lab=HO_A}
N 1840 -120 1880 -120 {lab=HO_A}
N 1920 -270 1920 -220 {lab=HON_A}
N 1920 -220 1920 -150 {lab=HON_A}
N 2260 -220 2580 -220 {lab=HON_A}
N 2580 -220 2700 -220 {lab=HON_A}
N 2580 -220 2580 -150 {lab=HON_A}
N -100 300 300 300 {lab=VDDH}
N 300 300 340 300 {lab=VDDH}
N 340 300 800 300 {lab=VDDH}
N 800 300 840 300 {lab=VDDH}
N 840 300 1300 300 {lab=VDDH}
N 1300 300 1340 300 {lab=VDDH}
N 1340 300 1920 300 {lab=VDDH}
N 1920 300 1960 300 {lab=VDDH}
N 300 300 300 370 {lab=VDDH}
N 340 300 340 400 {lab=VDDH}
N 340 400 340 500 {lab=VDDH}
N 300 400 340 400 {lab=VDDH}
N 300 500 340 500 {lab=VDDH}
N 800 300 800 470 {lab=VDDH}
N 840 300 840 500 {lab=VDDH}
N 800 500 840 500 {lab=VDDH}
N 1300 300 1300 470 {lab=VDDH}
N 1340 300 1340 500 {lab=VDDH}
N 1300 500 1340 500 {lab=VDDH}
N 1920 300 1920 470 {lab=VDDH}
N 1960 300 1960 500 {lab=VDDH}
N 1920 500 1960 500 {lab=VDDH}
N -100 840 60 840 {lab=VSS}
N 60 840 300 840 {lab=VSS}
N 300 840 340 840 {lab=VSS}
N 340 840 380 840 {lab=VSS}
N 380 840 560 840 {lab=VSS}
N 560 840 800 840 {lab=VSS}
N 800 840 840 840 {lab=VSS}
N 840 840 1040 840 {lab=VSS}
N 1040 840 1300 840 {lab=VSS}
N 1300 840 1340 840 {lab=VSS}
N 1340 840 1600 840 {lab=VSS}
N 1600 840 1920 840 {lab=VSS}
N 1920 840 1960 840 {lab=VSS}
N 1960 840 2260 840 {lab=VSS}
N 2260 840 2580 840 {lab=VSS}
N 2580 840 2620 840 {lab=VSS}
N 2580 710 2580 840 {lab=VSS}
N 2580 680 2620 680 {lab=VSS}
N 2620 680 2620 840 {lab=VSS}
N 60 510 60 840 {lab=VSS}
N 300 710 300 840 {lab=VSS}
N 300 680 340 680 {lab=VSS}
N 340 680 380 680 {lab=VSS}
N 340 680 340 840 {lab=VSS}
N 380 710 380 840 {lab=VSS}
N 560 660 560 840 {lab=VSS}
N 800 710 800 840 {lab=VSS}
N 800 680 840 680 {lab=VSS}
N 840 680 840 840 {lab=VSS}
N 1040 660 1040 840 {lab=VSS}
N 1300 710 1300 840 {lab=VSS}
N 1300 680 1340 680 {lab=VSS}
N 1340 680 1340 840 {lab=VSS}
N 1600 660 1600 840 {lab=VSS}
N 1920 710 1920 840 {lab=VSS}
N 1920 680 1960 680 {lab=VSS}
N 1960 680 1960 840 {lab=VSS}
N 2260 660 2260 840 {lab=VSS}
N -100 400 260 400 {lab=SELN}
N 300 430 300 450 {lab=MID_B}
N 300 450 300 470 {lab=MID_B}
N 60 450 300 450 {lab=MID_B}
N 300 530 300 580 {lab=GB}
N 300 580 300 650 {lab=GB}
N 300 580 380 580 {lab=GB}
N 380 580 380 650 {lab=GB}
N 560 580 720 580 {lab=GB}
N 720 500 760 500 {lab=GB}
N 720 500 720 580 {lab=GB}
N 720 580 720 680 {lab=GB}
N 720 680 760 680 {lab=GB}
N 800 530 800 580 {lab=GN_B}
N 800 580 800 650 {lab=GN_B}
N 1040 580 1220 580 {lab=GN_B}
N 1220 500 1260 500 {lab=GN_B}
N 1220 500 1220 580 {lab=GN_B}
N 1220 580 1220 680 {lab=GN_B}
N 1220 680 1260 680 {lab=GN_B}
N 1300 530 1300 580 {lab=HO_B}
N 1300 580 1300 650 {lab=HO_B}
N 1600 580 1840 580 {lab=HO_B}
N 1840 580 1840 680 {lab=HO_B}
N 1840 680 1880 680 {lab=HO_B}
N 1920 530 1920 580 {lab=HON_B}
N 1920 580 1920 650 {lab=HON_B}
N 2260 580 2580 580 {lab=HON_B}
N 2580 580 2700 580 {lab=HON_B}
N 2580 580 2580 650 {lab=HON_B}
N 560 -220 560 -200 {lab=GA}
N 1040 -220 1040 -200 {lab=GN_A}
N 1600 -220 1600 -200 {lab=HO_A}
N 2260 -220 2260 -200 {lab=HON_A}
N 560 580 560 600 {lab=GB}
N 1040 580 1040 600 {lab=GN_B}
N 1600 580 1600 600 {lab=HO_B}
N 2260 580 2260 600 {lab=HON_B}
N 380 -220 560 -220 {lab=GA}
N 800 -220 1040 -220 {lab=GN_A}
N 1300 -220 1600 -220 {lab=HO_A}
N 1920 -220 2260 -220 {lab=HON_A}
N 380 580 560 580 {lab=GB}
N 800 580 1040 580 {lab=GN_B}
N 1300 580 1600 580 {lab=HO_B}
N 1920 580 2260 580 {lab=HON_B}
C {ipin.sym} -100 -400 0 0 {name=p_sel lab=SEL}
C {ipin.sym} -100 400 0 0 {name=p_seln lab=SELN}
C {opin.sym} 2700 -270 0 0 {name=p_ho_a lab=HO_A}
C {opin.sym} 2700 -220 0 0 {name=p_hon_a lab=HON_A}
C {opin.sym} 2700 530 0 0 {name=p_ho_b lab=HO_B}
C {opin.sym} 2700 580 0 0 {name=p_hon_b lab=HON_B}
C {iopin.sym} -100 -500 0 1 {name=p_vddh lab=VDDH}
C {iopin.sym} -100 840 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -400 0 0 {name=MPSA l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -300 0 0 {name=MPFA l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -120 0 0 {name=MNSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 1 {name=MNFA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=MP1A l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -120 0 0 {name=MN1A l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -300 0 0 {name=MP2A l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -120 0 0 {name=MN2A l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MP3A l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -120 0 0 {name=MN3A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 -120 0 0 {name=MN4A l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 560 -170 0 0 {name=CGA model=cparasitic C=3f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 60 -320 0 0 {name=CMA model=cparasitic C=0.5f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1040 -170 0 0 {name=CNA model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 2260 -170 0 0 {name=CHA model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1600 -170 0 0 {name=CSA model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 260 -300 0 0 {name=l1 sig_type=std_logic lab=HO_B}
C {lab_pin.sym} 260 -120 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 420 -120 0 1 {name=l3 sig_type=std_logic lab=HO_B}
C {lab_wire.sym} 1480 -220 0 0 {name=l4 sig_type=std_logic lab=HO_A}
C {lab_pin.sym} -100 40 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 400 0 0 {name=MPSB l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 500 0 0 {name=MPFB l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 680 0 0 {name=MNSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 0 1 {name=MNFB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 500 0 0 {name=MP1B l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 680 0 0 {name=MN1B l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 500 0 0 {name=MP2B l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 680 0 0 {name=MN2B l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 500 0 0 {name=MP3B l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 680 0 0 {name=MN3B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 680 0 0 {name=MN4B l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 560 630 0 0 {name=CGB model=cparasitic C=3f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 60 480 0 0 {name=CMB model=cparasitic C=0.5f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1040 630 0 0 {name=CNB model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 2260 630 0 0 {name=CHB model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 1600 630 0 0 {name=CSB model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 260 500 0 0 {name=l6 sig_type=std_logic lab=HO_A}
C {lab_pin.sym} 260 680 0 0 {name=l7 sig_type=std_logic lab=SELN}
C {lab_pin.sym} 420 680 0 1 {name=l8 sig_type=std_logic lab=HO_A}
C {lab_wire.sym} 1480 580 0 0 {name=l9 sig_type=std_logic lab=HO_B}
C {lab_pin.sym} -100 300 0 0 {name=l10 sig_type=std_logic lab=VDDH}
C {lab_wire.sym} 300 -360 0 0 {name=ln1 sig_type=std_logic lab=MID_A}
C {lab_wire.sym} 300 -245 0 0 {name=ln2 sig_type=std_logic lab=GA}
C {lab_wire.sym} 800 -245 0 0 {name=ln3 sig_type=std_logic lab=GN_A}
C {lab_wire.sym} 300 440 0 0 {name=ln4 sig_type=std_logic lab=MID_B}
C {lab_wire.sym} 300 555 0 0 {name=ln5 sig_type=std_logic lab=GB}
C {lab_wire.sym} 800 555 0 0 {name=ln6 sig_type=std_logic lab=GN_B}
C {lab_pin.sym} 1880 -300 0 0 {name=l11 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2540 -120 0 0 {name=l12 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1880 500 0 0 {name=l13 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2540 680 0 0 {name=l14 sig_type=std_logic lab=GB}
