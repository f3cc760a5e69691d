v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf.sch  CML output buffer with divide-by-two} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=half}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=ib}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=outn}
T {mode decode} -100 40 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 140 0 0 {name=X1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 140 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -40 140 0 0 {name=l2 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 140 0 0 {name=X2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 140 0 1 {name=l3 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 380 140 0 0 {name=l4 sig_type=std_logic lab=half}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 840 140 0 0 {name=X3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 140 0 1 {name=l5 sig_type=std_logic lab=selfull}
C {lab_pin.sym} 780 120 0 0 {name=l6 sig_type=std_logic lab=half}
C {lab_pin.sym} 780 160 0 0 {name=l7 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1260 140 0 0 {name=X4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1320 140 0 1 {name=l8 sig_type=std_logic lab=selhalf}
C {lab_pin.sym} 1200 120 0 0 {name=l9 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1200 160 0 0 {name=l10 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 140 0 0 {name=X5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1720 140 0 1 {name=l11 sig_type=std_logic lab=selfullb}
C {lab_pin.sym} 1640 140 0 0 {name=l12 sig_type=std_logic lab=selfull}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 140 0 0 {name=X6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 140 0 1 {name=l13 sig_type=std_logic lab=selhalfb}
C {lab_pin.sym} 2060 140 0 0 {name=l14 sig_type=std_logic lab=selhalf}
T {tail reference} -100 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mb0 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=Mb1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 400 400 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 430 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {tail gate switches} -100 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mg1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l23 sig_type=std_logic lab=nbf}
C {lab_pin.sym} -20 660 0 0 {name=l24 sig_type=std_logic lab=selfull}
C {lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 660 0 1 {name=l26 sig_type=std_logic lab=vss}
T {gate lines switch, so the tail sources stay at vss} -60 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=Mg2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l27 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 400 660 0 0 {name=l28 sig_type=std_logic lab=selfullb}
C {lab_pin.sym} 440 690 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=Mg3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l31 sig_type=std_logic lab=nbh}
C {lab_pin.sym} 820 660 0 0 {name=l32 sig_type=std_logic lab=selhalf}
C {lab_pin.sym} 860 690 0 1 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 660 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=Mg4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l35 sig_type=std_logic lab=nbh}
C {lab_pin.sym} 1240 660 0 0 {name=l36 sig_type=std_logic lab=selhalfb}
C {lab_pin.sym} 1280 690 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=Mg5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l39 sig_type=std_logic lab=nbe}
C {lab_pin.sym} 1660 660 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 690 0 1 {name=l41 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 660 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=Mg6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l43 sig_type=std_logic lab=nbe}
C {lab_pin.sym} 2080 660 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 690 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 660 0 1 {name=l46 sig_type=std_logic lab=vss}
T {input bias} -100 820 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Mh1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l47 sig_type=std_logic lab=vtop}
C {lab_pin.sym} -20 920 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 890 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 920 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 420 920 0 0 {name=Rb1 w=1u l=8.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l51 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 420 950 0 0 {name=l52 sig_type=std_logic lab=vbi}
T {buffer gates at 0.82 V} 360 970 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 920 0 0 {name=Rb2 w=1u l=2.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 890 0 0 {name=l53 sig_type=std_logic lab=vbi}
C {lab_pin.sym} 840 950 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {sg13g2_pr/rppd.sym} 1260 920 0 0 {name=Rb3 w=1u l=20u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 890 0 0 {name=l55 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1260 950 0 0 {name=l56 sig_type=std_logic lab=vss}
T {clock gates at 0.72 V leave the latch tails 0.1 V} 1200 970 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 920 0 0 {name=Cb1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 890 0 0 {name=l57 sig_type=std_logic lab=vbi}
C {lab_pin.sym} 1680 950 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 920 0 0 {name=Cb2 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 890 0 0 {name=l59 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2100 950 0 0 {name=l60 sig_type=std_logic lab=vss}
T {input coupling} -100 1080 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=Cip w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l61 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1210 0 0 {name=l62 sig_type=std_logic lab=gip}
T {150 fF in series with the gate, about 60 fF on each tank node} -60 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 1180 0 0 {name=Cin w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1150 0 0 {name=l63 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 1210 0 0 {name=l64 sig_type=std_logic lab=gin}
C {sg13g2_pr/rppd.sym} 840 1180 0 0 {name=Rip w=0.5u l=40u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 1150 0 0 {name=l65 sig_type=std_logic lab=gip}
C {lab_pin.sym} 840 1210 0 0 {name=l66 sig_type=std_logic lab=vbi}
C {sg13g2_pr/rppd.sym} 1260 1180 0 0 {name=Rin w=0.5u l=40u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 0 {name=l67 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1260 1210 0 0 {name=l68 sig_type=std_logic lab=vbi}
C {sg13g2_pr/cap_cmim.sym} 1680 1180 0 0 {name=Ccp w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 1150 0 0 {name=l69 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1680 1210 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 2100 1180 0 0 {name=Ccn w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 1150 0 0 {name=l71 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2100 1210 0 0 {name=l72 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=Rcp w=0.5u l=40u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l73 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 1470 0 0 {name=l74 sig_type=std_logic lab=vbc}
C {sg13g2_pr/rppd.sym} 420 1440 0 0 {name=Rcn w=0.5u l=40u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l75 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 420 1470 0 0 {name=l76 sig_type=std_logic lab=vbc}
T {pre-amplifier and rate select} -100 1600 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=Ra1 w=2u l=1.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1730 0 0 {name=l78 sig_type=std_logic lab=ap}
T {280 Ohm} -60 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1700 0 0 {name=Ra2 w=2u l=1.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1730 0 0 {name=l80 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1700 0 0 {name=Ma1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l81 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 1700 0 0 {name=l82 sig_type=std_logic lab=gip}
C {lab_pin.sym} 860 1730 0 1 {name=l83 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 1700 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=Ma2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l85 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1240 1700 0 0 {name=l86 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1280 1730 0 1 {name=l87 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1280 1700 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1700 0 0 {name=Ma3 w=4u l=0.5u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 1 {name=l89 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1660 1700 0 0 {name=l90 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1700 1730 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1700 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1.5 mA} 1620 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1700 0 0 {name=Ma4 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l93 sig_type=std_logic lab=an}
C {lab_pin.sym} 2080 1700 0 0 {name=l94 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 1730 0 1 {name=l95 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2120 1700 0 1 {name=l96 sig_type=std_logic lab=vss}
T {half size keeps the slave load light} 2040 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=Ma5 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l97 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1960 0 0 {name=l98 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 1990 0 1 {name=l99 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 1960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1960 0 0 {name=Ma6 w=4u l=0.5u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1930 0 1 {name=l101 sig_type=std_logic lab=sh}
C {lab_pin.sym} 400 1960 0 0 {name=l102 sig_type=std_logic lab=nbh}
C {lab_pin.sym} 440 1990 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {master latch} -100 2120 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 2220 0 0 {name=Rm1 w=2u l=3.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 2190 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2250 0 0 {name=l106 sig_type=std_logic lab=mp}
T {480 Ohm} -60 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 2220 0 0 {name=Rm2 w=2u l=3.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 2190 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2250 0 0 {name=l108 sig_type=std_logic lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2220 0 0 {name=Mm1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2190 0 1 {name=l109 sig_type=std_logic lab=mn}
C {lab_pin.sym} 820 2220 0 0 {name=l110 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 2250 0 1 {name=l111 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 860 2220 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2220 0 0 {name=Mm2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2190 0 1 {name=l113 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1240 2220 0 0 {name=l114 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 2250 0 1 {name=l115 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1280 2220 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2220 0 0 {name=Mm3 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2190 0 1 {name=l117 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1660 2220 0 0 {name=l118 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1700 2250 0 1 {name=l119 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1700 2220 0 1 {name=l120 sig_type=std_logic lab=vss}
T {full-size latch pair holds the state at ss 125 C} 1620 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2220 0 0 {name=Mm4 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2190 0 1 {name=l121 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2080 2220 0 0 {name=l122 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2120 2250 0 1 {name=l123 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2120 2220 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=Mm5 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l125 sig_type=std_logic lab=cm1}
C {lab_pin.sym} -20 2480 0 0 {name=l126 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 2510 0 1 {name=l127 sig_type=std_logic lab=sm}
C {lab_pin.sym} 20 2480 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2480 0 0 {name=Mm6 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2450 0 1 {name=l129 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 400 2480 0 0 {name=l130 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 440 2510 0 1 {name=l131 sig_type=std_logic lab=sm}
C {lab_pin.sym} 440 2480 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2480 0 0 {name=Mm7 w=4u l=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2450 0 1 {name=l133 sig_type=std_logic lab=sm}
C {lab_pin.sym} 820 2480 0 0 {name=l134 sig_type=std_logic lab=nbh}
C {lab_pin.sym} 860 2510 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2480 0 1 {name=l136 sig_type=std_logic lab=vss}
T {1.2 mA} 780 2530 0 0 0.18 0.18 {}
T {slave latch} -100 2640 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 2740 0 0 {name=Rs1 w=2u l=3.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 2710 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2770 0 0 {name=l138 sig_type=std_logic lab=sp}
C {sg13g2_pr/rppd.sym} 420 2740 0 0 {name=Rs2 w=2u l=3.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 2710 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2770 0 0 {name=l140 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2740 0 0 {name=Ms1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2710 0 1 {name=l141 sig_type=std_logic lab=sp}
C {lab_pin.sym} 820 2740 0 0 {name=l142 sig_type=std_logic lab=mp}
C {lab_pin.sym} 860 2770 0 1 {name=l143 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 860 2740 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2740 0 0 {name=Ms2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2710 0 1 {name=l145 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1240 2740 0 0 {name=l146 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1280 2770 0 1 {name=l147 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1280 2740 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2740 0 0 {name=Ms3 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2710 0 1 {name=l149 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1660 2740 0 0 {name=l150 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1700 2770 0 1 {name=l151 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1700 2740 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2740 0 0 {name=Ms4 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2710 0 1 {name=l153 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2080 2740 0 0 {name=l154 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 2770 0 1 {name=l155 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 2120 2740 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Ms5 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l157 sig_type=std_logic lab=cs1}
C {lab_pin.sym} -20 3000 0 0 {name=l158 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 3030 0 1 {name=l159 sig_type=std_logic lab=ss}
C {lab_pin.sym} 20 3000 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3000 0 0 {name=Ms6 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 1 {name=l161 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 400 3000 0 0 {name=l162 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 3030 0 1 {name=l163 sig_type=std_logic lab=ss}
C {lab_pin.sym} 440 3000 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=Ms7 w=4u l=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 1 {name=l165 sig_type=std_logic lab=ss}
C {lab_pin.sym} 820 3000 0 0 {name=l166 sig_type=std_logic lab=nbh}
C {lab_pin.sym} 860 3030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {output stage} -100 3160 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 3260 0 0 {name=Ro1 w=4u l=3.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 3230 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3290 0 0 {name=l170 sig_type=std_logic lab=outp}
T {240 Ohm beside the 1 kOhm load} -60 3310 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 3260 0 0 {name=Ro2 w=4u l=3.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 3230 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 3290 0 0 {name=l172 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3260 0 0 {name=Mo1 w=10u l=0.13u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3230 0 1 {name=l173 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 3260 0 0 {name=l174 sig_type=std_logic lab=ap}
C {lab_pin.sym} 860 3290 0 1 {name=l175 sig_type=std_logic lab=so1}
C {lab_pin.sym} 860 3260 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3260 0 0 {name=Mo2 w=10u l=0.13u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3230 0 1 {name=l177 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 3260 0 0 {name=l178 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 3290 0 1 {name=l179 sig_type=std_logic lab=so1}
C {lab_pin.sym} 1280 3260 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3260 0 0 {name=Mo3 w=4u l=0.5u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3230 0 1 {name=l181 sig_type=std_logic lab=so1}
C {lab_pin.sym} 1660 3260 0 0 {name=l182 sig_type=std_logic lab=nbe}
C {lab_pin.sym} 1700 3290 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3260 0 1 {name=l184 sig_type=std_logic lab=vss}
T {4 mA} 1620 3310 0 0 0.18 0.18 {}
T {wire loads} -100 3420 0 0 0.35 0.35 {}
C {capa.sym} 0 3520 0 0 {name=Ccw_gip value=1.3f m=1}
C {lab_pin.sym} 0 3490 0 0 {name=l185 sig_type=std_logic lab=gip}
C {lab_pin.sym} 0 3550 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 420 3520 0 0 {name=Ccw_gin value=1.3f m=1}
C {lab_pin.sym} 420 3490 0 0 {name=l187 sig_type=std_logic lab=gin}
C {lab_pin.sym} 420 3550 0 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 840 3520 0 0 {name=Ccw_ckp value=1.6f m=1}
C {lab_pin.sym} 840 3490 0 0 {name=l189 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 840 3550 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3520 0 0 {name=Ccw_ckn value=1.6f m=1}
C {lab_pin.sym} 1260 3490 0 0 {name=l191 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1260 3550 0 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3520 0 0 {name=Ccw_ap value=1.3f m=1}
C {lab_pin.sym} 1680 3490 0 0 {name=l193 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1680 3550 0 0 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3520 0 0 {name=Ccw_an value=1.3f m=1}
C {lab_pin.sym} 2100 3490 0 0 {name=l195 sig_type=std_logic lab=an}
C {lab_pin.sym} 2100 3550 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 0 3780 0 0 {name=Ccw_mp value=1.6f m=1}
C {lab_pin.sym} 0 3750 0 0 {name=l197 sig_type=std_logic lab=mp}
C {lab_pin.sym} 0 3810 0 0 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 420 3780 0 0 {name=Ccw_mn value=1.6f m=1}
C {lab_pin.sym} 420 3750 0 0 {name=l199 sig_type=std_logic lab=mn}
C {lab_pin.sym} 420 3810 0 0 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 840 3780 0 0 {name=Ccw_sp value=1.9f m=1}
C {lab_pin.sym} 840 3750 0 0 {name=l201 sig_type=std_logic lab=sp}
C {lab_pin.sym} 840 3810 0 0 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3780 0 0 {name=Ccw_sn value=1.9f m=1}
C {lab_pin.sym} 1260 3750 0 0 {name=l203 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 3810 0 0 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3780 0 0 {name=Ccw_sa value=1f m=1}
C {lab_pin.sym} 1680 3750 0 0 {name=l205 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1680 3810 0 0 {name=l206 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3780 0 0 {name=Ccw_sh value=1f m=1}
C {lab_pin.sym} 2100 3750 0 0 {name=l207 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2100 3810 0 0 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 0 4040 0 0 {name=Ccw_sm value=1f m=1}
C {lab_pin.sym} 0 4010 0 0 {name=l209 sig_type=std_logic lab=sm}
C {lab_pin.sym} 0 4070 0 0 {name=l210 sig_type=std_logic lab=vss}
C {capa.sym} 420 4040 0 0 {name=Ccw_ss value=1f m=1}
C {lab_pin.sym} 420 4010 0 0 {name=l211 sig_type=std_logic lab=ss}
C {lab_pin.sym} 420 4070 0 0 {name=l212 sig_type=std_logic lab=vss}
C {capa.sym} 840 4040 0 0 {name=Ccw_so1 value=1f m=1}
C {lab_pin.sym} 840 4010 0 0 {name=l213 sig_type=std_logic lab=so1}
C {lab_pin.sym} 840 4070 0 0 {name=l214 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4040 0 0 {name=Ccw_cm1 value=1f m=1}
C {lab_pin.sym} 1260 4010 0 0 {name=l215 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1260 4070 0 0 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4040 0 0 {name=Ccw_cm2 value=1f m=1}
C {lab_pin.sym} 1680 4010 0 0 {name=l217 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1680 4070 0 0 {name=l218 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4040 0 0 {name=Ccw_cs1 value=1f m=1}
C {lab_pin.sym} 2100 4010 0 0 {name=l219 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 2100 4070 0 0 {name=l220 sig_type=std_logic lab=vss}
C {capa.sym} 0 4300 0 0 {name=Ccw_cs2 value=1f m=1}
C {lab_pin.sym} 0 4270 0 0 {name=l221 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 0 4330 0 0 {name=l222 sig_type=std_logic lab=vss}
C {capa.sym} 420 4300 0 0 {name=Ccw_ib value=1.3f m=1}
C {lab_pin.sym} 420 4270 0 0 {name=l223 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 4330 0 0 {name=l224 sig_type=std_logic lab=vss}
C {capa.sym} 840 4300 0 0 {name=Ccw_nbf value=1.3f m=1}
C {lab_pin.sym} 840 4270 0 0 {name=l225 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 840 4330 0 0 {name=l226 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4300 0 0 {name=Ccw_nbh value=1.9f m=1}
C {lab_pin.sym} 1260 4270 0 0 {name=l227 sig_type=std_logic lab=nbh}
C {lab_pin.sym} 1260 4330 0 0 {name=l228 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4300 0 0 {name=Ccw_nbe value=1.3f m=1}
C {lab_pin.sym} 1680 4270 0 0 {name=l229 sig_type=std_logic lab=nbe}
C {lab_pin.sym} 1680 4330 0 0 {name=l230 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4300 0 0 {name=Ccw_vtop value=1f m=1}
C {lab_pin.sym} 2100 4270 0 0 {name=l231 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2100 4330 0 0 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 0 4560 0 0 {name=Ccw_vbi value=1f m=1}
C {lab_pin.sym} 0 4530 0 0 {name=l233 sig_type=std_logic lab=vbi}
C {lab_pin.sym} 0 4590 0 0 {name=l234 sig_type=std_logic lab=vss}
C {capa.sym} 420 4560 0 0 {name=Ccw_vbc value=1f m=1}
C {lab_pin.sym} 420 4530 0 0 {name=l235 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 4590 0 0 {name=l236 sig_type=std_logic lab=vss}
C {capa.sym} 840 4560 0 0 {name=Ccw_enb value=2.5f m=1}
C {lab_pin.sym} 840 4530 0 0 {name=l237 sig_type=std_logic lab=enb}
C {lab_pin.sym} 840 4590 0 0 {name=l238 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4560 0 0 {name=Ccw_halfb value=1.3f m=1}
C {lab_pin.sym} 1260 4530 0 0 {name=l239 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1260 4590 0 0 {name=l240 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4560 0 0 {name=Ccw_selfull value=1.6f m=1}
C {lab_pin.sym} 1680 4530 0 0 {name=l241 sig_type=std_logic lab=selfull}
C {lab_pin.sym} 1680 4590 0 0 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4560 0 0 {name=Ccw_selfullb value=1.3f m=1}
C {lab_pin.sym} 2100 4530 0 0 {name=l243 sig_type=std_logic lab=selfullb}
C {lab_pin.sym} 2100 4590 0 0 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 0 4820 0 0 {name=Ccw_selhalf value=1.6f m=1}
C {lab_pin.sym} 0 4790 0 0 {name=l245 sig_type=std_logic lab=selhalf}
C {lab_pin.sym} 0 4850 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 420 4820 0 0 {name=Ccw_selhalfb value=1.3f m=1}
C {lab_pin.sym} 420 4790 0 0 {name=l247 sig_type=std_logic lab=selhalfb}
C {lab_pin.sym} 420 4850 0 0 {name=l248 sig_type=std_logic lab=vss}
