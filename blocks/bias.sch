v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Beta-multiplier bias, reference currents and vmid} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=fast}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=icp_u}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=ivco}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=idiv}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=iobuf}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vmid}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vvar}
T {enable and fast inverters} -100 40 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=Men1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=Men2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=Mfa1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l9 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 820 140 0 0 {name=l10 sig_type=std_logic lab=fast}
C {lab_pin.sym} 860 170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 140 0 0 {name=Mfa2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l13 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1240 140 0 0 {name=l14 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1280 110 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 140 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {beta multiplier core} -100 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mc1 w=10u l=1u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L 20 keeps the pair in weak inversion} -60 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=Mc2 w=10u l=1u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 400 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 440 430 0 1 {name=l23 sig_type=std_logic lab=sr}
C {lab_pin.sym} 440 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {K = 8, delta Vgs about 75 mV} 360 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=Mc3 w=4u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l25 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 400 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=Mc4 w=4u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1240 400 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=Rs w=0.5u l=70u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l33 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1680 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {36 kOhm, core current 2 uA} 1620 450 0 0 0.18 0.18 {}
T {start-up} -100 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Ms1 w=4u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l35 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 660 0 0 {name=l36 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {4 uA beats the pull-down once running} -60 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=Ms2 w=0.3u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l39 sig_type=std_logic lab=su}
C {lab_pin.sym} 400 660 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 690 0 1 {name=l41 sig_type=std_logic lab=sd}
C {lab_pin.sym} 440 660 0 1 {name=l42 sig_type=std_logic lab=vss}
T {weak pull-down, about 1 uA} 360 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=Ms3 w=0.3u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l43 sig_type=std_logic lab=sd}
C {lab_pin.sym} 820 660 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 690 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=Ms4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l47 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1240 660 0 0 {name=l48 sig_type=std_logic lab=su}
C {lab_pin.sym} 1280 630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {kicks the core while su is low} 1200 710 0 0 0.18 0.18 {}
T {power down} -100 820 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Md1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l51 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 920 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 890 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 920 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 920 0 0 {name=Md2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 950 0 1 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 920 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 890 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 920 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 920 0 0 {name=Md3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l59 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 920 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 950 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 920 0 1 {name=l62 sig_type=std_logic lab=vss}
T {reference voltage} -100 1080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=Me1 w=4u l=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l63 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 1180 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1150 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1180 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {6 uA into the emitter node} -60 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 420 1180 0 0 {name=Q1 w=2e-06 l=1e-06 m=1 model=pnpMPA spiceprefix=X}
C {lab_pin.sym} 440 1210 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1180 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1150 0 1 {name=l69 sig_type=std_logic lab=e}
C {sg13g2_pr/rppd.sym} 840 1180 0 0 {name=Rx w=0.5u l=337u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 1150 0 0 {name=l70 sig_type=std_logic lab=e}
C {lab_pin.sym} 840 1210 0 0 {name=l71 sig_type=std_logic lab=vref}
T {175 kOhm, takes 0.3 of Vbe} 780 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 1180 0 0 {name=Ry w=0.5u l=145u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 0 {name=l72 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 1210 0 0 {name=l73 sig_type=std_logic lab=vss}
T {75 kOhm} 1200 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1180 0 0 {name=My w=4u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1210 0 1 {name=l74 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1660 1180 0 0 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 1150 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1180 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {PTAT share cancels the Vbe slope} 1620 1230 0 0 0.18 0.18 {}
T {voltage to current} -100 1340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mo0 w=4u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l78 sig_type=std_logic lab=ot}
C {lab_pin.sym} -20 1440 0 0 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1410 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1440 0 0 {name=Moa w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l82 sig_type=std_logic lab=oa}
C {lab_pin.sym} 400 1440 0 0 {name=l83 sig_type=std_logic lab=vref}
C {lab_pin.sym} 440 1410 0 1 {name=l84 sig_type=std_logic lab=ot}
C {lab_pin.sym} 440 1440 0 1 {name=l85 sig_type=std_logic lab=ot}
T {strong inversion lifts ot so oo stays in range} 360 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=Mob w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l86 sig_type=std_logic lab=oo}
C {lab_pin.sym} 820 1440 0 0 {name=l87 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 1410 0 1 {name=l88 sig_type=std_logic lab=ot}
C {lab_pin.sym} 860 1440 0 1 {name=l89 sig_type=std_logic lab=ot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1440 0 0 {name=Moc w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l90 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1240 1440 0 0 {name=l91 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1280 1470 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1440 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=Mod w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l94 sig_type=std_logic lab=oo}
C {lab_pin.sym} 1660 1440 0 0 {name=l95 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1700 1470 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1440 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1440 0 0 {name=Co w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 1410 0 0 {name=l98 sig_type=std_logic lab=oo}
C {lab_pin.sym} 2100 1470 0 0 {name=l99 sig_type=std_logic lab=vss}
T {dominant pole of the servo} 2040 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Mp0 w=10u l=1u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l100 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 1700 0 0 {name=l101 sig_type=std_logic lab=oo}
C {lab_pin.sym} 20 1730 0 1 {name=l102 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1700 0 1 {name=l103 sig_type=std_logic lab=vss}
T {weak inversion keeps its gate low} -60 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1700 0 0 {name=R0 w=0.5u l=66.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l104 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 1730 0 0 {name=l105 sig_type=std_logic lab=vss}
T {34 kOhm, 10 uA at vref} 360 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=Mm w=4u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l106 sig_type=std_logic lab=pm}
C {lab_pin.sym} 820 1700 0 0 {name=l107 sig_type=std_logic lab=pm}
C {lab_pin.sym} 860 1670 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1700 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1700 0 0 {name=Md4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l110 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1240 1700 0 0 {name=l111 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 1670 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1700 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1700 0 0 {name=Md5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 1 {name=l114 sig_type=std_logic lab=oo}
C {lab_pin.sym} 1660 1700 0 0 {name=l115 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 1730 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1700 0 1 {name=l117 sig_type=std_logic lab=vss}
T {output currents} -100 1860 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=Mi1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l118 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} -20 1960 0 0 {name=l119 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 1930 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1960 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {5 uA} -60 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1960 0 0 {name=Mi2 w=4u l=2u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1990 0 1 {name=l122 sig_type=std_logic lab=ivco}
C {lab_pin.sym} 400 1960 0 0 {name=l123 sig_type=std_logic lab=pm}
C {lab_pin.sym} 440 1930 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1960 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {100 uA} 360 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1960 0 0 {name=Mi3 w=4u l=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1990 0 1 {name=l126 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 820 1960 0 0 {name=l127 sig_type=std_logic lab=pm}
C {lab_pin.sym} 860 1930 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1960 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {50 uA} 780 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1960 0 0 {name=Mi4 w=4u l=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 1 {name=l130 sig_type=std_logic lab=iobuf}
C {lab_pin.sym} 1240 1960 0 0 {name=l131 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1280 1930 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1960 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {50 uA} 1200 2010 0 0 0.18 0.18 {}
T {vmid level and replica} -100 2120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=Ma1 w=4u l=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l134 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 2220 0 0 {name=l135 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 2190 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2220 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {50 uA, ten times the replica current} -60 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 2220 0 0 {name=Ra w=0.5u l=26u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 2190 0 0 {name=l138 sig_type=std_logic lab=va}
C {lab_pin.sym} 420 2250 0 0 {name=l139 sig_type=std_logic lab=vss}
T {13 kOhm carries 45 uA} 360 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2220 0 0 {name=Mr w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2250 0 1 {name=l140 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 2220 0 0 {name=l141 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 2190 0 1 {name=l142 sig_type=std_logic lab=va}
C {lab_pin.sym} 860 2220 0 1 {name=l143 sig_type=std_logic lab=va}
T {replica of one follower finger} 780 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2220 0 0 {name=Ma2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2250 0 1 {name=l144 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1240 2220 0 0 {name=l145 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1280 2190 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2220 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2220 0 0 {name=Mn1 w=10u l=2u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2190 0 1 {name=l148 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1660 2220 0 0 {name=l149 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1700 2250 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2220 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2220 0 0 {name=Mn2 w=10u l=2u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2190 0 1 {name=l152 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2080 2220 0 0 {name=l153 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2120 2250 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2220 0 1 {name=l155 sig_type=std_logic lab=vss}
T {weak inversion, saturated near 0.1 V} 2040 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=Md6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l156 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 2480 0 0 {name=l157 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2510 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2480 0 1 {name=l159 sig_type=std_logic lab=vss}
T {vmid follower} -100 2640 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2740 0 0 {name=Mt w=4u l=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l160 sig_type=std_logic lab=vmid}
C {lab_pin.sym} -20 2740 0 0 {name=l161 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 2710 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2740 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {250 uA} -60 2790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2740 0 0 {name=Mf w=8u l=0.5u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2770 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2740 0 0 {name=l165 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 2710 0 1 {name=l166 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 440 2740 0 1 {name=l167 sig_type=std_logic lab=vmid}
T {same density as the replica} 360 2790 0 0 0.18 0.18 {}
T {force boost while fast is high} -100 2900 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mtb w=4u l=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l168 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 3000 0 0 {name=l169 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 2970 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {doubles the pull-up so 230 pF charges in under 1 us} -60 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3000 0 0 {name=Msb w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3030 0 1 {name=l172 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 400 3000 0 0 {name=l173 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 440 2970 0 1 {name=l174 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 3000 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3000 0 0 {name=Mab w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3030 0 1 {name=l176 sig_type=std_logic lab=xa}
C {lab_pin.sym} 820 3000 0 0 {name=l177 sig_type=std_logic lab=pm}
C {lab_pin.sym} 860 2970 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3000 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {keeps 45 uA in the vmid resistor} 780 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3000 0 0 {name=Msa w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 1 {name=l180 sig_type=std_logic lab=va}
C {lab_pin.sym} 1240 3000 0 0 {name=l181 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1280 2970 0 1 {name=l182 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1280 3000 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=Mnb w=10u l=2u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l184 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 3000 0 0 {name=l185 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1700 3030 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3000 0 1 {name=l187 sig_type=std_logic lab=vss}
T {doubles the replica current with the follower's} 1620 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=Msn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l188 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2080 3000 0 0 {name=l189 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2120 3030 0 1 {name=l190 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 3000 0 1 {name=l191 sig_type=std_logic lab=vss}
T {vvar filter} -100 3160 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 3260 0 0 {name=Rv w=0.5u l=380u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 3230 0 0 {name=l192 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 0 3290 0 0 {name=l193 sig_type=std_logic lab=vvar}
T {200 kOhm with 10 pF, 80 kHz} -60 3310 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 3260 0 0 {name=Cv w=80u l=80u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 3230 0 0 {name=l194 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 420 3290 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3260 0 0 {name=Mtn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3230 0 1 {name=l196 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 3260 0 0 {name=l197 sig_type=std_logic lab=fast}
C {lab_pin.sym} 860 3290 0 1 {name=l198 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 860 3260 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3260 0 0 {name=Mtp w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3290 0 1 {name=l200 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1240 3260 0 0 {name=l201 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1280 3230 0 1 {name=l202 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1280 3260 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {wire loads} -100 3520 0 0 0.35 0.35 {}
C {capa.sym} 0 3620 0 0 {name=Ccw_enb value=1.9f m=1}
C {lab_pin.sym} 0 3590 0 0 {name=l204 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 3650 0 0 {name=l205 sig_type=std_logic lab=vss}
C {capa.sym} 420 3620 0 0 {name=Ccw_fastb value=1.9f m=1}
C {lab_pin.sym} 420 3590 0 0 {name=l206 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 420 3650 0 0 {name=l207 sig_type=std_logic lab=vss}
C {capa.sym} 840 3620 0 0 {name=Ccw_ng value=1.6f m=1}
C {lab_pin.sym} 840 3590 0 0 {name=l208 sig_type=std_logic lab=ng}
C {lab_pin.sym} 840 3650 0 0 {name=l209 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3620 0 0 {name=Ccw_pg value=2.8f m=1}
C {lab_pin.sym} 1260 3590 0 0 {name=l210 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1260 3650 0 0 {name=l211 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3620 0 0 {name=Ccw_sr value=1f m=1}
C {lab_pin.sym} 1680 3590 0 0 {name=l212 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1680 3650 0 0 {name=l213 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3620 0 0 {name=Ccw_su value=1.3f m=1}
C {lab_pin.sym} 2100 3590 0 0 {name=l214 sig_type=std_logic lab=su}
C {lab_pin.sym} 2100 3650 0 0 {name=l215 sig_type=std_logic lab=vss}
C {capa.sym} 0 3880 0 0 {name=Ccw_sd value=1f m=1}
C {lab_pin.sym} 0 3850 0 0 {name=l216 sig_type=std_logic lab=sd}
C {lab_pin.sym} 0 3910 0 0 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 420 3880 0 0 {name=Ccw_e value=1f m=1}
C {lab_pin.sym} 420 3850 0 0 {name=l218 sig_type=std_logic lab=e}
C {lab_pin.sym} 420 3910 0 0 {name=l219 sig_type=std_logic lab=vss}
C {capa.sym} 840 3880 0 0 {name=Ccw_vref value=1.3f m=1}
C {lab_pin.sym} 840 3850 0 0 {name=l220 sig_type=std_logic lab=vref}
C {lab_pin.sym} 840 3910 0 0 {name=l221 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3880 0 0 {name=Ccw_ot value=1f m=1}
C {lab_pin.sym} 1260 3850 0 0 {name=l222 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1260 3910 0 0 {name=l223 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3880 0 0 {name=Ccw_oa value=1.6f m=1}
C {lab_pin.sym} 1680 3850 0 0 {name=l224 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1680 3910 0 0 {name=l225 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3880 0 0 {name=Ccw_oo value=1.3f m=1}
C {lab_pin.sym} 2100 3850 0 0 {name=l226 sig_type=std_logic lab=oo}
C {lab_pin.sym} 2100 3910 0 0 {name=l227 sig_type=std_logic lab=vss}
C {capa.sym} 0 4140 0 0 {name=Ccw_fb value=1.3f m=1}
C {lab_pin.sym} 0 4110 0 0 {name=l228 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 4170 0 0 {name=l229 sig_type=std_logic lab=vss}
C {capa.sym} 420 4140 0 0 {name=Ccw_pm value=4f m=1}
C {lab_pin.sym} 420 4110 0 0 {name=l230 sig_type=std_logic lab=pm}
C {lab_pin.sym} 420 4170 0 0 {name=l231 sig_type=std_logic lab=vss}
C {capa.sym} 840 4140 0 0 {name=Ccw_va value=1f m=1}
C {lab_pin.sym} 840 4110 0 0 {name=l232 sig_type=std_logic lab=va}
C {lab_pin.sym} 840 4170 0 0 {name=l233 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4140 0 0 {name=Ccw_vb value=1.6f m=1}
C {lab_pin.sym} 1260 4110 0 0 {name=l234 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 4170 0 0 {name=l235 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4140 0 0 {name=Ccw_nn value=1.9f m=1}
C {lab_pin.sym} 1680 4110 0 0 {name=l236 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1680 4170 0 0 {name=l237 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4140 0 0 {name=Ccw_xb value=1f m=1}
C {lab_pin.sym} 2100 4110 0 0 {name=l238 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2100 4170 0 0 {name=l239 sig_type=std_logic lab=vss}
C {capa.sym} 0 4400 0 0 {name=Ccw_xa value=1f m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l240 sig_type=std_logic lab=xa}
C {lab_pin.sym} 0 4430 0 0 {name=l241 sig_type=std_logic lab=vss}
C {capa.sym} 420 4400 0 0 {name=Ccw_xn value=1f m=1}
C {lab_pin.sym} 420 4370 0 0 {name=l242 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 4430 0 0 {name=l243 sig_type=std_logic lab=vss}
