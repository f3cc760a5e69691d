v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_cml.sch  CML 2/3 divider cell with CMOS interfaces} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=modin}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=p}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=ib}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=fo}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=modout}
T {bias} -100 40 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=Mb w=8u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=vss}
T {takes 50 uA, tails are m x 50 uA} -60 190 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=Rb1 w=0.5u l=24u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 110 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 170 0 0 {name=l6 sig_type=std_logic lab=vck}
T {clock bias 0.74 vdd} 360 190 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 140 0 0 {name=Rb2 w=0.5u l=70u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {name=l7 sig_type=std_logic lab=vck}
C {lab_pin.sym} 840 170 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lower leg of the divider} 780 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 140 0 0 {name=Cb w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 110 0 0 {name=l9 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1260 170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {quiet clock bias} 1200 190 0 0 0.18 0.18 {}
T {input coupling} -100 360 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 460 0 0 {name=Ci1 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 430 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 490 0 0 {name=l12 sig_type=std_logic lab=ckp}
T {tank common mode is near 1.0 V} -60 510 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 460 0 0 {name=Ci2 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 490 0 0 {name=l14 sig_type=std_logic lab=ckn}
T {as Ci1} 360 510 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 460 0 0 {name=Ri1 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 430 0 0 {name=l15 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 840 490 0 0 {name=l16 sig_type=std_logic lab=vck}
T {corner near 40 MHz} 780 510 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 460 0 0 {name=Ri2 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1260 490 0 0 {name=l18 sig_type=std_logic lab=vck}
T {as Ri1} 1200 510 0 0 0.18 0.18 {}
T {P latch, transparent while modin is low} -100 680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Ml1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l20 sig_type=std_logic lab=modin}
C {lab_pin.sym} 20 810 0 1 {name=l21 sig_type=std_logic lab=mi}
C {lab_pin.sym} 20 780 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {modin inverted for the latch} -60 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=Ml2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l23 sig_type=std_logic lab=mi}
C {lab_pin.sym} 400 780 0 0 {name=l24 sig_type=std_logic lab=modin}
C {lab_pin.sym} 440 810 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l26 sig_type=std_logic lab=vss}
T {as Ml1} 360 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=Ml3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l28 sig_type=std_logic lab=p}
C {lab_pin.sym} 860 810 0 1 {name=l29 sig_type=std_logic lab=la}
C {lab_pin.sym} 860 780 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {P settles within a cycle} 780 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=Ml4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l31 sig_type=std_logic lab=la}
C {lab_pin.sym} 1240 780 0 0 {name=l32 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1280 810 0 1 {name=l33 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1280 780 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {in series, same} 1200 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=Ml5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l35 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1660 780 0 0 {name=l36 sig_type=std_logic lab=mi}
C {lab_pin.sym} 1700 810 0 1 {name=l37 sig_type=std_logic lab=lc}
C {lab_pin.sym} 1700 780 0 1 {name=l38 sig_type=std_logic lab=vss}
T {half the PMOS strength} 1620 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Ml6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l39 sig_type=std_logic lab=lc}
C {lab_pin.sym} 2080 780 0 0 {name=l40 sig_type=std_logic lab=p}
C {lab_pin.sym} 2120 810 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l42 sig_type=std_logic lab=vss}
T {in series, same} 2040 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Ml7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l44 sig_type=std_logic lab=pl}
C {lab_pin.sym} 20 1070 0 1 {name=l45 sig_type=std_logic lab=ld}
C {lab_pin.sym} 20 1040 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {weak feedback} -60 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=Ml8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l47 sig_type=std_logic lab=ld}
C {lab_pin.sym} 400 1040 0 0 {name=l48 sig_type=std_logic lab=mi}
C {lab_pin.sym} 440 1070 0 1 {name=l49 sig_type=std_logic lab=pn}
C {lab_pin.sym} 440 1040 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {minimum, holds only} 360 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=Ml9 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l51 sig_type=std_logic lab=pn}
C {lab_pin.sym} 820 1040 0 0 {name=l52 sig_type=std_logic lab=modin}
C {lab_pin.sym} 860 1070 0 1 {name=l53 sig_type=std_logic lab=le}
C {lab_pin.sym} 860 1040 0 1 {name=l54 sig_type=std_logic lab=vss}
T {weak feedback} 780 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=Ml10 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l55 sig_type=std_logic lab=le}
C {lab_pin.sym} 1240 1040 0 0 {name=l56 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1280 1070 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1040 0 1 {name=l58 sig_type=std_logic lab=vss}
T {minimum, holds only} 1200 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=Ml11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1040 0 0 {name=l60 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1700 1070 0 1 {name=l61 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1700 1040 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {drives the wide swallow switch} 1620 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=Ml12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l63 sig_type=std_logic lab=pl}
C {lab_pin.sym} 2080 1040 0 0 {name=l64 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2120 1070 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1040 0 1 {name=l66 sig_type=std_logic lab=vss}
T {half the PMOS} 2040 1090 0 0 0.18 0.18 {}
T {master one, d = not q1} -100 1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mm1t w=8u l=0.3u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l67 sig_type=std_logic lab=tm1}
C {lab_pin.sym} -20 1360 0 0 {name=l68 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1390 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1360 0 1 {name=l70 sig_type=std_logic lab=vss}
T {500 uA, 6 GHz at ss} -60 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1360 0 0 {name=Mm1c1 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l71 sig_type=std_logic lab=am1}
C {lab_pin.sym} 400 1360 0 0 {name=l72 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 1390 0 1 {name=l73 sig_type=std_logic lab=tm1}
C {lab_pin.sym} 440 1360 0 1 {name=l74 sig_type=std_logic lab=vss}
T {small, for the tank's load} 360 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Mm1c2 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l75 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 820 1360 0 0 {name=l76 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 1390 0 1 {name=l77 sig_type=std_logic lab=tm1}
C {lab_pin.sym} 860 1360 0 1 {name=l78 sig_type=std_logic lab=vss}
T {as c1} 780 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=Mm1d1 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l79 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1240 1360 0 0 {name=l80 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1280 1390 0 1 {name=l81 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1280 1360 0 1 {name=l82 sig_type=std_logic lab=vss}
T {gm R above 1 at ss} 1200 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1360 0 0 {name=Mm1d2 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l83 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1660 1360 0 0 {name=l84 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1700 1390 0 1 {name=l85 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1700 1360 0 1 {name=l86 sig_type=std_logic lab=vss}
T {as d1} 1620 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=Mm1r1 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l87 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 2080 1360 0 0 {name=l88 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 2120 1390 0 1 {name=l89 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 2120 1360 0 1 {name=l90 sig_type=std_logic lab=vss}
T {as the pair} 2040 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=Mm1r2 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l91 sig_type=std_logic lab=m1p}
C {lab_pin.sym} -20 1620 0 0 {name=l92 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 20 1650 0 1 {name=l93 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 20 1620 0 1 {name=l94 sig_type=std_logic lab=vss}
T {as r1} -60 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1620 0 0 {name=Rm11 w=1u l=4.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1650 0 0 {name=l96 sig_type=std_logic lab=m1p}
T {about 1.2 kOhm, 0.5 V swing} 360 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 1620 0 0 {name=Rm12 w=1u l=4.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 1590 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1650 0 0 {name=l98 sig_type=std_logic lab=m1n}
T {as the other load} 780 1670 0 0 0.18 0.18 {}
T {swallow pair, forces d low while q2 and s} -100 1840 0 0 0.35 0.35 {}
T {The pair conducts only while the latched P and modin are both high, two or three} -100 1870 0 0 0.25 0.25 {}
T {input cycles in each divider cycle, so its average current is small.} -100 1892 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2004 0 0 {name=Mwt w=8u l=0.3u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1974 0 1 {name=l99 sig_type=std_logic lab=tw}
C {lab_pin.sym} -20 2004 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2034 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2004 0 1 {name=l102 sig_type=std_logic lab=vss}
T {twice the latch current} -60 2054 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2004 0 0 {name=Mwp w=8u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1974 0 1 {name=l103 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 2004 0 0 {name=l104 sig_type=std_logic lab=pl}
C {lab_pin.sym} 440 2034 0 1 {name=l105 sig_type=std_logic lab=tw}
C {lab_pin.sym} 440 2004 0 1 {name=l106 sig_type=std_logic lab=vss}
T {switch, small drop at 600 uA} 360 2054 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2004 0 0 {name=Mwm w=8u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1974 0 1 {name=l107 sig_type=std_logic lab=sw}
C {lab_pin.sym} 820 2004 0 0 {name=l108 sig_type=std_logic lab=modin}
C {lab_pin.sym} 860 2034 0 1 {name=l109 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 2004 0 1 {name=l110 sig_type=std_logic lab=vss}
T {modin drives the switch directly for speed} 780 2054 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2004 0 0 {name=Mw1 w=12u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1974 0 1 {name=l111 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1240 2004 0 0 {name=l112 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1280 2034 0 1 {name=l113 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1280 2004 0 1 {name=l114 sig_type=std_logic lab=vss}
T {steers the full swallow current} 1200 2054 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2004 0 0 {name=Mw2 w=12u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1974 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2004 0 0 {name=l116 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1700 2034 0 1 {name=l117 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1700 2004 0 1 {name=l118 sig_type=std_logic lab=vss}
T {as Mw1} 1620 2054 0 0 0.18 0.18 {}
T {slave one} -100 2224 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2324 0 0 {name=Ms1t w=8u l=0.3u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2294 0 1 {name=l119 sig_type=std_logic lab=ts1}
C {lab_pin.sym} -20 2324 0 0 {name=l120 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2354 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2324 0 1 {name=l122 sig_type=std_logic lab=vss}
T {as master one} -60 2374 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2324 0 0 {name=Ms1c1 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2294 0 1 {name=l123 sig_type=std_logic lab=as1}
C {lab_pin.sym} 400 2324 0 0 {name=l124 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 2354 0 1 {name=l125 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 440 2324 0 1 {name=l126 sig_type=std_logic lab=vss}
T {as master one} 360 2374 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2324 0 0 {name=Ms1c2 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2294 0 1 {name=l127 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 820 2324 0 0 {name=l128 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 860 2354 0 1 {name=l129 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 860 2324 0 1 {name=l130 sig_type=std_logic lab=vss}
T {as c1} 780 2374 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2324 0 0 {name=Ms1d1 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2294 0 1 {name=l131 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1240 2324 0 0 {name=l132 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1280 2354 0 1 {name=l133 sig_type=std_logic lab=as1}
C {lab_pin.sym} 1280 2324 0 1 {name=l134 sig_type=std_logic lab=vss}
T {as master one} 1200 2374 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2324 0 0 {name=Ms1d2 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2294 0 1 {name=l135 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1660 2324 0 0 {name=l136 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1700 2354 0 1 {name=l137 sig_type=std_logic lab=as1}
C {lab_pin.sym} 1700 2324 0 1 {name=l138 sig_type=std_logic lab=vss}
T {as d1} 1620 2374 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2324 0 0 {name=Ms1r1 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2294 0 1 {name=l139 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 2080 2324 0 0 {name=l140 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 2120 2354 0 1 {name=l141 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 2120 2324 0 1 {name=l142 sig_type=std_logic lab=vss}
T {as master one} 2040 2374 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2584 0 0 {name=Ms1r2 w=5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2554 0 1 {name=l143 sig_type=std_logic lab=q1p}
C {lab_pin.sym} -20 2584 0 0 {name=l144 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 20 2614 0 1 {name=l145 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 20 2584 0 1 {name=l146 sig_type=std_logic lab=vss}
T {as r1} -60 2634 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 2584 0 0 {name=Rs11 w=1u l=4.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 2554 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2614 0 0 {name=l148 sig_type=std_logic lab=q1p}
T {as master one} 360 2634 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 2584 0 0 {name=Rs12 w=1u l=4.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 2554 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2614 0 0 {name=l150 sig_type=std_logic lab=q1n}
T {as the other load} 780 2634 0 0 0.18 0.18 {}
T {master two, reduced current} -100 2804 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2904 0 0 {name=Mm2t w=8u l=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2874 0 1 {name=l151 sig_type=std_logic lab=tm2}
C {lab_pin.sym} -20 2904 0 0 {name=l152 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2934 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2904 0 1 {name=l154 sig_type=std_logic lab=vss}
T {200 uA, lightly loaded} -60 2954 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2904 0 0 {name=Mm2c1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2874 0 1 {name=l155 sig_type=std_logic lab=am2}
C {lab_pin.sym} 400 2904 0 0 {name=l156 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 2934 0 1 {name=l157 sig_type=std_logic lab=tm2}
C {lab_pin.sym} 440 2904 0 1 {name=l158 sig_type=std_logic lab=vss}
T {small clock load} 360 2954 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2904 0 0 {name=Mm2c2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2874 0 1 {name=l159 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 820 2904 0 0 {name=l160 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 2934 0 1 {name=l161 sig_type=std_logic lab=tm2}
C {lab_pin.sym} 860 2904 0 1 {name=l162 sig_type=std_logic lab=vss}
T {as c1} 780 2954 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2904 0 0 {name=Mm2d1 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2874 0 1 {name=l163 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1240 2904 0 0 {name=l164 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1280 2934 0 1 {name=l165 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1280 2904 0 1 {name=l166 sig_type=std_logic lab=vss}
T {gm R above 1} 1200 2954 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2904 0 0 {name=Mm2d2 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2874 0 1 {name=l167 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1660 2904 0 0 {name=l168 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1700 2934 0 1 {name=l169 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1700 2904 0 1 {name=l170 sig_type=std_logic lab=vss}
T {as d1} 1620 2954 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2904 0 0 {name=Mm2r1 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2874 0 1 {name=l171 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 2080 2904 0 0 {name=l172 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 2120 2934 0 1 {name=l173 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 2120 2904 0 1 {name=l174 sig_type=std_logic lab=vss}
T {as the pair} 2040 2954 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3164 0 0 {name=Mm2r2 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3134 0 1 {name=l175 sig_type=std_logic lab=m2p}
C {lab_pin.sym} -20 3164 0 0 {name=l176 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 20 3194 0 1 {name=l177 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 20 3164 0 1 {name=l178 sig_type=std_logic lab=vss}
T {as r1} -60 3214 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 3164 0 0 {name=Rm21 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 3134 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 3194 0 0 {name=l180 sig_type=std_logic lab=m2p}
T {about 2 kOhm, 0.4 V swing} 360 3214 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 3164 0 0 {name=Rm22 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 3134 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 3194 0 0 {name=l182 sig_type=std_logic lab=m2n}
T {as the other load} 780 3214 0 0 0.18 0.18 {}
T {slave two, reduced current} -100 3384 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3484 0 0 {name=Ms2t w=8u l=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3454 0 1 {name=l183 sig_type=std_logic lab=ts2}
C {lab_pin.sym} -20 3484 0 0 {name=l184 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3514 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3484 0 1 {name=l186 sig_type=std_logic lab=vss}
T {as master two} -60 3534 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3484 0 0 {name=Ms2c1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3454 0 1 {name=l187 sig_type=std_logic lab=as2}
C {lab_pin.sym} 400 3484 0 0 {name=l188 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 3514 0 1 {name=l189 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 440 3484 0 1 {name=l190 sig_type=std_logic lab=vss}
T {as master two} 360 3534 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3484 0 0 {name=Ms2c2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3454 0 1 {name=l191 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 820 3484 0 0 {name=l192 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 860 3514 0 1 {name=l193 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 860 3484 0 1 {name=l194 sig_type=std_logic lab=vss}
T {as c1} 780 3534 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3484 0 0 {name=Ms2d1 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3454 0 1 {name=l195 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1240 3484 0 0 {name=l196 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1280 3514 0 1 {name=l197 sig_type=std_logic lab=as2}
C {lab_pin.sym} 1280 3484 0 1 {name=l198 sig_type=std_logic lab=vss}
T {as master two} 1200 3534 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3484 0 0 {name=Ms2d2 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3454 0 1 {name=l199 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1660 3484 0 0 {name=l200 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1700 3514 0 1 {name=l201 sig_type=std_logic lab=as2}
C {lab_pin.sym} 1700 3484 0 1 {name=l202 sig_type=std_logic lab=vss}
T {as d1} 1620 3534 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3484 0 0 {name=Ms2r1 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3454 0 1 {name=l203 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 2080 3484 0 0 {name=l204 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 2120 3514 0 1 {name=l205 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 2120 3484 0 1 {name=l206 sig_type=std_logic lab=vss}
T {as master two} 2040 3534 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3744 0 0 {name=Ms2r2 w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3714 0 1 {name=l207 sig_type=std_logic lab=q2p}
C {lab_pin.sym} -20 3744 0 0 {name=l208 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 20 3774 0 1 {name=l209 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 20 3744 0 1 {name=l210 sig_type=std_logic lab=vss}
T {as r1} -60 3794 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 3744 0 0 {name=Rs21 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 3714 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 3774 0 0 {name=l212 sig_type=std_logic lab=q2p}
T {as master two} 360 3794 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 3744 0 0 {name=Rs22 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 3714 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 3774 0 0 {name=l214 sig_type=std_logic lab=q2n}
T {as the other load} 780 3794 0 0 0.18 0.18 {}
T {output fo, CML to CMOS} -100 3964 0 0 0.35 0.35 {}
T {The second cell's clock load is about 24 um of gate, so fo is driven hard} -100 3994 0 0 0.25 0.25 {}
T {enough to reach both rails in a 6 GHz divide-by-three pulse at ss.} -100 4016 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4128 0 0 {name=Mot w=8u l=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4098 0 1 {name=l215 sig_type=std_logic lab=to}
C {lab_pin.sym} -20 4128 0 0 {name=l216 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 4158 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4128 0 1 {name=l218 sig_type=std_logic lab=vss}
T {400 uA to switch the pair fully} -60 4178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4128 0 0 {name=Moa w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4098 0 1 {name=l219 sig_type=std_logic lab=ao}
C {lab_pin.sym} 400 4128 0 0 {name=l220 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 440 4158 0 1 {name=l221 sig_type=std_logic lab=to}
C {lab_pin.sym} 440 4128 0 1 {name=l222 sig_type=std_logic lab=vss}
T {small load on q1} 360 4178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4128 0 0 {name=Mob w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4098 0 1 {name=l223 sig_type=std_logic lab=fa}
C {lab_pin.sym} 820 4128 0 0 {name=l224 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 860 4158 0 1 {name=l225 sig_type=std_logic lab=to}
C {lab_pin.sym} 860 4128 0 1 {name=l226 sig_type=std_logic lab=vss}
T {as Moa} 780 4178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4128 0 0 {name=Moc w=5u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4098 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 4128 0 0 {name=l228 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1280 4158 0 1 {name=l229 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1280 4128 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {low Vsg at 400 uA} 1200 4178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4128 0 0 {name=Mod w=5u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4098 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 4128 0 0 {name=l232 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1700 4158 0 1 {name=l233 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1700 4128 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {as Moc} 1620 4178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4128 0 0 {name=Mo1p w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4098 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 4128 0 0 {name=l236 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2120 4158 0 1 {name=l237 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 4128 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {light load on fa} 2040 4178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4388 0 0 {name=Mo1n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4358 0 1 {name=l239 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 4388 0 0 {name=l240 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 4418 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4388 0 1 {name=l242 sig_type=std_logic lab=vss}
T {half the PMOS} -60 4438 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4388 0 0 {name=Mo2p w=8u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4358 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 4388 0 0 {name=l244 sig_type=std_logic lab=fb}
C {lab_pin.sym} 440 4418 0 1 {name=l245 sig_type=std_logic lab=fo}
C {lab_pin.sym} 440 4388 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {drives the second cell's clock} 360 4438 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4388 0 0 {name=Mo2n w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4358 0 1 {name=l247 sig_type=std_logic lab=fo}
C {lab_pin.sym} 820 4388 0 0 {name=l248 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 4418 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 4388 0 1 {name=l250 sig_type=std_logic lab=vss}
T {half the PMOS} 780 4438 0 0 0.18 0.18 {}
T {output modout, q2 and modin} -100 4608 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4708 0 0 {name=Mqt w=8u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4678 0 1 {name=l251 sig_type=std_logic lab=tq}
C {lab_pin.sym} -20 4708 0 0 {name=l252 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 4738 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4708 0 1 {name=l254 sig_type=std_logic lab=vss}
T {50 uA, modout is not timed here} -60 4758 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4708 0 0 {name=Mqa w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4678 0 1 {name=l255 sig_type=std_logic lab=aq}
C {lab_pin.sym} 400 4708 0 0 {name=l256 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 440 4738 0 1 {name=l257 sig_type=std_logic lab=tq}
C {lab_pin.sym} 440 4708 0 1 {name=l258 sig_type=std_logic lab=vss}
T {switches fully at 50 uA} 360 4758 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4708 0 0 {name=Mqb w=4u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4678 0 1 {name=l259 sig_type=std_logic lab=qa}
C {lab_pin.sym} 820 4708 0 0 {name=l260 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 860 4738 0 1 {name=l261 sig_type=std_logic lab=tq}
C {lab_pin.sym} 860 4708 0 1 {name=l262 sig_type=std_logic lab=vss}
T {as Mqa} 780 4758 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4708 0 0 {name=Mqc w=4u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4678 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 4708 0 0 {name=l264 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1280 4738 0 1 {name=l265 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1280 4708 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {mirror} 1200 4758 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4708 0 0 {name=Mqd w=4u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4678 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 4708 0 0 {name=l268 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1700 4738 0 1 {name=l269 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1700 4708 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {as Mqc} 1620 4758 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4708 0 0 {name=Mq1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4678 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 4708 0 0 {name=l272 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2120 4738 0 1 {name=l273 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 4708 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {squares qa} 2040 4758 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4968 0 0 {name=Mq1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4938 0 1 {name=l275 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 4968 0 0 {name=l276 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 4998 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4968 0 1 {name=l278 sig_type=std_logic lab=vss}
T {half the PMOS} -60 5018 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4968 0 0 {name=Mq2p1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4938 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 4968 0 0 {name=l280 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 4998 0 1 {name=l281 sig_type=std_logic lab=qc}
C {lab_pin.sym} 440 4968 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {small NAND} 360 5018 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4968 0 0 {name=Mq2p2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4938 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 4968 0 0 {name=l284 sig_type=std_logic lab=modin}
C {lab_pin.sym} 860 4998 0 1 {name=l285 sig_type=std_logic lab=qc}
C {lab_pin.sym} 860 4968 0 1 {name=l286 sig_type=std_logic lab=vdd}
T {small NAND} 780 5018 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4968 0 0 {name=Mq2n1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4938 0 1 {name=l287 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1240 4968 0 0 {name=l288 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 4998 0 1 {name=l289 sig_type=std_logic lab=nq2}
C {lab_pin.sym} 1280 4968 0 1 {name=l290 sig_type=std_logic lab=vss}
T {two in series} 1200 5018 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4968 0 0 {name=Mq2n2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4938 0 1 {name=l291 sig_type=std_logic lab=nq2}
C {lab_pin.sym} 1660 4968 0 0 {name=l292 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1700 4998 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 4968 0 1 {name=l294 sig_type=std_logic lab=vss}
T {two in series} 1620 5018 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4968 0 0 {name=Mq3p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4938 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 4968 0 0 {name=l296 sig_type=std_logic lab=qc}
C {lab_pin.sym} 2120 4998 0 1 {name=l297 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2120 4968 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {no cell before the first} 2040 5018 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5228 0 0 {name=Mq3n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5198 0 1 {name=l299 sig_type=std_logic lab=modout}
C {lab_pin.sym} -20 5228 0 0 {name=l300 sig_type=std_logic lab=qc}
C {lab_pin.sym} 20 5258 0 1 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5228 0 1 {name=l302 sig_type=std_logic lab=vss}
T {half the PMOS} -60 5278 0 0 0.18 0.18 {}
