v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -2100 0 0 {name=p1 lab=T0}
C {iopin.sym} -200 -2060 0 0 {name=p2 lab=T1}
C {iopin.sym} -200 -2020 0 0 {name=p3 lab=T2}
C {iopin.sym} -200 -1980 0 0 {name=p4 lab=T3}
C {iopin.sym} -200 -1940 0 0 {name=p5 lab=T4}
C {iopin.sym} -200 -1900 0 0 {name=p6 lab=T5}
C {iopin.sym} -200 -1860 0 0 {name=p7 lab=T6}
C {iopin.sym} -200 -1820 0 0 {name=p8 lab=T7}
C {iopin.sym} -200 -1780 0 0 {name=p9 lab=T8}
C {iopin.sym} -200 -1740 0 0 {name=p10 lab=T9}
C {iopin.sym} -200 -1700 0 0 {name=p11 lab=T10}
C {iopin.sym} -200 -1660 0 0 {name=p12 lab=T11}
C {iopin.sym} -200 -1620 0 0 {name=p13 lab=T12}
C {iopin.sym} -200 -1580 0 0 {name=p14 lab=T13}
C {iopin.sym} -200 -1540 0 0 {name=p15 lab=T14}
C {iopin.sym} -200 -1500 0 0 {name=p16 lab=T15}
C {iopin.sym} -200 -1460 0 0 {name=p17 lab=T16}
C {iopin.sym} -200 -1420 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=R1 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 30 0 1 {name=l1 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 90 0 1 {name=l2 sig_type=std_logic lab=T0}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R2 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=l3 sig_type=std_logic lab=T2}
C {lab_pin.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=R3 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -210 0 1 {name=l5 sig_type=std_logic lab=T3}
C {lab_pin.sym} 200 -150 0 1 {name=l6 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R4 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l7 sig_type=std_logic lab=T4}
C {lab_pin.sym} 200 -270 0 1 {name=l8 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=R5 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -450 0 1 {name=l9 sig_type=std_logic lab=T5}
C {lab_pin.sym} 200 -390 0 1 {name=l10 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 200 -540 0 0 {name=R6 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -570 0 1 {name=l11 sig_type=std_logic lab=T6}
C {lab_pin.sym} 200 -510 0 1 {name=l12 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 200 -660 0 0 {name=R7 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -690 0 1 {name=l13 sig_type=std_logic lab=T7}
C {lab_pin.sym} 200 -630 0 1 {name=l14 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 200 -780 0 0 {name=R8 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -810 0 1 {name=l15 sig_type=std_logic lab=T8}
C {lab_pin.sym} 200 -750 0 1 {name=l16 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 200 -900 0 0 {name=R9 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -930 0 1 {name=l17 sig_type=std_logic lab=T9}
C {lab_pin.sym} 200 -870 0 1 {name=l18 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 200 -1020 0 0 {name=R10 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1050 0 1 {name=l19 sig_type=std_logic lab=T10}
C {lab_pin.sym} 200 -990 0 1 {name=l20 sig_type=std_logic lab=T9}
C {sg13g2_pr/rppd.sym} 200 -1140 0 0 {name=R11 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1170 0 1 {name=l21 sig_type=std_logic lab=T11}
C {lab_pin.sym} 200 -1110 0 1 {name=l22 sig_type=std_logic lab=T10}
C {sg13g2_pr/rppd.sym} 200 -1260 0 0 {name=R12 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1290 0 1 {name=l23 sig_type=std_logic lab=T12}
C {lab_pin.sym} 200 -1230 0 1 {name=l24 sig_type=std_logic lab=T11}
C {sg13g2_pr/rppd.sym} 200 -1380 0 0 {name=R13 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1410 0 1 {name=l25 sig_type=std_logic lab=T13}
C {lab_pin.sym} 200 -1350 0 1 {name=l26 sig_type=std_logic lab=T12}
C {sg13g2_pr/rppd.sym} 200 -1500 0 0 {name=R14 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1530 0 1 {name=l27 sig_type=std_logic lab=T14}
C {lab_pin.sym} 200 -1470 0 1 {name=l28 sig_type=std_logic lab=T13}
C {sg13g2_pr/rppd.sym} 200 -1620 0 0 {name=R15 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1650 0 1 {name=l29 sig_type=std_logic lab=T15}
C {lab_pin.sym} 200 -1590 0 1 {name=l30 sig_type=std_logic lab=T14}
C {sg13g2_pr/rppd.sym} 200 -1740 0 0 {name=R16 w=4e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1770 0 1 {name=l31 sig_type=std_logic lab=T16}
C {lab_pin.sym} 200 -1710 0 1 {name=l32 sig_type=std_logic lab=T15}
C {sg13g2_pr/cap_cpara.sym} 500 120 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l33 sig_type=std_logic lab=T0}
C {lab_pin.sym} 500 150 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l35 sig_type=std_logic lab=T1}
C {lab_pin.sym} 500 30 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -150 0 1 {name=l37 sig_type=std_logic lab=T2}
C {lab_pin.sym} 500 -90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -240 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l39 sig_type=std_logic lab=T3}
C {lab_pin.sym} 500 -210 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -360 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -390 0 1 {name=l41 sig_type=std_logic lab=T4}
C {lab_pin.sym} 500 -330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -480 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l43 sig_type=std_logic lab=T5}
C {lab_pin.sym} 500 -450 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -600 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l45 sig_type=std_logic lab=T6}
C {lab_pin.sym} 500 -570 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -720 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -750 0 1 {name=l47 sig_type=std_logic lab=T7}
C {lab_pin.sym} 500 -690 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -840 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -870 0 1 {name=l49 sig_type=std_logic lab=T8}
C {lab_pin.sym} 500 -810 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -960 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -990 0 1 {name=l51 sig_type=std_logic lab=T9}
C {lab_pin.sym} 500 -930 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1080 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1110 0 1 {name=l53 sig_type=std_logic lab=T10}
C {lab_pin.sym} 500 -1050 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1200 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1230 0 1 {name=l55 sig_type=std_logic lab=T11}
C {lab_pin.sym} 500 -1170 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1320 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1350 0 1 {name=l57 sig_type=std_logic lab=T12}
C {lab_pin.sym} 500 -1290 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1440 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1470 0 1 {name=l59 sig_type=std_logic lab=T13}
C {lab_pin.sym} 500 -1410 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1560 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1590 0 1 {name=l61 sig_type=std_logic lab=T14}
C {lab_pin.sym} 500 -1530 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1680 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1710 0 1 {name=l63 sig_type=std_logic lab=T15}
C {lab_pin.sym} 500 -1650 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -1800 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -1830 0 1 {name=l65 sig_type=std_logic lab=T16}
C {lab_pin.sym} 500 -1770 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {rppd 4 x 3.5 um, 245 ohm a unit and 3.9 kOhm in all.
r_unit times the 4 pF array stays under 1 ns, so a kick from
the idle array dies long before the buffer follows.
the 4 um width is for matching} 20 -2080 0 0 0.3 0.3 {}
T {tap wire to both trees,
about 50 um of Metal2 at 0.1 fF/um} 560 -2080 0 0 0.3 0.3 {}
