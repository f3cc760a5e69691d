v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf.sch  third-order passive loop filter with force switch} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vtune}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=force}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=forceb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vmid}
T {zero and integrating capacitor} -100 40 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=R w=2u l=30u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 170 0 0 {name=l2 sig_type=std_logic lab=zero}
T {3.9 kOhm} -60 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 140 0 0 {name=C1 w=70u l=70u m=30 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 110 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 420 170 0 0 {name=l4 sig_type=std_logic lab=vss}
T {220 pF, zero at 185 kHz; a lower zero would lengthen the settling tail} 360 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 140 0 0 {name=C2 w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 840 170 0 0 {name=l6 sig_type=std_logic lab=vss}
T {5 pF, pole near 8 MHz with R; smaller C2 buys peaking margin with the vco load on vtune} 780 190 0 0 0.18 0.18 {}
T {third pole} -100 300 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 w=2u l=23u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 430 0 0 {name=l8 sig_type=std_logic lab=vtune}
T {3 kOhm, third pole near 14 MHz with C3 and the varactor port's 1.6 pF through 4 kOhm} -60 450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=C3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l9 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 430 0 0 {name=l10 sig_type=std_logic lab=vss}
T {2 pF, the port adds 1.6 pF through 4 kOhm; ref_spur -61 dBc at tt against -55 design} 360 450 0 0 0.18 0.18 {}
T {force switches} -100 560 0 0 0.35 0.35 {}
T {C1 is forced at its own plate as well, because charging it through R alone would take 4 us.} -100 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Nzero w=30u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l11 sig_type=std_logic lab=zero}
C {lab_pin.sym} -20 660 0 0 {name=l12 sig_type=std_logic lab=force}
C {lab_pin.sym} 20 690 0 1 {name=l13 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 660 0 1 {name=l14 sig_type=std_logic lab=vss}
T {220 pF in 1 us from a 500 Ohm source} -60 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=Pzero w=60u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l15 sig_type=std_logic lab=zero}
C {lab_pin.sym} 400 660 0 0 {name=l16 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 440 630 0 1 {name=l17 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 440 660 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=Nin w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 660 0 0 {name=l20 sig_type=std_logic lab=force}
C {lab_pin.sym} 860 690 0 1 {name=l21 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 860 660 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=Pin w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 1240 660 0 0 {name=l24 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 1280 630 0 1 {name=l25 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1280 660 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=Ntune w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l27 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1660 660 0 0 {name=l28 sig_type=std_logic lab=force}
C {lab_pin.sym} 1700 690 0 1 {name=l29 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1700 660 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=Ptune w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l31 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2080 660 0 0 {name=l32 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 2120 630 0 1 {name=l33 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2120 660 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {wire loads} -100 920 0 0 0.35 0.35 {}
C {capa.sym} 0 1020 0 0 {name=Ccw_zero value=1f m=1}
C {lab_pin.sym} 0 990 0 0 {name=l35 sig_type=std_logic lab=zero}
C {lab_pin.sym} 0 1050 0 0 {name=l36 sig_type=std_logic lab=vss}
