v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TR0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TR1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TR2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TR3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TR4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRN0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRN1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRN2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRN3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=TRN4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VREFH}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VREFL}
C {iopin.sym} -400 480 0 0 {name=p13 lab=FP}
C {iopin.sym} -400 520 0 0 {name=p14 lab=FN}
C {ipin.sym} -400 560 0 0 {name=p15 lab=VBP}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VDDH}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=43.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=th}
T {3 steps of 9.4 mV, so the taps sit near 0.82 V} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=4e-6 l=6.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=th}
C {lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=tm}
T {half step, long and wide so the contacts stay a small part} 150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 w=4e-6 l=6.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l5 sig_type=std_logic lab=tm}
C {lab_pin.sym} 0 430 0 1 {name=l6 sig_type=std_logic lab=tl}
T {same as R2} 150 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=1e-6 l=217.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l7 sig_type=std_logic lab=tl}
C {lab_pin.sym} 0 630 0 1 {name=l8 sig_type=std_logic lab=VREFL}
T {the other 60 steps, 60 kOhm in all for 10 uA} 150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 770 0 1 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 800 0 0 {name=l10 sig_type=std_logic lab=TR4}
C {lab_pin.sym} 20 830 0 1 {name=l11 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sign switches, hv NMOS pass 0.8 V with 2 V of overdrive} 150 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 970 0 1 {name=l13 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 1000 0 0 {name=l14 sig_type=std_logic lab=TRN4}
C {lab_pin.sym} 20 1030 0 1 {name=l15 sig_type=std_logic lab=th}
C {lab_pin.sym} 20 1000 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as M1} 150 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l17 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 1200 0 0 {name=l18 sig_type=std_logic lab=TR4}
C {lab_pin.sym} 20 1230 0 1 {name=l19 sig_type=std_logic lab=th}
C {lab_pin.sym} 20 1200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as M1} 150 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 1400 0 0 {name=l22 sig_type=std_logic lab=TRN4}
C {lab_pin.sym} 20 1430 0 1 {name=l23 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 1400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as M1} 150 1360 0 0 0.2 0.2 {}
T {TR4 high puts the lower tap on the gate a side, whose drains go to FN, so VOUT rises by 0.5 mV a step.} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 -30 0 1 {name=l25 sig_type=std_logic lab=ga0}
C {lab_pin.sym} 540 0 0 0 {name=l26 sig_type=std_logic lab=TR0}
C {lab_pin.sym} 580 30 0 1 {name=l27 sig_type=std_logic lab=sa}
C {lab_pin.sym} 580 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {bit 0 on, gate a to the sign tap} 710 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 170 0 1 {name=l29 sig_type=std_logic lab=ga0}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=TRN0}
C {lab_pin.sym} 580 230 0 1 {name=l31 sig_type=std_logic lab=tm}
C {lab_pin.sym} 580 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {bit 0 off, gate a to the middle tap} 710 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 370 0 1 {name=l33 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 540 400 0 0 {name=l34 sig_type=std_logic lab=TR0}
C {lab_pin.sym} 580 430 0 1 {name=l35 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {bit 0 on, gate b to the other sign tap} 710 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 600 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 570 0 1 {name=l37 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 540 600 0 0 {name=l38 sig_type=std_logic lab=TRN0}
C {lab_pin.sym} 580 630 0 1 {name=l39 sig_type=std_logic lab=tm}
C {lab_pin.sym} 580 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {bit 0 off, gate b to the middle tap} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 800 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 770 0 1 {name=l41 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 540 800 0 0 {name=l42 sig_type=std_logic lab=TR1}
C {lab_pin.sym} 580 830 0 1 {name=l43 sig_type=std_logic lab=sa}
C {lab_pin.sym} 580 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {bit 1 on, gate a to the sign tap} 710 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 970 0 1 {name=l45 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 540 1000 0 0 {name=l46 sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 580 1030 0 1 {name=l47 sig_type=std_logic lab=tm}
C {lab_pin.sym} 580 1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {bit 1 off, gate a to the middle tap} 710 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1170 0 1 {name=l49 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 540 1200 0 0 {name=l50 sig_type=std_logic lab=TR1}
C {lab_pin.sym} 580 1230 0 1 {name=l51 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 1200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {bit 1 on, gate b to the other sign tap} 710 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1400 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1370 0 1 {name=l53 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 540 1400 0 0 {name=l54 sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 580 1430 0 1 {name=l55 sig_type=std_logic lab=tm}
C {lab_pin.sym} 580 1400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {bit 1 off, gate b to the middle tap} 710 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 -30 0 1 {name=l57 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 1100 0 0 0 {name=l58 sig_type=std_logic lab=TR2}
C {lab_pin.sym} 1140 30 0 1 {name=l59 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1140 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {bit 2 on, gate a to the sign tap} 1270 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 200 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 170 0 1 {name=l61 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 1100 200 0 0 {name=l62 sig_type=std_logic lab=TRN2}
C {lab_pin.sym} 1140 230 0 1 {name=l63 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1140 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {bit 2 off, gate a to the middle tap} 1270 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 400 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 370 0 1 {name=l65 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1100 400 0 0 {name=l66 sig_type=std_logic lab=TR2}
C {lab_pin.sym} 1140 430 0 1 {name=l67 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1140 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {bit 2 on, gate b to the other sign tap} 1270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 600 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 570 0 1 {name=l69 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1100 600 0 0 {name=l70 sig_type=std_logic lab=TRN2}
C {lab_pin.sym} 1140 630 0 1 {name=l71 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1140 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {bit 2 off, gate b to the middle tap} 1270 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 800 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 770 0 1 {name=l73 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 1100 800 0 0 {name=l74 sig_type=std_logic lab=TR3}
C {lab_pin.sym} 1140 830 0 1 {name=l75 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1140 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {bit 3 on, gate a to the sign tap} 1270 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1000 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 970 0 1 {name=l77 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 1100 1000 0 0 {name=l78 sig_type=std_logic lab=TRN3}
C {lab_pin.sym} 1140 1030 0 1 {name=l79 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1140 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {bit 3 off, gate a to the middle tap} 1270 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1200 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 1170 0 1 {name=l81 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 1100 1200 0 0 {name=l82 sig_type=std_logic lab=TR3}
C {lab_pin.sym} 1140 1230 0 1 {name=l83 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1140 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {bit 3 on, gate b to the other sign tap} 1270 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1400 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 1370 0 1 {name=l85 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 1100 1400 0 0 {name=l86 sig_type=std_logic lab=TRN3}
C {lab_pin.sym} 1140 1430 0 1 {name=l87 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1140 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {bit 3 off, gate b to the middle tap} 1270 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M21 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 1700 30 0 1 {name=l89 sig_type=std_logic lab=ns0}
C {lab_pin.sym} 1660 0 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 -30 0 1 {name=l91 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 0 0 1 {name=l92 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 1830 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=M22 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 1700 230 0 1 {name=l93 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1660 200 0 0 {name=l94 sig_type=std_logic lab=ga0}
C {lab_pin.sym} 1700 170 0 1 {name=l95 sig_type=std_logic lab=ns0}
C {lab_pin.sym} 1700 200 0 1 {name=l96 sig_type=std_logic lab=ns0}
T {unit of bit 0, input pair width over 18.75} 1830 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=M23 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 1700 430 0 1 {name=l97 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1660 400 0 0 {name=l98 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 1700 370 0 1 {name=l99 sig_type=std_logic lab=ns0}
C {lab_pin.sym} 1700 400 0 1 {name=l100 sig_type=std_logic lab=ns0}
T {same as the unit beside it} 1830 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=M24 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 1700 630 0 1 {name=l101 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1660 600 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 570 0 1 {name=l103 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 600 0 1 {name=l104 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 1830 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=M25 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 1700 830 0 1 {name=l105 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1660 800 0 0 {name=l106 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 1700 770 0 1 {name=l107 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1700 800 0 1 {name=l108 sig_type=std_logic lab=ns1}
T {unit of bit 1, input pair width over 18.75} 1830 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=M26 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 1700 1030 0 1 {name=l109 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1660 1000 0 0 {name=l110 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1700 970 0 1 {name=l111 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1700 1000 0 1 {name=l112 sig_type=std_logic lab=ns1}
T {same as the unit beside it} 1830 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=M27 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 1700 1230 0 1 {name=l113 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1660 1200 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 1170 0 1 {name=l115 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1700 1200 0 1 {name=l116 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 1830 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=M28 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 1700 1430 0 1 {name=l117 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1660 1400 0 0 {name=l118 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 1700 1370 0 1 {name=l119 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1700 1400 0 1 {name=l120 sig_type=std_logic lab=ns2}
T {unit of bit 1, input pair width over 18.75} 1830 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=M29 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2260 30 0 1 {name=l121 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2220 0 0 0 {name=l122 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 2260 -30 0 1 {name=l123 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 2260 0 0 1 {name=l124 sig_type=std_logic lab=ns2}
T {same as the unit beside it} 2390 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 200 0 0 {name=M30 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 2260 230 0 1 {name=l125 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2220 200 0 0 {name=l126 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2260 170 0 1 {name=l127 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2260 200 0 1 {name=l128 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 2390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 400 0 0 {name=M31 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2260 430 0 1 {name=l129 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2220 400 0 0 {name=l130 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 2260 370 0 1 {name=l131 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2260 400 0 1 {name=l132 sig_type=std_logic lab=ns3}
T {unit of bit 2, input pair width over 18.75} 2390 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 600 0 0 {name=M32 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2260 630 0 1 {name=l133 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2220 600 0 0 {name=l134 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 2260 570 0 1 {name=l135 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2260 600 0 1 {name=l136 sig_type=std_logic lab=ns3}
T {same as the unit beside it} 2390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 800 0 0 {name=M33 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 2260 830 0 1 {name=l137 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2220 800 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2260 770 0 1 {name=l139 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2260 800 0 1 {name=l140 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 2390 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1000 0 0 {name=M34 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2260 1030 0 1 {name=l141 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2220 1000 0 0 {name=l142 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 2260 970 0 1 {name=l143 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2260 1000 0 1 {name=l144 sig_type=std_logic lab=ns4}
T {unit of bit 2, input pair width over 18.75} 2390 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1200 0 0 {name=M35 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2260 1230 0 1 {name=l145 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2220 1200 0 0 {name=l146 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 2260 1170 0 1 {name=l147 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2260 1200 0 1 {name=l148 sig_type=std_logic lab=ns4}
T {same as the unit beside it} 2390 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1400 0 0 {name=M36 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 2260 1430 0 1 {name=l149 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 2220 1400 0 0 {name=l150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2260 1370 0 1 {name=l151 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2260 1400 0 1 {name=l152 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 2390 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M37 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2820 30 0 1 {name=l153 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2780 0 0 0 {name=l154 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 2820 -30 0 1 {name=l155 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 2820 0 0 1 {name=l156 sig_type=std_logic lab=ns5}
T {unit of bit 2, input pair width over 18.75} 2950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=M38 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2820 230 0 1 {name=l157 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2780 200 0 0 {name=l158 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 2820 170 0 1 {name=l159 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 2820 200 0 1 {name=l160 sig_type=std_logic lab=ns5}
T {same as the unit beside it} 2950 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=M39 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 2820 430 0 1 {name=l161 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 2780 400 0 0 {name=l162 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2820 370 0 1 {name=l163 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2820 400 0 1 {name=l164 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 2950 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=M40 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2820 630 0 1 {name=l165 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2780 600 0 0 {name=l166 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 2820 570 0 1 {name=l167 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 2820 600 0 1 {name=l168 sig_type=std_logic lab=ns6}
T {unit of bit 2, input pair width over 18.75} 2950 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=M41 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2820 830 0 1 {name=l169 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2780 800 0 0 {name=l170 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 2820 770 0 1 {name=l171 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 2820 800 0 1 {name=l172 sig_type=std_logic lab=ns6}
T {same as the unit beside it} 2950 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1000 0 0 {name=M42 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 2820 1030 0 1 {name=l173 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 2780 1000 0 0 {name=l174 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2820 970 0 1 {name=l175 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2820 1000 0 1 {name=l176 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 2950 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=M43 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2820 1230 0 1 {name=l177 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2780 1200 0 0 {name=l178 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 2820 1170 0 1 {name=l179 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 2820 1200 0 1 {name=l180 sig_type=std_logic lab=ns7}
T {unit of bit 3, input pair width over 18.75} 2950 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1400 0 0 {name=M44 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 2820 1430 0 1 {name=l181 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2780 1400 0 0 {name=l182 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 2820 1370 0 1 {name=l183 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 2820 1400 0 1 {name=l184 sig_type=std_logic lab=ns7}
T {same as the unit beside it} 2950 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 0 0 0 {name=M45 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 3380 30 0 1 {name=l185 sig_type=std_logic lab=ns8}
C {lab_pin.sym} 3340 0 0 0 {name=l186 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3380 -30 0 1 {name=l187 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3380 0 0 1 {name=l188 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 3510 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 200 0 0 {name=M46 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3380 230 0 1 {name=l189 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3340 200 0 0 {name=l190 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 3380 170 0 1 {name=l191 sig_type=std_logic lab=ns8}
C {lab_pin.sym} 3380 200 0 1 {name=l192 sig_type=std_logic lab=ns8}
T {unit of bit 3, input pair width over 18.75} 3510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 400 0 0 {name=M47 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3380 430 0 1 {name=l193 sig_type=std_logic lab=FP}
C {lab_pin.sym} 3340 400 0 0 {name=l194 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 3380 370 0 1 {name=l195 sig_type=std_logic lab=ns8}
C {lab_pin.sym} 3380 400 0 1 {name=l196 sig_type=std_logic lab=ns8}
T {same as the unit beside it} 3510 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 600 0 0 {name=M48 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 3380 630 0 1 {name=l197 sig_type=std_logic lab=ns9}
C {lab_pin.sym} 3340 600 0 0 {name=l198 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3380 570 0 1 {name=l199 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3380 600 0 1 {name=l200 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 3510 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 800 0 0 {name=M49 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3380 830 0 1 {name=l201 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3340 800 0 0 {name=l202 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 3380 770 0 1 {name=l203 sig_type=std_logic lab=ns9}
C {lab_pin.sym} 3380 800 0 1 {name=l204 sig_type=std_logic lab=ns9}
T {unit of bit 3, input pair width over 18.75} 3510 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1000 0 0 {name=M50 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3380 1030 0 1 {name=l205 sig_type=std_logic lab=FP}
C {lab_pin.sym} 3340 1000 0 0 {name=l206 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 3380 970 0 1 {name=l207 sig_type=std_logic lab=ns9}
C {lab_pin.sym} 3380 1000 0 1 {name=l208 sig_type=std_logic lab=ns9}
T {same as the unit beside it} 3510 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1200 0 0 {name=M51 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 3380 1230 0 1 {name=l209 sig_type=std_logic lab=ns10}
C {lab_pin.sym} 3340 1200 0 0 {name=l210 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3380 1170 0 1 {name=l211 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3380 1200 0 1 {name=l212 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 3510 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1400 0 0 {name=M52 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3380 1430 0 1 {name=l213 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3340 1400 0 0 {name=l214 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 3380 1370 0 1 {name=l215 sig_type=std_logic lab=ns10}
C {lab_pin.sym} 3380 1400 0 1 {name=l216 sig_type=std_logic lab=ns10}
T {unit of bit 3, input pair width over 18.75} 3510 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 0 0 0 {name=M53 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3940 30 0 1 {name=l217 sig_type=std_logic lab=FP}
C {lab_pin.sym} 3900 0 0 0 {name=l218 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 3940 -30 0 1 {name=l219 sig_type=std_logic lab=ns10}
C {lab_pin.sym} 3940 0 0 1 {name=l220 sig_type=std_logic lab=ns10}
T {same as the unit beside it} 4070 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 200 0 0 {name=M54 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 3940 230 0 1 {name=l221 sig_type=std_logic lab=ns11}
C {lab_pin.sym} 3900 200 0 0 {name=l222 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3940 170 0 1 {name=l223 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3940 200 0 1 {name=l224 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 4070 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 400 0 0 {name=M55 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3940 430 0 1 {name=l225 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3900 400 0 0 {name=l226 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 3940 370 0 1 {name=l227 sig_type=std_logic lab=ns11}
C {lab_pin.sym} 3940 400 0 1 {name=l228 sig_type=std_logic lab=ns11}
T {unit of bit 3, input pair width over 18.75} 4070 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 600 0 0 {name=M56 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3940 630 0 1 {name=l229 sig_type=std_logic lab=FP}
C {lab_pin.sym} 3900 600 0 0 {name=l230 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 3940 570 0 1 {name=l231 sig_type=std_logic lab=ns11}
C {lab_pin.sym} 3940 600 0 1 {name=l232 sig_type=std_logic lab=ns11}
T {same as the unit beside it} 4070 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 800 0 0 {name=M57 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 3940 830 0 1 {name=l233 sig_type=std_logic lab=ns12}
C {lab_pin.sym} 3900 800 0 0 {name=l234 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3940 770 0 1 {name=l235 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3940 800 0 1 {name=l236 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 4070 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 1000 0 0 {name=M58 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3940 1030 0 1 {name=l237 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3900 1000 0 0 {name=l238 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 3940 970 0 1 {name=l239 sig_type=std_logic lab=ns12}
C {lab_pin.sym} 3940 1000 0 1 {name=l240 sig_type=std_logic lab=ns12}
T {unit of bit 3, input pair width over 18.75} 4070 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 1200 0 0 {name=M59 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 3940 1230 0 1 {name=l241 sig_type=std_logic lab=FP}
C {lab_pin.sym} 3900 1200 0 0 {name=l242 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 3940 1170 0 1 {name=l243 sig_type=std_logic lab=ns12}
C {lab_pin.sym} 3940 1200 0 1 {name=l244 sig_type=std_logic lab=ns12}
T {same as the unit beside it} 4070 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 1400 0 0 {name=M60 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 3940 1430 0 1 {name=l245 sig_type=std_logic lab=ns13}
C {lab_pin.sym} 3900 1400 0 0 {name=l246 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3940 1370 0 1 {name=l247 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3940 1400 0 1 {name=l248 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 4070 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 0 0 0 {name=M61 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 4500 30 0 1 {name=l249 sig_type=std_logic lab=FN}
C {lab_pin.sym} 4460 0 0 0 {name=l250 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 4500 -30 0 1 {name=l251 sig_type=std_logic lab=ns13}
C {lab_pin.sym} 4500 0 0 1 {name=l252 sig_type=std_logic lab=ns13}
T {unit of bit 3, input pair width over 18.75} 4630 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 200 0 0 {name=M62 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 4500 230 0 1 {name=l253 sig_type=std_logic lab=FP}
C {lab_pin.sym} 4460 200 0 0 {name=l254 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 4500 170 0 1 {name=l255 sig_type=std_logic lab=ns13}
C {lab_pin.sym} 4500 200 0 1 {name=l256 sig_type=std_logic lab=ns13}
T {same as the unit beside it} 4630 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 400 0 0 {name=M63 l=4u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {lab_pin.sym} 4500 430 0 1 {name=l257 sig_type=std_logic lab=ns14}
C {lab_pin.sym} 4460 400 0 0 {name=l258 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4500 370 0 1 {name=l259 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 4500 400 0 1 {name=l260 sig_type=std_logic lab=VDDH}
T {unit tail, 2 uA, the input tail over 18.75} 4630 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 600 0 0 {name=M64 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 4500 630 0 1 {name=l261 sig_type=std_logic lab=FN}
C {lab_pin.sym} 4460 600 0 0 {name=l262 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 4500 570 0 1 {name=l263 sig_type=std_logic lab=ns14}
C {lab_pin.sym} 4500 600 0 1 {name=l264 sig_type=std_logic lab=ns14}
T {unit of bit 3, input pair width over 18.75} 4630 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 800 0 0 {name=M65 l=3u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.424p ad=0.304p ps=4.52u pd=3.12u}
C {lab_pin.sym} 4500 830 0 1 {name=l265 sig_type=std_logic lab=FP}
C {lab_pin.sym} 4460 800 0 0 {name=l266 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 4500 770 0 1 {name=l267 sig_type=std_logic lab=ns14}
C {lab_pin.sym} 4500 800 0 1 {name=l268 sig_type=std_logic lab=ns14}
T {same as the unit beside it} 4630 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4480 1000 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4480 970 0 1 {name=l269 sig_type=std_logic lab=sa}
C {lab_pin.sym} 4480 1030 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {sign tap bus, 50 um of Metal2} 4630 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4480 1200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4480 1170 0 1 {name=l271 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4480 1230 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {same as C1} 4630 1160 0 0 0.2 0.2 {}
