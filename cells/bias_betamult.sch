v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {While VBN is below the threshold of M10,
M11 holds nstart high and M9 pulls VBP down,
on a ramp and on a steady VDDH alike. Once
the bias runs, M10 holds nstart near ground.} -440 300 0 0 0.2 0.2 {}
T {sensing leg, 0.5 uA, all that the
start-up draws once the bias runs} 110 235 0 0 0.2 0.2 {}
T {senses VBN, trips near its
threshold, 0.15 V or more
under the running VBN} 110 465 0 0 0.2 0.2 {}
T {start-up pull on the PMOS gates,
long so that the kick stays near
3 times the running current} 35 385 0 0 0.2 0.2 {}
T {gate routing to about
40 source gates
200 um of Metal2} 450 545 0 0 0.2 0.2 {}
T {mirror reference, 5 uA
0.5 um fingers and L=4u
like every VBP source} 650 255 0 1 0.2 0.2 {}
T {replica of a buffer sink
at 1/8.75 of its current} 625 470 0 1 0.2 0.2 {}
T {degeneration, 8.75 times
the sink resistor} 755 655 0 0 0.2 0.2 {}
T {sets gm of M1 to about 1/R1
the input pair gm then tracks rppd} 1180 80 0 0 0.2 0.2 {}
T {K=4 against M1, in its own
well to avoid body effect} 1110 250 0 0 0.2 0.2 {}
T {diode of the NMOS mirror, same as M3} 1130 470 0 0 0.2 0.2 {}
T {same as R3} 1170 590 0 0 0.2 0.2 {}
T {short Metal1 strap} 1205 170 0 0 0.2 0.2 {}
T {routing to the buffer
sinks, 100 um of Metal2} 1430 610 0 1 0.2 0.2 {}
T {weak diode, keeps the top sources
of the buffer out of triode} 1650 245 0 0 0.2 0.2 {}
T {2.5 uA out of the VCP diode
half of M4} 1670 465 0 0 0.2 0.2 {}
T {twice R4 for half the current} 1710 590 0 0 0.2 0.2 {}
T {2.5 uA into the VCN diode} 2110 250 0 0 0.2 0.2 {}
T {VCN diode, sized so that the sinks at
ss_cold and the cascodes at ff_hot keep
about 70 mV over Vdsat} 2130 455 0 0 0.2 0.2 {}
T {tracks the drop across
the sink resistors} 2170 590 0 0 0.2 0.2 {}
N -460 0 20 0 {lab=VDDH}
N 20 0 740 0 {lab=VDDH}
N 740 0 1020 0 {lab=VDDH}
N 1020 0 1560 0 {lab=VDDH}
N 1560 0 2020 0 {lab=VDDH}
N -460 720 -120 720 {lab=VSS}
N -120 720 20 720 {lab=VSS}
N 20 720 300 720 {lab=VSS}
N 300 720 440 720 {lab=VSS}
N 440 720 740 720 {lab=VSS}
N 740 720 1020 720 {lab=VSS}
N 1020 720 1440 720 {lab=VSS}
N 1440 720 1560 720 {lab=VSS}
N 1560 720 2020 720 {lab=VSS}
N 740 0 740 260 {lab=VDDH}
N 740 290 740 310 {lab=VBP}
N 740 310 740 360 {lab=VBP}
N 740 360 740 450 {lab=VBP}
N 740 360 840 360 {lab=VBP}
N 840 260 840 360 {lab=VBP}
N 740 510 740 570 {lab=n3}
N 740 630 740 720 {lab=VSS}
N 680 480 740 480 {lab=VSS}
N 1020 0 1020 70 {lab=VDDH}
N 1020 130 1020 160 {lab=nbias}
N 1020 160 1020 260 {lab=nbias}
N 1020 160 1120 160 {lab=nbias}
N 1020 290 1020 380 {lab=VBN}
N 1020 380 1020 400 {lab=VBN}
N 1020 400 1020 450 {lab=VBN}
N 920 400 1020 400 {lab=VBN}
N 920 400 920 480 {lab=VBN}
N 1020 510 1020 570 {lab=n4}
N 1020 630 1020 720 {lab=VSS}
N 1020 480 1080 480 {lab=VSS}
N 780 260 840 260 {lab=VBP}
N 840 260 980 260 {lab=VBP}
N 780 480 920 480 {lab=VBN}
N 920 480 980 480 {lab=VBN}
N 1020 380 1220 380 {lab=VBN}
N 1220 380 1440 380 {lab=VBN}
N 1440 380 1440 480 {lab=VBN}
N 1440 480 1520 480 {lab=VBN}
N 1220 380 1220 420 {lab=VBN}
N 1440 480 1440 610 {lab=VBN}
N 1440 670 1440 720 {lab=VSS}
N 1560 0 1560 260 {lab=VDDH}
N 1560 290 1560 370 {lab=VCP}
N 1560 370 1560 450 {lab=VCP}
N 1480 370 1560 370 {lab=VCP}
N 1480 260 1480 370 {lab=VCP}
N 1480 260 1520 260 {lab=VCP}
N 1560 370 1640 370 {lab=VCP}
N 1560 510 1560 570 {lab=n7}
N 1560 630 1560 720 {lab=VSS}
N 1560 480 1620 480 {lab=VSS}
N 2020 0 2020 260 {lab=VDDH}
N 1940 260 1980 260 {lab=VBP}
N 2020 290 2020 370 {lab=VCN}
N 2020 370 2020 450 {lab=VCN}
N 1940 370 2020 370 {lab=VCN}
N 1940 370 1940 480 {lab=VCN}
N 1940 480 1980 480 {lab=VCN}
N 2020 370 2100 370 {lab=VCN}
N 2020 510 2020 570 {lab=n6}
N 2020 630 2020 720 {lab=VSS}
N 2020 480 2080 480 {lab=VSS}
N 20 0 20 260 {lab=VDDH}
N -120 260 -20 260 {lab=VSS}
N -120 260 -120 720 {lab=VSS}
N 20 290 20 360 {lab=nstart}
N 20 360 20 450 {lab=nstart}
N 20 360 260 360 {lab=nstart}
N -60 480 -20 480 {lab=VBN}
N 20 480 20 720 {lab=VSS}
N 300 360 300 720 {lab=VSS}
N 300 310 300 330 {lab=VBP}
N 300 310 440 310 {lab=VBP}
N 440 310 500 310 {lab=VBP}
N 500 310 740 310 {lab=VBP}
N 500 310 500 350 {lab=VBP}
N 440 310 440 610 {lab=VBP}
N 440 670 440 720 {lab=VSS}
C {opin.sym} 500 350 0 0 {name=p1 lab=VBP}
C {opin.sym} 1220 420 0 0 {name=p2 lab=VBN}
C {opin.sym} 1640 370 0 0 {name=p3 lab=VCP}
C {opin.sym} 2100 370 0 0 {name=p4 lab=VCN}
C {iopin.sym} -460 0 0 1 {name=p5 lab=VDDH}
C {iopin.sym} -460 720 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 260 0 1 {name=M1 l=4u w=5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 260 0 0 {name=M2 l=4u w=20u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.95p ad=3.8p ps=36.8u pd=35.2u}
C {sg13g2_pr/rppd.sym} 1020 100 0 0 {name=R1 w=1e-6 l=208.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=54k}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 480 0 1 {name=M3 l=4u w=18.29u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.2186p ad=3.4751p ps=37.94u pd=19.05u}
C {sg13g2_pr/rppd.sym} 740 600 0 0 {name=R3 w=0.5e-6 l=38.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.69k}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 480 0 0 {name=M4 l=4u w=18.29u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.2186p ad=3.4751p ps=37.94u pd=19.05u}
C {sg13g2_pr/rppd.sym} 1020 600 0 0 {name=R4 w=0.5e-6 l=38.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.69k}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=M5 l=4u w=2.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.55p ad=0.55p ps=5.2u pd=5.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=M6 l=6u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/rppd.sym} 2020 600 0 0 {name=R6 w=0.5e-6 l=76.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=39.38k}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 480 0 0 {name=M7 l=4u w=9.14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.1076p ad=3.1076p ps=18.96u pd=18.96u}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=R7 w=0.5e-6 l=76.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=39.38k}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 260 0 0 {name=M8 l=6u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 360 0 0 {name=M9 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M11 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 440 640 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 640 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 190 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 740 540 0 0 {name=l1 sig_type=std_logic lab=n3}
C {lab_pin.sym} 680 480 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 195 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 220 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 540 0 1 {name=l5 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1080 480 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 540 0 1 {name=l7 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1620 480 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 260 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 2020 540 0 1 {name=l10 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2080 480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 140 360 0 0 {name=l12 sig_type=std_logic lab=nstart}
C {lab_pin.sym} -60 480 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cpara.sym} 1700 640 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1700 670 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2180 640 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2180 610 0 0 {name=l32 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2180 670 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {routing to the buffer
cascodes beside VBP,
100 um of Metal2} 1720 610 0 0 0.2 0.2 {}
T {as C5, beside VBN} 2200 610 0 0 0.2 0.2 {}
