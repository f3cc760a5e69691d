v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_tspc.sch  TSPC 2/3 divider cell} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=fi}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=modin}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=p}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=fo}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=modout}
T {swallow enable} -100 40 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 400 140 0 0 {name=l6 sig_type=std_logic lab=modin}
C {lab_pin.sym} 440 110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 140 0 0 {name=l10 sig_type=std_logic lab=p}
C {lab_pin.sym} 860 170 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 110 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 140 0 0 {name=l14 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1280 170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 140 0 0 {name=M5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} 1660 140 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 110 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 140 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=M6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l21 sig_type=std_logic lab=s}
C {lab_pin.sym} 2080 140 0 0 {name=l22 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {first flop, d = nor(q1, q2 and s)} -100 300 0 0 0.35 0.35 {}
T {q1 and q2 are held dynamically while fi is low. This was checked at} -100 330 0 0 0.25 0.25 {}
T {150 MHz and 125 C.} -100 352 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {three-high stack} -60 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 400 400 0 0 {name=l30 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 400 0 0 {name=l34 sig_type=std_logic lab=q1}
C {lab_pin.sym} 860 370 0 1 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 860 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1240 400 0 0 {name=l38 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1280 370 0 1 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1660 400 0 0 {name=l42 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1700 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2080 400 0 0 {name=l46 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2120 430 0 1 {name=l47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2120 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l53 sig_type=std_logic lab=y1}
C {lab_pin.sym} 400 660 0 0 {name=l54 sig_type=std_logic lab=fi}
C {lab_pin.sym} 440 630 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 660 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l57 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 660 0 0 {name=l58 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 690 0 1 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 660 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l61 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1240 660 0 0 {name=l62 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1280 690 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 660 0 0 {name=M17 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l65 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 660 0 0 {name=l66 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1700 630 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 660 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l69 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2080 660 0 0 {name=l70 sig_type=std_logic lab=fi}
C {lab_pin.sym} 2120 690 0 1 {name=l71 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2120 660 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l73 sig_type=std_logic lab=e1}
C {lab_pin.sym} -20 920 0 0 {name=l74 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 950 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l76 sig_type=std_logic lab=vss}
T {second flop, d = q1} -100 1080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=M20 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1180 0 0 {name=l78 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 20 1150 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1180 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1180 0 0 {name=M21 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1210 0 1 {name=l81 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 1180 0 0 {name=l82 sig_type=std_logic lab=fi}
C {lab_pin.sym} 440 1150 0 1 {name=l83 sig_type=std_logic lab=a2}
C {lab_pin.sym} 440 1180 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1180 0 0 {name=M22 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1150 0 1 {name=l85 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 1180 0 0 {name=l86 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 860 1210 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1180 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1180 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1210 0 1 {name=l89 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1240 1180 0 0 {name=l90 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1280 1150 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1180 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1180 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1150 0 1 {name=l93 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1660 1180 0 0 {name=l94 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 1210 0 1 {name=l95 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1700 1180 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1180 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 1 {name=l97 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2080 1180 0 0 {name=l98 sig_type=std_logic lab=fi}
C {lab_pin.sym} 2120 1210 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1180 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l101 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1440 0 0 {name=l102 sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 1410 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1440 0 0 {name=M27 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l105 sig_type=std_logic lab=q2}
C {lab_pin.sym} 400 1440 0 0 {name=l106 sig_type=std_logic lab=fi}
C {lab_pin.sym} 440 1470 0 1 {name=l107 sig_type=std_logic lab=e2}
C {lab_pin.sym} 440 1440 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=M28 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 1 {name=l109 sig_type=std_logic lab=e2}
C {lab_pin.sym} 820 1440 0 0 {name=l110 sig_type=std_logic lab=y2}
C {lab_pin.sym} 860 1470 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1440 0 1 {name=l112 sig_type=std_logic lab=vss}
T {output drivers} -100 1600 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M29 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l113 sig_type=std_logic lab=q1b}
C {lab_pin.sym} -20 1700 0 0 {name=l114 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1670 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=M30 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l117 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 400 1700 0 0 {name=l118 sig_type=std_logic lab=q1}
C {lab_pin.sym} 440 1730 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=M31 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l121 sig_type=std_logic lab=fo}
C {lab_pin.sym} 820 1700 0 0 {name=l122 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 860 1670 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1700 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {drives the next cell clock} 780 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=M32 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l125 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1240 1700 0 0 {name=l126 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1280 1730 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1700 0 1 {name=l128 sig_type=std_logic lab=vss}
T {modulus out, q2 and modin} -100 1860 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=M33 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l129 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 1960 0 0 {name=l130 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1930 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1960 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1960 0 0 {name=M34 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1990 0 1 {name=l133 sig_type=std_logic lab=mb}
C {lab_pin.sym} 400 1960 0 0 {name=l134 sig_type=std_logic lab=modin}
C {lab_pin.sym} 440 1930 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1960 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1960 0 0 {name=M35 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1930 0 1 {name=l137 sig_type=std_logic lab=mb}
C {lab_pin.sym} 820 1960 0 0 {name=l138 sig_type=std_logic lab=q2}
C {lab_pin.sym} 860 1990 0 1 {name=l139 sig_type=std_logic lab=n2}
C {lab_pin.sym} 860 1960 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1960 0 0 {name=M36 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1930 0 1 {name=l141 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 1960 0 0 {name=l142 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1280 1990 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1960 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1960 0 0 {name=M37 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1990 0 1 {name=l145 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1660 1960 0 0 {name=l146 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1700 1930 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1960 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {drives the swallow switch of the cell before} 1620 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1960 0 0 {name=M38 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1930 0 1 {name=l149 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2080 1960 0 0 {name=l150 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2120 1990 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1960 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire loads} -100 2120 0 0 0.35 0.35 {}
C {capa.sym} 0 2220 0 0 {name=Ccw_sb value=1.6f m=1}
C {lab_pin.sym} 0 2190 0 0 {name=l153 sig_type=std_logic lab=sb}
C {lab_pin.sym} 0 2250 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 420 2220 0 0 {name=Ccw_s value=1.6f m=1}
C {lab_pin.sym} 420 2190 0 0 {name=l155 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 2250 0 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 840 2220 0 0 {name=Ccw_q2 value=2.2f m=1}
C {lab_pin.sym} 840 2190 0 0 {name=l157 sig_type=std_logic lab=q2}
C {lab_pin.sym} 840 2250 0 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 1260 2220 0 0 {name=Ccw_q1 value=2.2f m=1}
C {lab_pin.sym} 1260 2190 0 0 {name=l159 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1260 2250 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2220 0 0 {name=Ccw_x1 value=1.3f m=1}
C {lab_pin.sym} 1680 2190 0 0 {name=l161 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1680 2250 0 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2220 0 0 {name=Ccw_y1 value=1.6f m=1}
C {lab_pin.sym} 2100 2190 0 0 {name=l163 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2100 2250 0 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 0 2480 0 0 {name=Ccw_q1b value=2.2f m=1}
C {lab_pin.sym} 0 2450 0 0 {name=l165 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 0 2510 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 420 2480 0 0 {name=Ccw_x2 value=1.3f m=1}
C {lab_pin.sym} 420 2450 0 0 {name=l167 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 2510 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 840 2480 0 0 {name=Ccw_y2 value=1.6f m=1}
C {lab_pin.sym} 840 2450 0 0 {name=l169 sig_type=std_logic lab=y2}
C {lab_pin.sym} 840 2510 0 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 1260 2480 0 0 {name=Ccw_mb value=1.6f m=1}
C {lab_pin.sym} 1260 2450 0 0 {name=l171 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1260 2510 0 0 {name=l172 sig_type=std_logic lab=vss}
