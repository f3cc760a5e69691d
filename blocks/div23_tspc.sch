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
T {P latch, holds while modout is high} -100 40 0 0 0.35 0.35 {}
T {Transparent except in the cell's own swallow decision, so a cell whose modin is} -100 70 0 0 0.25 0.25 {}
T {tied high (the last of the chain) still takes P once a cycle.} -100 92 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 204 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 174 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 204 0 0 {name=l2 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 234 0 1 {name=l3 sig_type=std_logic lab=la}
C {lab_pin.sym} 20 204 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {P settles within a cycle} -60 254 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 204 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 174 0 1 {name=l5 sig_type=std_logic lab=la}
C {lab_pin.sym} 400 204 0 0 {name=l6 sig_type=std_logic lab=modout}
C {lab_pin.sym} 440 234 0 1 {name=l7 sig_type=std_logic lab=pn}
C {lab_pin.sym} 440 204 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {in series, same} 360 254 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 204 0 0 {name=M3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 174 0 1 {name=l9 sig_type=std_logic lab=pn}
C {lab_pin.sym} 820 204 0 0 {name=l10 sig_type=std_logic lab=mb}
C {lab_pin.sym} 860 234 0 1 {name=l11 sig_type=std_logic lab=lc}
C {lab_pin.sym} 860 204 0 1 {name=l12 sig_type=std_logic lab=vss}
T {half the PMOS strength} 780 254 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 204 0 0 {name=M4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 174 0 1 {name=l13 sig_type=std_logic lab=lc}
C {lab_pin.sym} 1240 204 0 0 {name=l14 sig_type=std_logic lab=p}
C {lab_pin.sym} 1280 234 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 204 0 1 {name=l16 sig_type=std_logic lab=vss}
T {in series, same} 1200 254 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 204 0 0 {name=M5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 174 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 204 0 0 {name=l18 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1700 234 0 1 {name=l19 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1700 204 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {weak feedback} 1620 254 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 204 0 0 {name=M6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 174 0 1 {name=l21 sig_type=std_logic lab=ld}
C {lab_pin.sym} 2080 204 0 0 {name=l22 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2120 234 0 1 {name=l23 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2120 204 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum, holds only} 2040 254 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 464 0 0 {name=M7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 434 0 1 {name=l25 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 464 0 0 {name=l26 sig_type=std_logic lab=modout}
C {lab_pin.sym} 20 494 0 1 {name=l27 sig_type=std_logic lab=le}
C {lab_pin.sym} 20 464 0 1 {name=l28 sig_type=std_logic lab=vss}
T {weak feedback} -60 514 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 464 0 0 {name=M8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 434 0 1 {name=l29 sig_type=std_logic lab=le}
C {lab_pin.sym} 400 464 0 0 {name=l30 sig_type=std_logic lab=pl}
C {lab_pin.sym} 440 494 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 464 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum, holds only} 360 514 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 464 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 434 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 464 0 0 {name=l34 sig_type=std_logic lab=pn}
C {lab_pin.sym} 860 494 0 1 {name=l35 sig_type=std_logic lab=pl}
C {lab_pin.sym} 860 464 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {two small gates} 780 514 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 464 0 0 {name=M10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 434 0 1 {name=l37 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1240 464 0 0 {name=l38 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1280 494 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 464 0 1 {name=l40 sig_type=std_logic lab=vss}
T {balanced with the PMOS} 1200 514 0 0 0.18 0.18 {}
T {swallow enable} -100 684 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 784 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 754 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 784 0 0 {name=l42 sig_type=std_logic lab=pl}
C {lab_pin.sym} 20 814 0 1 {name=l43 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 784 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {static, off the clock path} -60 834 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 784 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 754 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 784 0 0 {name=l46 sig_type=std_logic lab=modin}
C {lab_pin.sym} 440 814 0 1 {name=l47 sig_type=std_logic lab=sb}
C {lab_pin.sym} 440 784 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {as its parallel partner} 360 834 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 784 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 754 0 1 {name=l49 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 784 0 0 {name=l50 sig_type=std_logic lab=pl}
C {lab_pin.sym} 860 814 0 1 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 784 0 1 {name=l52 sig_type=std_logic lab=vss}
T {two in series} 780 834 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 784 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 754 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 784 0 0 {name=l54 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1280 814 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 784 0 1 {name=l56 sig_type=std_logic lab=vss}
T {two in series} 1200 834 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 784 0 0 {name=M15 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 754 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 784 0 0 {name=l58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 814 0 1 {name=l59 sig_type=std_logic lab=s}
C {lab_pin.sym} 1700 784 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives two gates of the stack} 1620 834 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 784 0 0 {name=M16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 754 0 1 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 2080 784 0 0 {name=l62 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 814 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 784 0 1 {name=l64 sig_type=std_logic lab=vss}
T {s may fall slowly} 2040 834 0 0 0.18 0.18 {}
T {first flop, d = nor(q1, q2 and s)} -100 1004 0 0 0.35 0.35 {}
T {The keeper on y1 holds it high while fi is high and x1 has drifted up, which} -100 1034 0 0 0.25 0.25 {}
T {stopped the cell at 150 MHz at ff, 125 C and 1.14 V.} -100 1056 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1168 0 0 {name=M17 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1138 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1168 0 0 {name=l66 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1198 0 1 {name=l67 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 1168 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {three-high stack} -60 1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1168 0 0 {name=M18 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1138 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1168 0 0 {name=l70 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 1198 0 1 {name=l71 sig_type=std_logic lab=a1}
C {lab_pin.sym} 440 1168 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {as its parallel partner} 360 1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1168 0 0 {name=M19 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1138 0 1 {name=l73 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 1168 0 0 {name=l74 sig_type=std_logic lab=q1}
C {lab_pin.sym} 860 1198 0 1 {name=l75 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 1168 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {three-high stack} 780 1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1168 0 0 {name=M20 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1138 0 1 {name=l77 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1240 1168 0 0 {name=l78 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1280 1198 0 1 {name=l79 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 1168 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {three-high stack} 1200 1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1168 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1138 0 1 {name=l81 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1660 1168 0 0 {name=l82 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1700 1198 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1168 0 1 {name=l84 sig_type=std_logic lab=vss}
T {pull-down is never clocked} 1620 1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1168 0 0 {name=M22 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1138 0 1 {name=l85 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2080 1168 0 0 {name=l86 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2120 1198 0 1 {name=l87 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2120 1168 0 1 {name=l88 sig_type=std_logic lab=vss}
T {two in series} 2040 1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1428 0 0 {name=M23 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1398 0 1 {name=l89 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 1428 0 0 {name=l90 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1458 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1428 0 1 {name=l92 sig_type=std_logic lab=vss}
T {two in series} -60 1478 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1428 0 0 {name=M24 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1398 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1428 0 0 {name=l94 sig_type=std_logic lab=fi}
C {lab_pin.sym} 440 1458 0 1 {name=l95 sig_type=std_logic lab=y1}
C {lab_pin.sym} 440 1428 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {precharge inside half a period} 360 1478 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1428 0 0 {name=M25 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1398 0 1 {name=l97 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 1428 0 0 {name=l98 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 1458 0 1 {name=l99 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 1428 0 1 {name=l100 sig_type=std_logic lab=vss}
T {fast evaluation sets the speed} 780 1478 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1428 0 0 {name=M26 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1398 0 1 {name=l101 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1240 1428 0 0 {name=l102 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1280 1458 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1428 0 1 {name=l104 sig_type=std_logic lab=vss}
T {in series, same} 1200 1478 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1428 0 0 {name=M27 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1398 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1428 0 0 {name=l106 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1700 1458 0 1 {name=l107 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1700 1428 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {keeper} 1620 1478 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1428 0 0 {name=M28 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1398 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1428 0 0 {name=l110 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2120 1458 0 1 {name=l111 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2120 1428 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {drives both flops and fo} 2040 1478 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1688 0 0 {name=M29 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1658 0 1 {name=l113 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 1688 0 0 {name=l114 sig_type=std_logic lab=fi}
C {lab_pin.sym} 20 1718 0 1 {name=l115 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 1688 0 1 {name=l116 sig_type=std_logic lab=vss}
T {fall as fast as the rise} -60 1738 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1688 0 0 {name=M30 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1658 0 1 {name=l117 sig_type=std_logic lab=e1}
C {lab_pin.sym} 400 1688 0 0 {name=l118 sig_type=std_logic lab=y1}
C {lab_pin.sym} 440 1718 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1688 0 1 {name=l120 sig_type=std_logic lab=vss}
T {in series, same} 360 1738 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1688 0 0 {name=M31 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1658 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1688 0 0 {name=l122 sig_type=std_logic lab=q1i}
C {lab_pin.sym} 860 1718 0 1 {name=l123 sig_type=std_logic lab=q1}
C {lab_pin.sym} 860 1688 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {keeper} 780 1738 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1688 0 0 {name=M32 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1658 0 1 {name=l125 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1240 1688 0 0 {name=l126 sig_type=std_logic lab=q1i}
C {lab_pin.sym} 1280 1718 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1688 0 1 {name=l128 sig_type=std_logic lab=vss}
T {keeper} 1200 1738 0 0 0.18 0.18 {}
T {second flop, d = q1} -100 1908 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2008 0 0 {name=M33 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1978 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2008 0 0 {name=l130 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 2038 0 1 {name=l131 sig_type=std_logic lab=q1i}
C {lab_pin.sym} 20 2008 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {x2 must rise while fi is low} -60 2058 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2008 0 0 {name=M34 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1978 0 1 {name=l133 sig_type=std_logic lab=q1i}
C {lab_pin.sym} 400 2008 0 0 {name=l134 sig_type=std_logic lab=q1}
C {lab_pin.sym} 440 2038 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2008 0 1 {name=l136 sig_type=std_logic lab=vss}
T {half the PMOS} 360 2058 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2008 0 0 {name=M35 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1978 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2008 0 0 {name=l138 sig_type=std_logic lab=q1i}
C {lab_pin.sym} 860 2038 0 1 {name=l139 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 2008 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {two-high stack} 780 2058 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2008 0 0 {name=M36 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1978 0 1 {name=l141 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1240 2008 0 0 {name=l142 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1280 2038 0 1 {name=l143 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 2008 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {two-high stack} 1200 2058 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2008 0 0 {name=M37 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1978 0 1 {name=l145 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1660 2008 0 0 {name=l146 sig_type=std_logic lab=q1i}
C {lab_pin.sym} 1700 2038 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2008 0 1 {name=l148 sig_type=std_logic lab=vss}
T {pull-down is never clocked} 1620 2058 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2008 0 0 {name=M38 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1978 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2008 0 0 {name=l150 sig_type=std_logic lab=fi}
C {lab_pin.sym} 2120 2038 0 1 {name=l151 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2120 2008 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {precharge inside half a period} 2040 2058 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2268 0 0 {name=M39 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2238 0 1 {name=l153 sig_type=std_logic lab=y2}
C {lab_pin.sym} -20 2268 0 0 {name=l154 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 2298 0 1 {name=l155 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 2268 0 1 {name=l156 sig_type=std_logic lab=vss}
T {evaluation drives q2 early} -60 2318 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2268 0 0 {name=M40 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2238 0 1 {name=l157 sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 2268 0 0 {name=l158 sig_type=std_logic lab=fi}
C {lab_pin.sym} 440 2298 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2268 0 1 {name=l160 sig_type=std_logic lab=vss}
T {in series, same} 360 2318 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2268 0 0 {name=M41 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2238 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2268 0 0 {name=l162 sig_type=std_logic lab=q2}
C {lab_pin.sym} 860 2298 0 1 {name=l163 sig_type=std_logic lab=y2}
C {lab_pin.sym} 860 2268 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {keeper} 780 2318 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2268 0 0 {name=M42 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2238 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2268 0 0 {name=l166 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1280 2298 0 1 {name=l167 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1280 2268 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {q2 reaches modout early} 1200 2318 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2268 0 0 {name=M43 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2238 0 1 {name=l169 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1660 2268 0 0 {name=l170 sig_type=std_logic lab=fi}
C {lab_pin.sym} 1700 2298 0 1 {name=l171 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1700 2268 0 1 {name=l172 sig_type=std_logic lab=vss}
T {two in series} 1620 2318 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2268 0 0 {name=M44 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2238 0 1 {name=l173 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2080 2268 0 0 {name=l174 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2120 2298 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2268 0 1 {name=l176 sig_type=std_logic lab=vss}
T {two in series} 2040 2318 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2528 0 0 {name=M45 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2498 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2528 0 0 {name=l178 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 2558 0 1 {name=l179 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 20 2528 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {feeds the keeper only} -60 2578 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2528 0 0 {name=M46 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2498 0 1 {name=l181 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 400 2528 0 0 {name=l182 sig_type=std_logic lab=q2}
C {lab_pin.sym} 440 2558 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2528 0 1 {name=l184 sig_type=std_logic lab=vss}
T {feeds the keeper only} 360 2578 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2528 0 0 {name=M47 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2498 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2528 0 0 {name=l186 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 860 2558 0 1 {name=l187 sig_type=std_logic lab=q2}
C {lab_pin.sym} 860 2528 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {keeper} 780 2578 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2528 0 0 {name=M48 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2498 0 1 {name=l189 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1240 2528 0 0 {name=l190 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1280 2558 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2528 0 1 {name=l192 sig_type=std_logic lab=vss}
T {keeper} 1200 2578 0 0 0.18 0.18 {}
T {output drivers} -100 2748 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2848 0 0 {name=M49 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2818 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2848 0 0 {name=l194 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 2878 0 1 {name=l195 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 20 2848 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {fan-out three to fo} -60 2898 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2848 0 0 {name=M50 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2818 0 1 {name=l197 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 400 2848 0 0 {name=l198 sig_type=std_logic lab=q1}
C {lab_pin.sym} 440 2878 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2848 0 1 {name=l200 sig_type=std_logic lab=vss}
T {half the PMOS} 360 2898 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2848 0 0 {name=M51 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2818 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2848 0 0 {name=l202 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 860 2878 0 1 {name=l203 sig_type=std_logic lab=fo}
C {lab_pin.sym} 860 2848 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {clocks the next cell} 780 2898 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2848 0 0 {name=M52 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2818 0 1 {name=l205 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1240 2848 0 0 {name=l206 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1280 2878 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2848 0 1 {name=l208 sig_type=std_logic lab=vss}
T {half the PMOS} 1200 2898 0 0 0.18 0.18 {}
T {modulus out, q2 and modin} -100 3068 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3168 0 0 {name=M53 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3138 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3168 0 0 {name=l210 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 3198 0 1 {name=l211 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 3168 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {modin of the first cell is due within two input periods} -60 3218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3168 0 0 {name=M54 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3138 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3168 0 0 {name=l214 sig_type=std_logic lab=modin}
C {lab_pin.sym} 440 3198 0 1 {name=l215 sig_type=std_logic lab=mb}
C {lab_pin.sym} 440 3168 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {as its parallel partner} 360 3218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3168 0 0 {name=M55 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3138 0 1 {name=l217 sig_type=std_logic lab=mb}
C {lab_pin.sym} 820 3168 0 0 {name=l218 sig_type=std_logic lab=q2}
C {lab_pin.sym} 860 3198 0 1 {name=l219 sig_type=std_logic lab=n2}
C {lab_pin.sym} 860 3168 0 1 {name=l220 sig_type=std_logic lab=vss}
T {two in series} 780 3218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3168 0 0 {name=M56 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3138 0 1 {name=l221 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 3168 0 0 {name=l222 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1280 3198 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3168 0 1 {name=l224 sig_type=std_logic lab=vss}
T {two in series} 1200 3218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3168 0 0 {name=M57 w=5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3138 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 3168 0 0 {name=l226 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1700 3198 0 1 {name=l227 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1700 3168 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {modin of the cell before} 1620 3218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3168 0 0 {name=M58 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3138 0 1 {name=l229 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2080 3168 0 0 {name=l230 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2120 3198 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3168 0 1 {name=l232 sig_type=std_logic lab=vss}
T {half the PMOS} 2040 3218 0 0 0.18 0.18 {}
