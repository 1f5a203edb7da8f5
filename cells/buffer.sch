v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 kOhm with the input gate filters
the handover glitch, which the pair's
Cgs would pass to VOUT. 40 kOhm cost
about 12 degrees of phase margin.} -205 180 0 1 0.2 0.2 {}
T {37.5 uA tail, 75 fingers of
the trim unit tail finger} 250 100 0 0 0.2 0.2 {}
T {input, 75 fingers against 4 in a trim unit
gm of 18.75 units, WL of 90 um2 for matching} 0 380 0 1 0.2 0.2 {}
T {feedback side, same as M2
VFB is tied to VOUT at the top level
and opened only by the loop-gain bench} 312 390 0 0 0.2 0.2 {}
T {FP takes the drain of the VIN device and
FN that of the feedback device. Current
added at FN raises VOUT.} -440 540 0 0 0.2 0.2 {}
T {same as M9} 625 108 0 1 0.2 0.2 {}
T {same as M11} 625 308 0 1 0.2 0.2 {}
T {same as M6} 565 548 0 1 0.2 0.2 {}
T {same as M4} 565 748 0 1 0.2 0.2 {}
T {same as R4} 830 890 0 0 0.2 0.2 {}
T {wide-swing mirror top, the size trades
the offset share against the mirror pole} 1100 105 0 0 0.2 0.2 {}
T {PMOS cascode in its own well} 1100 308 0 0 0.2 0.2 {}
T {cascode, 9 uA left after input and trim currents
wide to fit under the Vgs of M12} 1100 540 0 0 0.2 0.2 {}
T {folding sink, 43.75 uA, W/L of 40 for a 0.21 V
Vdsat at ff_hot, area for matching} 1100 740 0 0 0.2 0.2 {}
T {0.1 V of degeneration, kept low for headroom
with the sink area the offset sigma stays near 1.3 mV
wide for rppd matching} 1130 875 0 0 0.2 0.2 {}
T {Miller capacitor
3 pF puts unity gain near 5 MHz} 1720 250 0 0 0.2 0.2 {}
T {about twice 1/gm of M12, puts the
zero of Cc in the left half plane
68 degrees at ff_hot} 1720 355 0 0 0.2 0.2 {}
T {output source, 40 uA for 2 V/us
into 2 pF plus Cc with margin} 2080 105 0 0 0.2 0.2 {}
T {output stage, Vdsat 0.19 V at ff_hot
under the 0.25 V of code 0} 2080 745 0 0 0.2 0.2 {}
T {mirror gates
50 um of Metal2} 845 468 0 0 0.2 0.2 {}
T {gate of M12 and Cc plate
100 um of Metal2} 1490 840 0 0 0.2 0.2 {}
T {common source
50 um of Metal2} 210 840 0 0 0.2 0.2 {}
T {includes the run to the
trim unit drains
150 um of Metal2} 30 828 0 0 0.2 0.2 {}
T {same as C5} 450 855 0 0 0.2 0.2 {}
T {pin to gate, 50 um of Metal2
inside the 36 fF input budget} -450 840 0 0 0.2 0.2 {}
N -480 0 160 0 {lab=VDDH}
N 160 0 680 0 {lab=VDDH}
N 680 0 980 0 {lab=VDDH}
N 980 0 1980 0 {lab=VDDH}
N -480 1040 -460 1040 {lab=VSS}
N -460 1040 20 1040 {lab=VSS}
N 20 1040 200 1040 {lab=VSS}
N 200 1040 440 1040 {lab=VSS}
N 440 1040 680 1040 {lab=VSS}
N 680 1040 980 1040 {lab=VSS}
N 980 1040 1480 1040 {lab=VSS}
N 1480 1040 1980 1040 {lab=VSS}
N -480 160 -460 160 {lab=VIN}
N -460 160 -160 160 {lab=VIN}
N -160 160 -160 190 {lab=VIN}
N -460 160 -460 890 {lab=VIN}
N -460 950 -460 1040 {lab=VSS}
N -160 250 -160 320 {lab=gate}
N -160 320 -20 320 {lab=gate}
N 20 220 20 320 {lab=ntail}
N 20 220 160 220 {lab=ntail}
N 160 220 200 220 {lab=ntail}
N 200 220 300 220 {lab=ntail}
N 300 220 300 320 {lab=ntail}
N 70 120 120 120 {lab=VBP}
N 160 0 160 120 {lab=VDDH}
N 160 150 160 220 {lab=ntail}
N 200 220 200 890 {lab=ntail}
N 200 950 200 1040 {lab=VSS}
N 340 320 400 320 {lab=VFB}
N 20 350 20 660 {lab=FP}
N 20 660 20 890 {lab=FP}
N 20 660 60 660 {lab=FP}
N 20 950 20 1040 {lab=VSS}
N 300 350 300 660 {lab=FN}
N 260 660 300 660 {lab=FN}
N 300 660 440 660 {lab=FN}
N 440 660 680 660 {lab=FN}
N 440 660 440 890 {lab=FN}
N 440 950 440 1040 {lab=VSS}
N 680 0 680 120 {lab=VDDH}
N 680 150 680 320 {lab=np8}
N 680 350 680 440 {lab=nm}
N 680 440 680 530 {lab=nm}
N 680 440 760 440 {lab=nm}
N 680 590 680 660 {lab=FN}
N 680 660 680 730 {lab=FN}
N 680 790 680 870 {lab=n5}
N 680 930 680 1040 {lab=VSS}
N 620 560 680 560 {lab=VSS}
N 620 760 680 760 {lab=VSS}
N 980 0 980 120 {lab=VDDH}
N 980 150 980 320 {lab=np9}
N 980 350 980 440 {lab=na}
N 980 440 980 530 {lab=na}
N 980 590 980 660 {lab=FP}
N 980 660 980 730 {lab=FP}
N 980 660 1040 660 {lab=FP}
N 980 790 980 870 {lab=n4}
N 980 930 980 1040 {lab=VSS}
N 980 560 1040 560 {lab=VSS}
N 980 760 1040 760 {lab=VSS}
N 720 120 760 120 {lab=nm}
N 760 120 940 120 {lab=nm}
N 760 120 760 440 {lab=nm}
N 760 440 760 460 {lab=nm}
N 720 320 840 320 {lab=VCP}
N 840 320 940 320 {lab=VCP}
N 840 320 840 360 {lab=VCP}
N 720 560 840 560 {lab=VCN}
N 840 560 940 560 {lab=VCN}
N 840 560 840 600 {lab=VCN}
N 720 760 840 760 {lab=VBN}
N 840 760 940 760 {lab=VBN}
N 840 760 840 800 {lab=VBN}
N 980 440 1480 440 {lab=na}
N 1480 440 1560 440 {lab=na}
N 1560 410 1560 440 {lab=na}
N 1560 300 1560 350 {lab=nz}
N 1560 200 1560 240 {lab=VOUT}
N 1560 200 1980 200 {lab=VOUT}
N 1480 440 1480 760 {lab=na}
N 1480 760 1940 760 {lab=na}
N 1480 760 1480 890 {lab=na}
N 1480 950 1480 1040 {lab=VSS}
N 1980 0 1980 120 {lab=VDDH}
N 1900 120 1940 120 {lab=VBP}
N 1980 150 1980 200 {lab=VOUT}
N 1980 200 1980 440 {lab=VOUT}
N 1980 440 1980 730 {lab=VOUT}
N 1980 440 2060 440 {lab=VOUT}
N 1980 760 1980 1040 {lab=VSS}
C {ipin.sym} -480 160 0 0 {name=p1 lab=VIN}
C {opin.sym} 2060 440 0 0 {name=p2 lab=VOUT}
C {ipin.sym} 400 320 0 1 {name=p3 lab=VFB}
C {iopin.sym} 60 660 0 0 {name=p4 lab=FP}
C {iopin.sym} 260 660 0 1 {name=p5 lab=FN}
C {ipin.sym} 70 120 0 0 {name=p6 lab=VBP}
C {ipin.sym} 840 800 0 0 {name=p7 lab=VBN}
C {ipin.sym} 840 360 0 0 {name=p8 lab=VCP}
C {ipin.sym} 840 600 0 0 {name=p9 lab=VCN}
C {iopin.sym} -480 0 0 1 {name=p10 lab=VDDH}
C {iopin.sym} -480 1040 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 120 0 0 {name=M1 l=4u w=37.5u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=7.2p ps=66.8u pd=66.8u}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M2 l=3u w=30u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=59.2u pd=59.2u}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 320 0 1 {name=M3 l=3u w=30u ng=75 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.76p ad=5.76p ps=59.2u pd=59.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 760 0 0 {name=M4 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {sg13g2_pr/rppd.sym} 980 900 0 0 {name=R4 w=6e-6 l=51.71e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2.25k}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 760 0 1 {name=M5 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {sg13g2_pr/rppd.sym} 680 900 0 0 {name=R5 w=6e-6 l=51.71e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2.25k}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 560 0 0 {name=M6 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 1 {name=M7 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 1 {name=M8 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 120 0 0 {name=M9 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 1 {name=M10 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 320 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 760 0 0 {name=M12 l=1u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 120 0 0 {name=M13 l=4u w=40u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.75p ad=7.6p ps=72u pd=70.4u}
C {sg13g2_pr/cap_cmim.sym} 1560 270 0 0 {name=C1 model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 380 0 0 {name=R1 w=1e-6 l=16.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=4.3k}
C {sg13g2_pr/rppd.sym} -160 220 0 0 {name=R2 w=1e-6 l=77.11e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20k}
C {sg13g2_pr/cap_cpara.sym} 1480 920 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 490 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 920 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 20 920 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 920 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -460 920 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_wire.sym} -80 320 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_wire.sym} 100 220 0 0 {name=l2 sig_type=std_logic lab=ntail}
C {lab_wire.sym} 680 220 0 0 {name=l3 sig_type=std_logic lab=np8}
C {lab_wire.sym} 720 440 0 0 {name=l4 sig_type=std_logic lab=nm}
C {lab_wire.sym} 680 830 0 0 {name=l5 sig_type=std_logic lab=n5}
C {lab_pin.sym} 620 560 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 760 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 980 220 0 1 {name=l8 sig_type=std_logic lab=np9}
C {lab_pin.sym} 1040 660 0 1 {name=l9 sig_type=std_logic lab=FP}
C {lab_wire.sym} 980 830 0 1 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1040 560 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 760 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 520 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 440 0 0 {name=l14 sig_type=std_logic lab=na}
C {lab_wire.sym} 1560 325 0 0 {name=l15 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1900 120 0 0 {name=l16 sig_type=std_logic lab=VBP}
