v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 40 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 60 0 0 {name=p11 lab=VFB}
C {iopin.sym} -400 80 0 0 {name=p3 lab=FP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=FN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCP}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VCN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDDH}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=37.5u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=7.2p ps=66.8u pd=66.8u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDH}
T {37.5 uA tail, 75 fingers of the trim unit tail finger} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=3u w=30u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=59.2u pd=59.2u}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=ntail}
T {input, 75 fingers against 4 in a trim unit, so gm is 18.75 units, WL=90 um2 for matching} 150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M3 l=3u w=30u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=59.2u pd=59.2u}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=ntail}
T {feedback side, same as M2; VFB is tied to VOUT at the top level and opened only by the loop-gain bench} 150 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M4 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.4p ad=20.4p ps=120.68u pd=120.68u}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {folding sink, 43.75 uA, long for matching} 150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R4 w=4e-6 l=69.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 830 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {0.2 V degeneration halves the sink share of the offset, wide for rppd matching} 150 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M5 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.4p ad=20.4p ps=120.68u pd=120.68u}
C {lab_pin.sym} 20 970 0 1 {name=l19 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 1000 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1030 0 1 {name=l21 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 1000 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {same as M4} 150 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5 w=4e-6 l=69.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l23 sig_type=std_logic lab=n5}
C {lab_pin.sym} 0 1230 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as R4} 150 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M6 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l25 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 1400 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 1430 0 1 {name=l27 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 1400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cascode, 10 uA left after input and trim currents} 150 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M7 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 580 -30 0 1 {name=l29 sig_type=std_logic lab=nm}
C {lab_pin.sym} 540 0 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 30 0 1 {name=l31 sig_type=std_logic lab=FN}
C {lab_pin.sym} 580 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as M6} 710 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=M8 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 580 230 0 1 {name=l33 sig_type=std_logic lab=np8}
C {lab_pin.sym} 540 200 0 0 {name=l34 sig_type=std_logic lab=nm}
C {lab_pin.sym} 580 170 0 1 {name=l35 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 200 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {wide-swing mirror top, size trades offset share against the mirror pole} 710 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=M9 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 580 430 0 1 {name=l37 sig_type=std_logic lab=np9}
C {lab_pin.sym} 540 400 0 0 {name=l38 sig_type=std_logic lab=nm}
C {lab_pin.sym} 580 370 0 1 {name=l39 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 400 0 1 {name=l40 sig_type=std_logic lab=VDDH}
T {same as M8} 710 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=M10 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 580 630 0 1 {name=l41 sig_type=std_logic lab=nm}
C {lab_pin.sym} 540 600 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 570 0 1 {name=l43 sig_type=std_logic lab=np8}
C {lab_pin.sym} 580 600 0 1 {name=l44 sig_type=std_logic lab=np8}
T {PMOS cascode, own well} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 580 830 0 1 {name=l45 sig_type=std_logic lab=na}
C {lab_pin.sym} 540 800 0 0 {name=l46 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 770 0 1 {name=l47 sig_type=std_logic lab=np9}
C {lab_pin.sym} 580 800 0 1 {name=l48 sig_type=std_logic lab=np9}
T {same as M10} 710 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=M12 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 580 970 0 1 {name=l49 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 1000 0 0 {name=l50 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 1030 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1000 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {output stage, Vgs near 1 V keeps the cascode M6 in saturation} 710 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1200 0 0 {name=M13 l=4u w=40u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.75p ad=7.6p ps=72u pd=70.4u}
C {lab_pin.sym} 580 1230 0 1 {name=l53 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 1200 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 1170 0 1 {name=l55 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 580 1200 0 1 {name=l56 sig_type=std_logic lab=VDDH}
T {output source, 40 uA for 2 V/us into 2 pF plus Cc with margin} 710 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1400 0 0 {name=C1 model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1370 0 1 {name=l57 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 560 1430 0 1 {name=l58 sig_type=std_logic lab=nz}
T {Miller capacitor, 3 pF puts unity gain near 5 MHz} 710 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R1 w=1e-6 l=30.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l59 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1120 30 0 1 {name=l60 sig_type=std_logic lab=na}
T {moves the zero of Cc into the left half plane, above 1/gm of M12} 1270 -40 0 0 0.2 0.2 {}
T {FP takes the drain of the VIN device and FN the feedback device, so current added at FN raises VOUT.} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l61 sig_type=std_logic lab=na}
C {lab_pin.sym} 1120 230 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {gate of M12 and Cc plate, 100 um of Metal2} 1270 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l63 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1120 430 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {mirror gates, 50 um of Metal2} 1270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l65 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1120 630 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {common source, 50 um of Metal2} 1270 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 800 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l67 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1120 830 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {includes the run to the trim unit drains, 150 um of Metal2} 1270 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1000 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l69 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1120 1030 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {same as C5} 1270 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1200 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1120 1230 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {pin to gate, 50 um of Metal2, inside the 36 fF input budget} 1270 1160 0 0 0.2 0.2 {}
