v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch  Modulus 16 to 31 divider chain} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=p0}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=p1}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=p2}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=p3}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=ib}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=fb}
T {chain} -100 40 0 0 0.35 0.35 {}
C {div23_cml.sym} 0 140 0 0 {name=X1}
C {lab_pin.sym} -80 60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 140 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 180 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -80 220 0 0 {name=l5 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 80 60 0 1 {name=l6 sig_type=std_logic lab=r0}
C {lab_pin.sym} 80 100 0 1 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 140 0 1 {name=l8 sig_type=std_logic lab=fo1}
C {lab_pin.sym} 80 180 0 1 {name=l9 sig_type=std_logic lab=mod0}
C {div23_tspc.sym} 420 140 0 0 {name=X2}
C {lab_pin.sym} 340 80 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 160 0 0 {name=l12 sig_type=std_logic lab=fo1}
C {lab_pin.sym} 340 200 0 0 {name=l13 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 500 80 0 1 {name=l14 sig_type=std_logic lab=r1}
C {lab_pin.sym} 500 120 0 1 {name=l15 sig_type=std_logic lab=fo2}
C {lab_pin.sym} 500 160 0 1 {name=l16 sig_type=std_logic lab=mod1}
C {div23_tspc.sym} 840 140 0 0 {name=X3}
C {lab_pin.sym} 760 80 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 160 0 0 {name=l19 sig_type=std_logic lab=fo2}
C {lab_pin.sym} 760 200 0 0 {name=l20 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 920 80 0 1 {name=l21 sig_type=std_logic lab=r2}
C {lab_pin.sym} 920 120 0 1 {name=l22 sig_type=std_logic lab=fo3}
C {lab_pin.sym} 920 160 0 1 {name=l23 sig_type=std_logic lab=mod2}
C {div23_tspc.sym} 1260 140 0 0 {name=X4}
C {lab_pin.sym} 1180 80 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 120 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 160 0 0 {name=l26 sig_type=std_logic lab=fo3}
C {lab_pin.sym} 1180 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 80 0 1 {name=l28 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1340 120 0 1 {name=l29 sig_type=std_logic lab=fo4}
C {lab_pin.sym} 1340 160 0 1 {name=l30 sig_type=std_logic lab=mod3}
T {cycle mark} -100 300 0 0 0.35 0.35 {}
T {fb rises just after the last cell has taken its swallow decision. The} -100 330 0 0 0.25 0.25 {}
T {retimed word then reaches the cells before the first cell decides again.} -100 352 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 400 0 0 {name=X5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 400 0 1 {name=l31 sig_type=std_logic lab=mark}
C {lab_pin.sym} -40 400 0 0 {name=l32 sig_type=std_logic lab=mod3}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 420 400 0 0 {name=X6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 400 0 1 {name=l33 sig_type=std_logic lab=fb}
C {lab_pin.sym} 380 400 0 0 {name=l34 sig_type=std_logic lab=mark}
T {modulus retiming} -100 560 0 0 0.35 0.35 {}
T {P<3:0> set after fb rises gives the modulus of the cycle from the next rise.} -100 590 0 0 0.25 0.25 {}
T {p0 to p2 are retimed on mark, since their cells decide at that cycle's end.} -100 612 0 0 0.25 0.25 {}
T {p3 goes to the last cell, whose latch takes it while fb is high, so P must} -100 634 0 0 0.25 0.25 {}
T {settle before fb falls (0 to 1.5 ns after fb rises at 4.1 GHz, schematic).} -100 656 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 660 0 0 {name=X7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 90 640 0 1 {name=l35 sig_type=std_logic lab=r0}
C {lab_pin.sym} 90 660 0 1 {name=l36 sig_type=std_logic lab=rn0}
C {lab_pin.sym} -90 640 0 0 {name=l37 sig_type=std_logic lab=mark}
C {lab_pin.sym} -90 660 0 0 {name=l38 sig_type=std_logic lab=p0}
C {lab_pin.sym} -90 680 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 660 0 0 {name=X8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 640 0 1 {name=l40 sig_type=std_logic lab=r1}
C {lab_pin.sym} 510 660 0 1 {name=l41 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 330 640 0 0 {name=l42 sig_type=std_logic lab=mark}
C {lab_pin.sym} 330 660 0 0 {name=l43 sig_type=std_logic lab=p1}
C {lab_pin.sym} 330 680 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 840 660 0 0 {name=X9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 930 640 0 1 {name=l45 sig_type=std_logic lab=r2}
C {lab_pin.sym} 930 660 0 1 {name=l46 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 750 640 0 0 {name=l47 sig_type=std_logic lab=mark}
C {lab_pin.sym} 750 660 0 0 {name=l48 sig_type=std_logic lab=p2}
C {lab_pin.sym} 750 680 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {wire loads} -100 820 0 0 0.35 0.35 {}
C {capa.sym} 0 920 0 0 {name=Ccw_fo1 value=3.4f m=1}
C {lab_pin.sym} 0 890 0 0 {name=l50 sig_type=std_logic lab=fo1}
C {lab_pin.sym} 0 950 0 0 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 420 920 0 0 {name=Ccw_fo2 value=3.4f m=1}
C {lab_pin.sym} 420 890 0 0 {name=l52 sig_type=std_logic lab=fo2}
C {lab_pin.sym} 420 950 0 0 {name=l53 sig_type=std_logic lab=vss}
C {capa.sym} 840 920 0 0 {name=Ccw_fo3 value=3.4f m=1}
C {lab_pin.sym} 840 890 0 0 {name=l54 sig_type=std_logic lab=fo3}
C {lab_pin.sym} 840 950 0 0 {name=l55 sig_type=std_logic lab=vss}
C {capa.sym} 1260 920 0 0 {name=Ccw_fo4 value=1f m=1}
C {lab_pin.sym} 1260 890 0 0 {name=l56 sig_type=std_logic lab=fo4}
C {lab_pin.sym} 1260 950 0 0 {name=l57 sig_type=std_logic lab=vss}
C {capa.sym} 1680 920 0 0 {name=Ccw_mod1 value=2.2f m=1}
C {lab_pin.sym} 1680 890 0 0 {name=l58 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 1680 950 0 0 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 2100 920 0 0 {name=Ccw_mod2 value=2.2f m=1}
C {lab_pin.sym} 2100 890 0 0 {name=l60 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 2100 950 0 0 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 0 1180 0 0 {name=Ccw_mod3 value=2.5f m=1}
C {lab_pin.sym} 0 1150 0 0 {name=l62 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 0 1210 0 0 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 420 1180 0 0 {name=Ccw_mod0 value=1f m=1}
C {lab_pin.sym} 420 1150 0 0 {name=l64 sig_type=std_logic lab=mod0}
C {lab_pin.sym} 420 1210 0 0 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 840 1180 0 0 {name=Ccw_mark value=2.5f m=1}
C {lab_pin.sym} 840 1150 0 0 {name=l66 sig_type=std_logic lab=mark}
C {lab_pin.sym} 840 1210 0 0 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1180 0 0 {name=Ccw_r0 value=1.9f m=1}
C {lab_pin.sym} 1260 1150 0 0 {name=l68 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1260 1210 0 0 {name=l69 sig_type=std_logic lab=vss}
C {capa.sym} 1680 1180 0 0 {name=Ccw_r1 value=1.9f m=1}
C {lab_pin.sym} 1680 1150 0 0 {name=l70 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1680 1210 0 0 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1180 0 0 {name=Ccw_r2 value=1.9f m=1}
C {lab_pin.sym} 2100 1150 0 0 {name=l72 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2100 1210 0 0 {name=l73 sig_type=std_logic lab=vss}
