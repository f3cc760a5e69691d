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
T {takes 50 uA, tails are 6x} -60 190 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=Rb1 w=0.5u l=24u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 110 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 170 0 0 {name=l6 sig_type=std_logic lab=vck}
T {clock bias 0.74 vdd} 360 190 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 140 0 0 {name=Rb2 w=0.5u l=70u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {name=l7 sig_type=std_logic lab=vck}
C {lab_pin.sym} 840 170 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 140 0 0 {name=Cb w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 110 0 0 {name=l9 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1260 170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input coupling} -100 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Ci1 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 430 0 0 {name=l12 sig_type=std_logic lab=ckp}
T {tank common mode is near vdd} -60 450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=Ci2 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=Ri1 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l15 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 840 430 0 0 {name=l16 sig_type=std_logic lab=vck}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=Ri2 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1260 430 0 0 {name=l18 sig_type=std_logic lab=vck}
T {master one, d = not q1} -100 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mm1t w=8u l=0.3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=tm1}
C {lab_pin.sym} -20 660 0 0 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 690 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=Mm1c1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l23 sig_type=std_logic lab=am1}
C {lab_pin.sym} 400 660 0 0 {name=l24 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 690 0 1 {name=l25 sig_type=std_logic lab=tm1}
C {lab_pin.sym} 440 660 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=Mm1c2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l27 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 820 660 0 0 {name=l28 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 690 0 1 {name=l29 sig_type=std_logic lab=tm1}
C {lab_pin.sym} 860 660 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=Mm1d1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l31 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1240 660 0 0 {name=l32 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1280 690 0 1 {name=l33 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1280 660 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=Mm1d2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l35 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1660 660 0 0 {name=l36 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1700 690 0 1 {name=l37 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1700 660 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=Mm1r1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l39 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 2080 660 0 0 {name=l40 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 2120 690 0 1 {name=l41 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 2120 660 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mm1r2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l43 sig_type=std_logic lab=m1p}
C {lab_pin.sym} -20 920 0 0 {name=l44 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 20 950 0 1 {name=l45 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 20 920 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 920 0 0 {name=Rm11 w=1u l=5.1u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 950 0 0 {name=l48 sig_type=std_logic lab=m1p}
C {sg13g2_pr/rppd.sym} 840 920 0 0 {name=Rm12 w=1u l=5.1u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 890 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 950 0 0 {name=l50 sig_type=std_logic lab=m1n}
T {swallow pair, forces d low while q2 and s} -100 1080 0 0 0.35 0.35 {}
T {The pair conducts only while p and modin are both high, two or three} -100 1110 0 0 0.25 0.25 {}
T {input cycles in each divider cycle, so its average current is small.} -100 1132 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=Mwt w=8u l=0.3u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l51 sig_type=std_logic lab=tw}
C {lab_pin.sym} -20 1180 0 0 {name=l52 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1210 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l54 sig_type=std_logic lab=vss}
T {twice the latch current} -60 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1180 0 0 {name=Mwp w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 1 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 1180 0 0 {name=l56 sig_type=std_logic lab=p}
C {lab_pin.sym} 440 1210 0 1 {name=l57 sig_type=std_logic lab=tw}
C {lab_pin.sym} 440 1180 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1180 0 0 {name=Mwm w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1150 0 1 {name=l59 sig_type=std_logic lab=sw}
C {lab_pin.sym} 820 1180 0 0 {name=l60 sig_type=std_logic lab=modin}
C {lab_pin.sym} 860 1210 0 1 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 1180 0 1 {name=l62 sig_type=std_logic lab=vss}
T {modin drives the switch directly for speed} 780 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1180 0 0 {name=Mw1 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1150 0 1 {name=l63 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1240 1180 0 0 {name=l64 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1280 1210 0 1 {name=l65 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1280 1180 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1180 0 0 {name=Mw2 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1150 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1180 0 0 {name=l68 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1700 1210 0 1 {name=l69 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1700 1180 0 1 {name=l70 sig_type=std_logic lab=vss}
T {slave one} -100 1340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=Ms1t w=8u l=0.3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l71 sig_type=std_logic lab=ts1}
C {lab_pin.sym} -20 1440 0 0 {name=l72 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1470 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1440 0 0 {name=Ms1c1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l75 sig_type=std_logic lab=as1}
C {lab_pin.sym} 400 1440 0 0 {name=l76 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 1470 0 1 {name=l77 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 440 1440 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=Ms1c2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 1 {name=l79 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 820 1440 0 0 {name=l80 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 860 1470 0 1 {name=l81 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 860 1440 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1440 0 0 {name=Ms1d1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l83 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1240 1440 0 0 {name=l84 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1280 1470 0 1 {name=l85 sig_type=std_logic lab=as1}
C {lab_pin.sym} 1280 1440 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=Ms1d2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l87 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1660 1440 0 0 {name=l88 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1700 1470 0 1 {name=l89 sig_type=std_logic lab=as1}
C {lab_pin.sym} 1700 1440 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1440 0 0 {name=Ms1r1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l91 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 2080 1440 0 0 {name=l92 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 2120 1470 0 1 {name=l93 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 2120 1440 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Ms1r2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l95 sig_type=std_logic lab=q1p}
C {lab_pin.sym} -20 1700 0 0 {name=l96 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 20 1730 0 1 {name=l97 sig_type=std_logic lab=hs1}
C {lab_pin.sym} 20 1700 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 1700 0 0 {name=Rs11 w=1u l=5.1u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1730 0 0 {name=l100 sig_type=std_logic lab=q1p}
C {sg13g2_pr/rppd.sym} 840 1700 0 0 {name=Rs12 w=1u l=5.1u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 1670 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1730 0 0 {name=l102 sig_type=std_logic lab=q1n}
T {master two, reduced current} -100 1860 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=Mm2t w=8u l=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l103 sig_type=std_logic lab=tm2}
C {lab_pin.sym} -20 1960 0 0 {name=l104 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1990 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1960 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1960 0 0 {name=Mm2c1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1930 0 1 {name=l107 sig_type=std_logic lab=am2}
C {lab_pin.sym} 400 1960 0 0 {name=l108 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 1990 0 1 {name=l109 sig_type=std_logic lab=tm2}
C {lab_pin.sym} 440 1960 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1960 0 0 {name=Mm2c2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1930 0 1 {name=l111 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 820 1960 0 0 {name=l112 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 1990 0 1 {name=l113 sig_type=std_logic lab=tm2}
C {lab_pin.sym} 860 1960 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1960 0 0 {name=Mm2d1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1930 0 1 {name=l115 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1240 1960 0 0 {name=l116 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1280 1990 0 1 {name=l117 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1280 1960 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1960 0 0 {name=Mm2d2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 1 {name=l119 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1660 1960 0 0 {name=l120 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1700 1990 0 1 {name=l121 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1700 1960 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1960 0 0 {name=Mm2r1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1930 0 1 {name=l123 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 2080 1960 0 0 {name=l124 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 2120 1990 0 1 {name=l125 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 2120 1960 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=Mm2r2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l127 sig_type=std_logic lab=m2p}
C {lab_pin.sym} -20 2220 0 0 {name=l128 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 20 2250 0 1 {name=l129 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 20 2220 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 2220 0 0 {name=Rm21 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 2190 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2250 0 0 {name=l132 sig_type=std_logic lab=m2p}
C {sg13g2_pr/rppd.sym} 840 2220 0 0 {name=Rm22 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 2190 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2250 0 0 {name=l134 sig_type=std_logic lab=m2n}
T {slave two, reduced current} -100 2380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=Ms2t w=8u l=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l135 sig_type=std_logic lab=ts2}
C {lab_pin.sym} -20 2480 0 0 {name=l136 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2510 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2480 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2480 0 0 {name=Ms2c1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2450 0 1 {name=l139 sig_type=std_logic lab=as2}
C {lab_pin.sym} 400 2480 0 0 {name=l140 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 2510 0 1 {name=l141 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 440 2480 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2480 0 0 {name=Ms2c2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2450 0 1 {name=l143 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 820 2480 0 0 {name=l144 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 860 2510 0 1 {name=l145 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 860 2480 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2480 0 0 {name=Ms2d1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2450 0 1 {name=l147 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1240 2480 0 0 {name=l148 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1280 2510 0 1 {name=l149 sig_type=std_logic lab=as2}
C {lab_pin.sym} 1280 2480 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2480 0 0 {name=Ms2d2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2450 0 1 {name=l151 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1660 2480 0 0 {name=l152 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1700 2510 0 1 {name=l153 sig_type=std_logic lab=as2}
C {lab_pin.sym} 1700 2480 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2480 0 0 {name=Ms2r1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2450 0 1 {name=l155 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 2080 2480 0 0 {name=l156 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 2120 2510 0 1 {name=l157 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 2120 2480 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2740 0 0 {name=Ms2r2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2710 0 1 {name=l159 sig_type=std_logic lab=q2p}
C {lab_pin.sym} -20 2740 0 0 {name=l160 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 20 2770 0 1 {name=l161 sig_type=std_logic lab=hs2}
C {lab_pin.sym} 20 2740 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 2740 0 0 {name=Rs21 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 2710 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2770 0 0 {name=l164 sig_type=std_logic lab=q2p}
C {sg13g2_pr/rppd.sym} 840 2740 0 0 {name=Rs22 w=1u l=7.7u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 2710 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2770 0 0 {name=l166 sig_type=std_logic lab=q2n}
T {output fo, CML to CMOS} -100 2900 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mot w=8u l=0.3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l167 sig_type=std_logic lab=to}
C {lab_pin.sym} -20 3000 0 0 {name=l168 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3030 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3000 0 0 {name=Moa w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 1 {name=l171 sig_type=std_logic lab=ao}
C {lab_pin.sym} 400 3000 0 0 {name=l172 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 440 3030 0 1 {name=l173 sig_type=std_logic lab=to}
C {lab_pin.sym} 440 3000 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=Mob w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 1 {name=l175 sig_type=std_logic lab=fa}
C {lab_pin.sym} 820 3000 0 0 {name=l176 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 860 3030 0 1 {name=l177 sig_type=std_logic lab=to}
C {lab_pin.sym} 860 3000 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3000 0 0 {name=Moc w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 1 {name=l179 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1240 3000 0 0 {name=l180 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1280 2970 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3000 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3000 0 0 {name=Mod w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3030 0 1 {name=l183 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1660 3000 0 0 {name=l184 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1700 2970 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3000 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=Mo1p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l187 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2080 3000 0 0 {name=l188 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2120 2970 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3000 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3260 0 0 {name=Mo1n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l191 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 3260 0 0 {name=l192 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 3290 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3260 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3260 0 0 {name=Mo2p w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3290 0 1 {name=l195 sig_type=std_logic lab=fo}
C {lab_pin.sym} 400 3260 0 0 {name=l196 sig_type=std_logic lab=fb}
C {lab_pin.sym} 440 3230 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3260 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3260 0 0 {name=Mo2n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3230 0 1 {name=l199 sig_type=std_logic lab=fo}
C {lab_pin.sym} 820 3260 0 0 {name=l200 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 3290 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3260 0 1 {name=l202 sig_type=std_logic lab=vss}
T {output modout, q2 and modin} -100 3420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=Mqt w=8u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l203 sig_type=std_logic lab=tq}
C {lab_pin.sym} -20 3520 0 0 {name=l204 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3550 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3520 0 0 {name=Mqa w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3490 0 1 {name=l207 sig_type=std_logic lab=aq}
C {lab_pin.sym} 400 3520 0 0 {name=l208 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 440 3550 0 1 {name=l209 sig_type=std_logic lab=tq}
C {lab_pin.sym} 440 3520 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3520 0 0 {name=Mqb w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3490 0 1 {name=l211 sig_type=std_logic lab=qa}
C {lab_pin.sym} 820 3520 0 0 {name=l212 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 860 3550 0 1 {name=l213 sig_type=std_logic lab=tq}
C {lab_pin.sym} 860 3520 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3520 0 0 {name=Mqc w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3550 0 1 {name=l215 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1240 3520 0 0 {name=l216 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1280 3490 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3520 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3520 0 0 {name=Mqd w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3550 0 1 {name=l219 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1660 3520 0 0 {name=l220 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1700 3490 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3520 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3520 0 0 {name=Mq1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3550 0 1 {name=l223 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 3520 0 0 {name=l224 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2120 3490 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3520 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3780 0 0 {name=Mq1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 1 {name=l227 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 3780 0 0 {name=l228 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 3810 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3780 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3780 0 0 {name=Mq2p1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3810 0 1 {name=l231 sig_type=std_logic lab=qc}
C {lab_pin.sym} 400 3780 0 0 {name=l232 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 3750 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3780 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3780 0 0 {name=Mq2p2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3810 0 1 {name=l235 sig_type=std_logic lab=qc}
C {lab_pin.sym} 820 3780 0 0 {name=l236 sig_type=std_logic lab=modin}
C {lab_pin.sym} 860 3750 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3780 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3780 0 0 {name=Mq2n1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3750 0 1 {name=l239 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1240 3780 0 0 {name=l240 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 3810 0 1 {name=l241 sig_type=std_logic lab=nq2}
C {lab_pin.sym} 1280 3780 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3780 0 0 {name=Mq2n2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3750 0 1 {name=l243 sig_type=std_logic lab=nq2}
C {lab_pin.sym} 1660 3780 0 0 {name=l244 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1700 3810 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3780 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3780 0 0 {name=Mq3p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3810 0 1 {name=l247 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2080 3780 0 0 {name=l248 sig_type=std_logic lab=qc}
C {lab_pin.sym} 2120 3750 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3780 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4040 0 0 {name=Mq3n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4010 0 1 {name=l251 sig_type=std_logic lab=modout}
C {lab_pin.sym} -20 4040 0 0 {name=l252 sig_type=std_logic lab=qc}
C {lab_pin.sym} 20 4070 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4040 0 1 {name=l254 sig_type=std_logic lab=vss}
T {wire loads} -100 4200 0 0 0.35 0.35 {}
C {capa.sym} 0 4300 0 0 {name=Ccw_ckp value=2.2f m=1}
C {lab_pin.sym} 0 4270 0 0 {name=l255 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 4330 0 0 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 420 4300 0 0 {name=Ccw_ckn value=2.2f m=1}
C {lab_pin.sym} 420 4270 0 0 {name=l257 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 420 4330 0 0 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 840 4300 0 0 {name=Ccw_m1n value=1.6f m=1}
C {lab_pin.sym} 840 4270 0 0 {name=l259 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 840 4330 0 0 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4300 0 0 {name=Ccw_q1n value=2.2f m=1}
C {lab_pin.sym} 1260 4270 0 0 {name=l261 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1260 4330 0 0 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4300 0 0 {name=Ccw_m1p value=1.6f m=1}
C {lab_pin.sym} 1680 4270 0 0 {name=l263 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1680 4330 0 0 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4300 0 0 {name=Ccw_q1p value=2.2f m=1}
C {lab_pin.sym} 2100 4270 0 0 {name=l265 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 2100 4330 0 0 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 0 4560 0 0 {name=Ccw_q2p value=1.9f m=1}
C {lab_pin.sym} 0 4530 0 0 {name=l267 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 0 4590 0 0 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 420 4560 0 0 {name=Ccw_q2n value=1.9f m=1}
C {lab_pin.sym} 420 4530 0 0 {name=l269 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 420 4590 0 0 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 840 4560 0 0 {name=Ccw_m2n value=1.6f m=1}
C {lab_pin.sym} 840 4530 0 0 {name=l271 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 840 4590 0 0 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4560 0 0 {name=Ccw_m2p value=1.6f m=1}
C {lab_pin.sym} 1260 4530 0 0 {name=l273 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1260 4590 0 0 {name=l274 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4560 0 0 {name=Ccw_ao value=1.6f m=1}
C {lab_pin.sym} 1680 4530 0 0 {name=l275 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1680 4590 0 0 {name=l276 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4560 0 0 {name=Ccw_fa value=1.6f m=1}
C {lab_pin.sym} 2100 4530 0 0 {name=l277 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2100 4590 0 0 {name=l278 sig_type=std_logic lab=vss}
C {capa.sym} 0 4820 0 0 {name=Ccw_fb value=1.6f m=1}
C {lab_pin.sym} 0 4790 0 0 {name=l279 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 4850 0 0 {name=l280 sig_type=std_logic lab=vss}
C {capa.sym} 420 4820 0 0 {name=Ccw_aq value=1.6f m=1}
C {lab_pin.sym} 420 4790 0 0 {name=l281 sig_type=std_logic lab=aq}
C {lab_pin.sym} 420 4850 0 0 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 840 4820 0 0 {name=Ccw_qa value=1.6f m=1}
C {lab_pin.sym} 840 4790 0 0 {name=l283 sig_type=std_logic lab=qa}
C {lab_pin.sym} 840 4850 0 0 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4820 0 0 {name=Ccw_qb value=1.6f m=1}
C {lab_pin.sym} 1260 4790 0 0 {name=l285 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 4850 0 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4820 0 0 {name=Ccw_qc value=1.6f m=1}
C {lab_pin.sym} 1680 4790 0 0 {name=l287 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1680 4850 0 0 {name=l288 sig_type=std_logic lab=vss}
