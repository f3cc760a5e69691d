v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch  current-steering charge pump with trim and bleed} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=up}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=upb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=dn}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=t0}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=t1}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=t2}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=t3}
C {iopin.sym} -400 0 0 0 {name=p11 lab=t4}
C {iopin.sym} -400 30 0 0 {name=p12 lab=icp_u}
C {iopin.sym} -400 60 0 0 {name=p13 lab=en}
C {iopin.sym} -400 90 0 0 {name=p14 lab=bleed}
C {iopin.sym} -400 120 0 0 {name=p15 lab=out}
T {enable and bleed inverters} -100 190 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 290 0 0 {name=Xinv_en VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 290 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -40 290 0 0 {name=l2 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 290 0 0 {name=Xinv_bleed VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 290 0 1 {name=l3 sig_type=std_logic lab=bleedb}
C {lab_pin.sym} 380 290 0 0 {name=l4 sig_type=std_logic lab=bleed}
T {unit current input} -100 450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MN0 w=1u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l5 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} -20 550 0 0 {name=l6 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 20 580 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l8 sig_type=std_logic lab=vss}
T {5 uA diode, four units of 1.25 uA} -60 600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 550 0 0 {name=MN0off w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 1 {name=l9 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 400 550 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 580 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 550 0 1 {name=l12 sig_type=std_logic lab=vss}
T {trim bank, Icp/4 = 1.25 uA x (16 + t<3:0>) x (1 + t4)} -100 710 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 810 0 0 {name=MB16 w=1u l=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l13 sig_type=std_logic lab=nb16}
C {lab_pin.sym} -20 810 0 0 {name=l14 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 20 840 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 810 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 810 0 0 {name=SB16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 780 0 1 {name=l17 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 400 810 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 840 0 1 {name=l19 sig_type=std_logic lab=nb16}
C {lab_pin.sym} 440 810 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 810 0 0 {name=MB0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 780 0 1 {name=l21 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 820 810 0 0 {name=l22 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 860 840 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 810 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 810 0 0 {name=SB0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 780 0 1 {name=l25 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 1240 810 0 0 {name=l26 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1280 840 0 1 {name=l27 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1280 810 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 810 0 0 {name=MB1 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 780 0 1 {name=l29 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1660 810 0 0 {name=l30 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 1700 840 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 810 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 810 0 0 {name=SB1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 780 0 1 {name=l33 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 2080 810 0 0 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2120 840 0 1 {name=l35 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2120 810 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1070 0 0 {name=MB2 w=1u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1040 0 1 {name=l37 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -20 1070 0 0 {name=l38 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 20 1100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1070 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1070 0 0 {name=SB2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1040 0 1 {name=l41 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 400 1070 0 0 {name=l42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 440 1100 0 1 {name=l43 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 440 1070 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1070 0 0 {name=MB3 w=1u l=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1040 0 1 {name=l45 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 820 1070 0 0 {name=l46 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 860 1100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1070 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1070 0 0 {name=SB3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1040 0 1 {name=l49 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 1240 1070 0 0 {name=l50 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1280 1100 0 1 {name=l51 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1280 1070 0 1 {name=l52 sig_type=std_logic lab=vss}
T {doubled bank for t4} -100 1230 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1330 0 0 {name=MD16 w=1u l=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1300 0 1 {name=l53 sig_type=std_logic lab=nd16}
C {lab_pin.sym} -20 1330 0 0 {name=l54 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 20 1360 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1330 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1330 0 0 {name=SD16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1300 0 1 {name=l57 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 400 1330 0 0 {name=l58 sig_type=std_logic lab=t4}
C {lab_pin.sym} 440 1360 0 1 {name=l59 sig_type=std_logic lab=nd16}
C {lab_pin.sym} 440 1330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1330 0 0 {name=MD0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1300 0 1 {name=l61 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 820 1330 0 0 {name=l62 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 860 1360 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1330 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1330 0 0 {name=SD0a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1300 0 1 {name=l65 sig_type=std_logic lab=nd0s}
C {lab_pin.sym} 1240 1330 0 0 {name=l66 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1280 1360 0 1 {name=l67 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 1280 1330 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1330 0 0 {name=SD0b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1300 0 1 {name=l69 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 1660 1330 0 0 {name=l70 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1700 1360 0 1 {name=l71 sig_type=std_logic lab=nd0s}
C {lab_pin.sym} 1700 1330 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1330 0 0 {name=MD1 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1300 0 1 {name=l73 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 2080 1330 0 0 {name=l74 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 2120 1360 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1330 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1590 0 0 {name=SD1a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1560 0 1 {name=l77 sig_type=std_logic lab=nd1s}
C {lab_pin.sym} -20 1590 0 0 {name=l78 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 1620 0 1 {name=l79 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 20 1590 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1590 0 0 {name=SD1b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1560 0 1 {name=l81 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 400 1590 0 0 {name=l82 sig_type=std_logic lab=t1}
C {lab_pin.sym} 440 1620 0 1 {name=l83 sig_type=std_logic lab=nd1s}
C {lab_pin.sym} 440 1590 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1590 0 0 {name=MD2 w=1u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1560 0 1 {name=l85 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 820 1590 0 0 {name=l86 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 860 1620 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1590 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1590 0 0 {name=SD2a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1560 0 1 {name=l89 sig_type=std_logic lab=nd2s}
C {lab_pin.sym} 1240 1590 0 0 {name=l90 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1280 1620 0 1 {name=l91 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1280 1590 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1590 0 0 {name=SD2b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1560 0 1 {name=l93 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 1660 1590 0 0 {name=l94 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1700 1620 0 1 {name=l95 sig_type=std_logic lab=nd2s}
C {lab_pin.sym} 1700 1590 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1590 0 0 {name=MD3 w=1u l=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1560 0 1 {name=l97 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 2080 1590 0 0 {name=l98 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 2120 1620 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1590 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=SD3a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l101 sig_type=std_logic lab=nd3s}
C {lab_pin.sym} -20 1850 0 0 {name=l102 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 1880 0 1 {name=l103 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 20 1850 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1850 0 0 {name=SD3b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1820 0 1 {name=l105 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 400 1850 0 0 {name=l106 sig_type=std_logic lab=t3}
C {lab_pin.sym} 440 1880 0 1 {name=l107 sig_type=std_logic lab=nd3s}
C {lab_pin.sym} 440 1850 0 1 {name=l108 sig_type=std_logic lab=vss}
T {trimmed current to the sink gate} -100 2010 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2110 0 0 {name=MPD w=6u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2140 0 1 {name=l109 sig_type=std_logic lab=nbank}
C {lab_pin.sym} -20 2110 0 0 {name=l110 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 20 2080 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2110 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {high Vsg brings the bank drains near the diode} -60 2160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2110 0 0 {name=MPDoff w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2140 0 1 {name=l113 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 400 2110 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 2080 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2110 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2110 0 0 {name=MPM w=6u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2140 0 1 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 2110 0 0 {name=l118 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 860 2080 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2110 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2110 0 0 {name=MND w=6u l=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2080 0 1 {name=l121 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 2110 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 2140 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2110 0 1 {name=l124 sig_type=std_logic lab=vss}
T {one quarter of the sink} 1200 2160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2110 0 0 {name=MNDoff w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2080 0 1 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1660 2110 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 2140 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2110 0 1 {name=l128 sig_type=std_logic lab=vss}
T {down sink and its steering pair} -100 2270 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2370 0 0 {name=MNS w=6u l=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2340 0 1 {name=l129 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 2370 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2400 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2370 0 1 {name=l132 sig_type=std_logic lab=vss}
T {stays saturated at 310 uA down to out = 0.3 V} -60 2420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2370 0 0 {name=SDO w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2340 0 1 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 2370 0 0 {name=l134 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 2400 0 1 {name=l135 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 2370 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2370 0 0 {name=SDD w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2340 0 1 {name=l137 sig_type=std_logic lab=dump}
C {lab_pin.sym} 820 2370 0 0 {name=l138 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 860 2400 0 1 {name=l139 sig_type=std_logic lab=sn}
C {lab_pin.sym} 860 2370 0 1 {name=l140 sig_type=std_logic lab=vss}
T {up source and its steering pair} -100 2530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2630 0 0 {name=MPS w=10u l=0.5u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2660 0 1 {name=l141 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 2630 0 0 {name=l142 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 2600 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2630 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {fits 0.24 V of headroom at 310 uA} -60 2680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2630 0 0 {name=SUO w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2660 0 1 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 2630 0 0 {name=l146 sig_type=std_logic lab=upb}
C {lab_pin.sym} 440 2600 0 1 {name=l147 sig_type=std_logic lab=sp}
C {lab_pin.sym} 440 2630 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2630 0 0 {name=SUD w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2660 0 1 {name=l149 sig_type=std_logic lab=dump}
C {lab_pin.sym} 820 2630 0 0 {name=l150 sig_type=std_logic lab=up}
C {lab_pin.sym} 860 2600 0 1 {name=l151 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 2630 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {replica branch} -100 2790 0 0 0.35 0.35 {}
T {The replica amplifier sets the up source gate so that a quarter-size copy of both halves balances} -100 2820 0 0 0.25 0.25 {}
T {with its midpoint at out, which keeps up and down matched over the whole output range.} -100 2842 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2890 0 0 {name=MPR w=10u l=0.5u ng=2 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2920 0 1 {name=l153 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 2890 0 0 {name=l154 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 2860 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2890 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2890 0 0 {name=SRP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2920 0 1 {name=l157 sig_type=std_logic lab=rx}
C {lab_pin.sym} 400 2890 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 2860 0 1 {name=l159 sig_type=std_logic lab=rp}
C {lab_pin.sym} 440 2890 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2890 0 0 {name=SRN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2860 0 1 {name=l161 sig_type=std_logic lab=rx}
C {lab_pin.sym} 820 2890 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 2920 0 1 {name=l163 sig_type=std_logic lab=rn}
C {lab_pin.sym} 860 2890 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2890 0 0 {name=MNR w=6u l=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2860 0 1 {name=l165 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1240 2890 0 0 {name=l166 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 2920 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2890 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 2890 0 0 {name=CC w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 2860 0 0 {name=l169 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1680 2920 0 0 {name=l170 sig_type=std_logic lab=rx}
T {Miller compensation of the replica loop} 1620 2940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2890 0 0 {name=MPGoff w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2920 0 1 {name=l171 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2080 2890 0 0 {name=l172 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 2860 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2890 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {bleed sink} -100 3050 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3150 0 0 {name=MBL w=7.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3120 0 1 {name=l175 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 3150 0 0 {name=l176 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 20 3180 0 1 {name=l177 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 20 3150 0 1 {name=l178 sig_type=std_logic lab=vss}
T {one tenth of the down sink} -60 3200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3150 0 0 {name=SBLs w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3120 0 1 {name=l179 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 400 3150 0 0 {name=l180 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 440 3180 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3150 0 1 {name=l182 sig_type=std_logic lab=vss}
T {stacked off devices keep the leakage low} 360 3200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3150 0 0 {name=SBL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3120 0 1 {name=l183 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 820 3150 0 0 {name=l184 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 860 3180 0 1 {name=l185 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 3150 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3150 0 0 {name=PBL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3120 0 1 {name=l187 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 1240 3150 0 0 {name=l188 sig_type=std_logic lab=bleedb}
C {lab_pin.sym} 1280 3180 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3150 0 1 {name=l190 sig_type=std_logic lab=vss}
T {amplifier tail bias} -100 3310 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3410 0 0 {name=MTB w=1u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3380 0 1 {name=l191 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 3410 0 0 {name=l192 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 20 3440 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3410 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3410 0 0 {name=MPB w=2u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3440 0 1 {name=l195 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 3410 0 0 {name=l196 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 3380 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3410 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3410 0 0 {name=MPBoff w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3440 0 1 {name=l199 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 3410 0 0 {name=l200 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 3380 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3410 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {dump buffer, rail-to-rail input follower} -100 3570 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3670 0 0 {name=A1n1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3640 0 1 {name=l203 sig_type=std_logic lab=a1n}
C {lab_pin.sym} -20 3670 0 0 {name=l204 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 3700 0 1 {name=l205 sig_type=std_logic lab=a1tn}
C {lab_pin.sym} 20 3670 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3670 0 0 {name=A1n2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3640 0 1 {name=l207 sig_type=std_logic lab=dump}
C {lab_pin.sym} 400 3670 0 0 {name=l208 sig_type=std_logic lab=dump}
C {lab_pin.sym} 440 3700 0 1 {name=l209 sig_type=std_logic lab=a1tn}
C {lab_pin.sym} 440 3670 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3670 0 0 {name=A1nt w=1u l=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3640 0 1 {name=l211 sig_type=std_logic lab=a1tn}
C {lab_pin.sym} 820 3670 0 0 {name=l212 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 860 3700 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3670 0 1 {name=l214 sig_type=std_logic lab=vss}
T {20 uA restores the dump node between pulses} 780 3720 0 0 0.18 0.18 {}
T {wide loads: low Vsg keeps A1n1 saturated at out = 0.9 V, and A1p1 at 0.3 V (ss)} 1240 3580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3670 0 0 {name=A1p3 w=16u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3700 0 1 {name=l215 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1240 3670 0 0 {name=l216 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1280 3640 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3670 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3670 0 0 {name=A1p4 w=16u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3700 0 1 {name=l219 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1660 3670 0 0 {name=l220 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1700 3640 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3670 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3670 0 0 {name=A1p1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3700 0 1 {name=l223 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 2080 3670 0 0 {name=l224 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 3640 0 1 {name=l225 sig_type=std_logic lab=a1tp}
C {lab_pin.sym} 2120 3670 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3930 0 0 {name=A1p2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3960 0 1 {name=l227 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 3930 0 0 {name=l228 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 3900 0 1 {name=l229 sig_type=std_logic lab=a1tp}
C {lab_pin.sym} 20 3930 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3930 0 0 {name=A1pt w=2u l=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3960 0 1 {name=l231 sig_type=std_logic lab=a1tp}
C {lab_pin.sym} 400 3930 0 0 {name=l232 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 3900 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3930 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3930 0 0 {name=A1n3 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3900 0 1 {name=l235 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 820 3930 0 0 {name=l236 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 860 3960 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3930 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3930 0 0 {name=A1n4 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3900 0 1 {name=l239 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1240 3930 0 0 {name=l240 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1280 3960 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3930 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 3930 0 0 {name=CD w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 3900 0 0 {name=l243 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1680 3960 0 0 {name=l244 sig_type=std_logic lab=vss}
T {holds the dump node through a pulse} 1620 3980 0 0 0.18 0.18 {}
T {replica amplifier, rail-to-rail input and output} -100 4090 0 0 0.35 0.35 {}
T {Both pairs are folded into four mirrors so vpg never touches an input device and can reach the} -100 4120 0 0 0.25 0.25 {}
T {source gate voltage whatever the common mode.} -100 4142 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4190 0 0 {name=A2n1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4160 0 1 {name=l245 sig_type=std_logic lab=a2u}
C {lab_pin.sym} -20 4190 0 0 {name=l246 sig_type=std_logic lab=rx}
C {lab_pin.sym} 20 4220 0 1 {name=l247 sig_type=std_logic lab=a2tn}
C {lab_pin.sym} 20 4190 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4190 0 0 {name=A2n2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4160 0 1 {name=l249 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 400 4190 0 0 {name=l250 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 4220 0 1 {name=l251 sig_type=std_logic lab=a2tn}
C {lab_pin.sym} 440 4190 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4190 0 0 {name=A2nt w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4160 0 1 {name=l253 sig_type=std_logic lab=a2tn}
C {lab_pin.sym} 820 4190 0 0 {name=l254 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 860 4220 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 4190 0 1 {name=l256 sig_type=std_logic lab=vss}
T {low gm keeps the loop below its zero} 780 4240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4190 0 0 {name=A2p1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4220 0 1 {name=l257 sig_type=std_logic lab=a2e}
C {lab_pin.sym} 1240 4190 0 0 {name=l258 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1280 4160 0 1 {name=l259 sig_type=std_logic lab=a2tp}
C {lab_pin.sym} 1280 4190 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4190 0 0 {name=A2p2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4220 0 1 {name=l261 sig_type=std_logic lab=a2f}
C {lab_pin.sym} 1660 4190 0 0 {name=l262 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 4160 0 1 {name=l263 sig_type=std_logic lab=a2tp}
C {lab_pin.sym} 1700 4190 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4190 0 0 {name=A2pt w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4220 0 1 {name=l265 sig_type=std_logic lab=a2tp}
C {lab_pin.sym} 2080 4190 0 0 {name=l266 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 4160 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 4190 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4450 0 0 {name=A2pu w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4480 0 1 {name=l269 sig_type=std_logic lab=a2u}
C {lab_pin.sym} -20 4450 0 0 {name=l270 sig_type=std_logic lab=a2u}
C {lab_pin.sym} 20 4420 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4450 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4450 0 0 {name=A2pd w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4480 0 1 {name=l273 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 400 4450 0 0 {name=l274 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 440 4420 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4450 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4450 0 0 {name=A2ne w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4420 0 1 {name=l277 sig_type=std_logic lab=a2e}
C {lab_pin.sym} 820 4450 0 0 {name=l278 sig_type=std_logic lab=a2e}
C {lab_pin.sym} 860 4480 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 4450 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4450 0 0 {name=A2nf w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4420 0 1 {name=l281 sig_type=std_logic lab=a2f}
C {lab_pin.sym} 1240 4450 0 0 {name=l282 sig_type=std_logic lab=a2f}
C {lab_pin.sym} 1280 4480 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4450 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4450 0 0 {name=A2fu w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4420 0 1 {name=l285 sig_type=std_logic lab=a2u}
C {lab_pin.sym} 1660 4450 0 0 {name=l286 sig_type=std_logic lab=a2f}
C {lab_pin.sym} 1700 4480 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 4450 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4450 0 0 {name=A2fd w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4480 0 1 {name=l289 sig_type=std_logic lab=a2e}
C {lab_pin.sym} 2080 4450 0 0 {name=l290 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 2120 4420 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 4450 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4710 0 0 {name=A2ou w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4740 0 1 {name=l293 sig_type=std_logic lab=vpg}
C {lab_pin.sym} -20 4710 0 0 {name=l294 sig_type=std_logic lab=a2u}
C {lab_pin.sym} 20 4680 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4710 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4710 0 0 {name=A2od w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4680 0 1 {name=l297 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 400 4710 0 0 {name=l298 sig_type=std_logic lab=a2e}
C {lab_pin.sym} 440 4740 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 4710 0 1 {name=l300 sig_type=std_logic lab=vss}
T {wire loads} -100 4970 0 0 0.35 0.35 {}
C {capa.sym} 0 5070 0 0 {name=Ccw_enb value=1.9f m=1}
C {lab_pin.sym} 0 5040 0 0 {name=l301 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 5100 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 420 5070 0 0 {name=Ccw_bleedb value=1.3f m=1}
C {lab_pin.sym} 420 5040 0 0 {name=l303 sig_type=std_logic lab=bleedb}
C {lab_pin.sym} 420 5100 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 840 5070 0 0 {name=Ccw_nb16 value=1f m=1}
C {lab_pin.sym} 840 5040 0 0 {name=l305 sig_type=std_logic lab=nb16}
C {lab_pin.sym} 840 5100 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5070 0 0 {name=Ccw_nbank value=1.6f m=1}
C {lab_pin.sym} 1260 5040 0 0 {name=l307 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 1260 5100 0 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 1680 5070 0 0 {name=Ccw_nb0 value=1f m=1}
C {lab_pin.sym} 1680 5040 0 0 {name=l309 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1680 5100 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 2100 5070 0 0 {name=Ccw_nb1 value=1f m=1}
C {lab_pin.sym} 2100 5040 0 0 {name=l311 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2100 5100 0 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 0 5330 0 0 {name=Ccw_nb2 value=1f m=1}
C {lab_pin.sym} 0 5300 0 0 {name=l313 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 0 5360 0 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 420 5330 0 0 {name=Ccw_nb3 value=1f m=1}
C {lab_pin.sym} 420 5300 0 0 {name=l315 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 420 5360 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 840 5330 0 0 {name=Ccw_nd16 value=1f m=1}
C {lab_pin.sym} 840 5300 0 0 {name=l317 sig_type=std_logic lab=nd16}
C {lab_pin.sym} 840 5360 0 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5330 0 0 {name=Ccw_nd0 value=1f m=1}
C {lab_pin.sym} 1260 5300 0 0 {name=l319 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 1260 5360 0 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 1680 5330 0 0 {name=Ccw_nd0s value=1f m=1}
C {lab_pin.sym} 1680 5300 0 0 {name=l321 sig_type=std_logic lab=nd0s}
C {lab_pin.sym} 1680 5360 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 2100 5330 0 0 {name=Ccw_nd1 value=1f m=1}
C {lab_pin.sym} 2100 5300 0 0 {name=l323 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 2100 5360 0 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 0 5590 0 0 {name=Ccw_nd1s value=1f m=1}
C {lab_pin.sym} 0 5560 0 0 {name=l325 sig_type=std_logic lab=nd1s}
C {lab_pin.sym} 0 5620 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 420 5590 0 0 {name=Ccw_nd2 value=1f m=1}
C {lab_pin.sym} 420 5560 0 0 {name=l327 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 420 5620 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 840 5590 0 0 {name=Ccw_nd2s value=1f m=1}
C {lab_pin.sym} 840 5560 0 0 {name=l329 sig_type=std_logic lab=nd2s}
C {lab_pin.sym} 840 5620 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5590 0 0 {name=Ccw_nd3 value=1f m=1}
C {lab_pin.sym} 1260 5560 0 0 {name=l331 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 1260 5620 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 1680 5590 0 0 {name=Ccw_nd3s value=1f m=1}
C {lab_pin.sym} 1680 5560 0 0 {name=l333 sig_type=std_logic lab=nd3s}
C {lab_pin.sym} 1680 5620 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 2100 5590 0 0 {name=Ccw_vbn value=1.9f m=1}
C {lab_pin.sym} 2100 5560 0 0 {name=l335 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 5620 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 0 5850 0 0 {name=Ccw_sn value=1f m=1}
C {lab_pin.sym} 0 5820 0 0 {name=l337 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 5880 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 420 5850 0 0 {name=Ccw_dump value=1.6f m=1}
C {lab_pin.sym} 420 5820 0 0 {name=l339 sig_type=std_logic lab=dump}
C {lab_pin.sym} 420 5880 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 840 5850 0 0 {name=Ccw_sp value=1f m=1}
C {lab_pin.sym} 840 5820 0 0 {name=l341 sig_type=std_logic lab=sp}
C {lab_pin.sym} 840 5880 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5850 0 0 {name=Ccw_vpg value=1.6f m=1}
C {lab_pin.sym} 1260 5820 0 0 {name=l343 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1260 5880 0 0 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 1680 5850 0 0 {name=Ccw_rp value=1f m=1}
C {lab_pin.sym} 1680 5820 0 0 {name=l345 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1680 5880 0 0 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 2100 5850 0 0 {name=Ccw_rx value=1.6f m=1}
C {lab_pin.sym} 2100 5820 0 0 {name=l347 sig_type=std_logic lab=rx}
C {lab_pin.sym} 2100 5880 0 0 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 0 6110 0 0 {name=Ccw_rn value=1f m=1}
C {lab_pin.sym} 0 6080 0 0 {name=l349 sig_type=std_logic lab=rn}
C {lab_pin.sym} 0 6140 0 0 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 420 6110 0 0 {name=Ccw_gbl value=1.3f m=1}
C {lab_pin.sym} 420 6080 0 0 {name=l351 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 420 6140 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 840 6110 0 0 {name=Ccw_sbl value=1f m=1}
C {lab_pin.sym} 840 6080 0 0 {name=l353 sig_type=std_logic lab=sbl}
C {lab_pin.sym} 840 6140 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 1260 6110 0 0 {name=Ccw_vbp value=1.9f m=1}
C {lab_pin.sym} 1260 6080 0 0 {name=l355 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 6140 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 1680 6110 0 0 {name=Ccw_a1n value=1.6f m=1}
C {lab_pin.sym} 1680 6080 0 0 {name=l357 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1680 6140 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 2100 6110 0 0 {name=Ccw_a1tn value=1f m=1}
C {lab_pin.sym} 2100 6080 0 0 {name=l359 sig_type=std_logic lab=a1tn}
C {lab_pin.sym} 2100 6140 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 0 6370 0 0 {name=Ccw_a1p value=1.6f m=1}
C {lab_pin.sym} 0 6340 0 0 {name=l361 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 0 6400 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 420 6370 0 0 {name=Ccw_a1tp value=1f m=1}
C {lab_pin.sym} 420 6340 0 0 {name=l363 sig_type=std_logic lab=a1tp}
C {lab_pin.sym} 420 6400 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 840 6370 0 0 {name=Ccw_a2u value=1.6f m=1}
C {lab_pin.sym} 840 6340 0 0 {name=l365 sig_type=std_logic lab=a2u}
C {lab_pin.sym} 840 6400 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 1260 6370 0 0 {name=Ccw_a2tn value=1f m=1}
C {lab_pin.sym} 1260 6340 0 0 {name=l367 sig_type=std_logic lab=a2tn}
C {lab_pin.sym} 1260 6400 0 0 {name=l368 sig_type=std_logic lab=vss}
C {capa.sym} 1680 6370 0 0 {name=Ccw_a2d value=1.6f m=1}
C {lab_pin.sym} 1680 6340 0 0 {name=l369 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 1680 6400 0 0 {name=l370 sig_type=std_logic lab=vss}
C {capa.sym} 2100 6370 0 0 {name=Ccw_a2e value=1.6f m=1}
C {lab_pin.sym} 2100 6340 0 0 {name=l371 sig_type=std_logic lab=a2e}
C {lab_pin.sym} 2100 6400 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 0 6630 0 0 {name=Ccw_a2tp value=1f m=1}
C {lab_pin.sym} 0 6600 0 0 {name=l373 sig_type=std_logic lab=a2tp}
C {lab_pin.sym} 0 6660 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 420 6630 0 0 {name=Ccw_a2f value=1.6f m=1}
C {lab_pin.sym} 420 6600 0 0 {name=l375 sig_type=std_logic lab=a2f}
C {lab_pin.sym} 420 6660 0 0 {name=l376 sig_type=std_logic lab=vss}
