v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=VBP}
C {opin.sym} -400 40 0 0 {name=p2 lab=VBN}
C {opin.sym} -400 80 0 0 {name=p3 lab=VCP}
C {opin.sym} -400 120 0 0 {name=p4 lab=VCN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDH}
T {mirror reference, 5 uA, 0.5 um fingers and L=4u like every VBP source} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=4u w=20u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.95p ad=3.8p ps=36.8u pd=35.2u}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=nbias}
T {K=4 against M1, in its own well to avoid body effect} 150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1e-6 l=208.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 430 0 1 {name=l10 sig_type=std_logic lab=nbias}
T {sets gm of M1 to about 1/R1, so the input pair gm tracks rppd} 150 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M3 l=6u w=6.86u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.3324p ad=2.3324p ps=14.4u pd=14.4u}
C {lab_pin.sym} 20 570 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 600 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {replica of a buffer sink at 1/8.75 of its current} 150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R3 w=0.5e-6 l=76.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l15 sig_type=std_logic lab=n3}
C {lab_pin.sym} 0 830 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {degeneration, 8.75 times the sink resistor} 150 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M4 l=6u w=6.86u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.3324p ad=2.3324p ps=14.4u pd=14.4u}
C {lab_pin.sym} 20 970 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 1000 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1030 0 1 {name=l19 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 1000 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {diode of the NMOS mirror, same as M3} 150 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R4 w=0.5e-6 l=76.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l21 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 1230 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {same as R3} 150 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M5 l=4u w=2.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.55p ad=0.55p ps=5.2u pd=5.2u}
C {lab_pin.sym} 20 1430 0 1 {name=l23 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 1400 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1370 0 1 {name=l25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 1400 0 1 {name=l26 sig_type=std_logic lab=VDDH}
T {2.5 uA into the VCN diode} 150 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M6 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 -30 0 1 {name=l27 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 0 0 0 {name=l28 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 30 0 1 {name=l29 sig_type=std_logic lab=n6}
C {lab_pin.sym} 580 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {weak diode, VCN sits a sink drop plus one cascode Vgs up} 710 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=R6 w=0.5e-6 l=152.99e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 1 {name=l31 sig_type=std_logic lab=n6}
C {lab_pin.sym} 560 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {tracks the drop across the sink resistors} 710 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=M7 l=6u w=3.43u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1662p ad=1.1662p ps=7.54u pd=7.54u}
C {lab_pin.sym} 580 370 0 1 {name=l33 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 400 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 430 0 1 {name=l35 sig_type=std_logic lab=n7}
C {lab_pin.sym} 580 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2.5 uA out of the VCP diode, half of M4} 710 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 600 0 0 {name=R7 w=0.5e-6 l=152.99e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 570 0 1 {name=l37 sig_type=std_logic lab=n7}
C {lab_pin.sym} 560 630 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {twice R4 for half the current} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=M8 l=6u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 580 830 0 1 {name=l39 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 800 0 0 {name=l40 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 770 0 1 {name=l41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 800 0 1 {name=l42 sig_type=std_logic lab=VDDH}
T {weak diode, keeps the top sources of the buffer out of triode} 710 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 970 0 1 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 1000 0 0 {name=l44 sig_type=std_logic lab=nstart}
C {lab_pin.sym} 580 1030 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1000 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {start-up pull on the PMOS gates} 710 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 1170 0 1 {name=l47 sig_type=std_logic lab=nstart}
C {lab_pin.sym} 540 1200 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 1230 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1200 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {clears nstart once VBN is up, then nothing flows} 710 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1400 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1370 0 1 {name=l51 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 560 1430 0 1 {name=l52 sig_type=std_logic lab=nstart}
T {96 fF lifts nstart with the VDDH ramp, far above the M9 gate} 710 1360 0 0 0.2 0.2 {}
T {C1 lifts nstart only while VDDH rises. A bias that collapses on a steady VDDH stays off until the next power-up.} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {gate routing to about 40 source gates, 200 um of Metal2} 1270 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {routing to the buffer sinks, 100 um of Metal2} 1270 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 430 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {short Metal1 strap} 1270 360 0 0 0.2 0.2 {}
