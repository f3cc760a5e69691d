v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch  NMOS cross-coupled LC oscillator core} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=tankn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vtune}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=b0}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=b1}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=b2}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vvar}
C {iopin.sym} -400 0 0 0 {name=p11 lab=en}
T {tail reference} -100 70 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 170 0 0 {name=RC w=1u l=4.6u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 140 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=biasb}
T {1.2 kOhm sets the cascode gate 0.12 V above the mirror gate} -60 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=MCR w=32u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l3 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 400 170 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 200 0 1 {name=l5 sig_type=std_logic lab=biasc}
C {lab_pin.sym} 440 170 0 1 {name=l6 sig_type=std_logic lab=vss}
T {cascode copy} 360 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=MD w=32u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l7 sig_type=std_logic lab=biasc}
C {lab_pin.sym} 820 170 0 0 {name=l8 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 860 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l10 sig_type=std_logic lab=vss}
T {100 uA reference, long for output resistance} 780 220 0 0 0.18 0.18 {}
T {bias filters} -100 330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l11 sig_type=std_logic lab=biasb}
C {lab_pin.sym} -20 430 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 460 0 1 {name=l13 sig_type=std_logic lab=tailf}
C {lab_pin.sym} 20 430 0 1 {name=l14 sig_type=std_logic lab=vss}
T {opens when en is low} -60 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 430 0 0 {name=RF w=0.5u l=96u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 400 0 0 {name=l15 sig_type=std_logic lab=tailf}
C {lab_pin.sym} 420 460 0 0 {name=l16 sig_type=std_logic lab=tailg}
T {50 kOhm} 360 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 430 0 0 {name=CF w=60u l=60u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 400 0 0 {name=l17 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 840 460 0 0 {name=l18 sig_type=std_logic lab=vss}
T {5.4 pF, pole near 600 kHz} 780 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 430 0 0 {name=MO w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 1 {name=l19 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 1240 430 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 460 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 430 0 1 {name=l22 sig_type=std_logic lab=vss}
T {holds the tail off} 1200 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1680 430 0 0 {name=RK w=0.5u l=96u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1680 460 0 0 {name=l24 sig_type=std_logic lab=cascg}
C {sg13g2_pr/cap_cmim.sym} 2100 430 0 0 {name=CK w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 400 0 0 {name=l25 sig_type=std_logic lab=cascg}
C {lab_pin.sym} 2100 460 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1.35 pF} 2040 480 0 0 0.18 0.18 {}
T {cascoded tail} -100 590 0 0 0.35 0.35 {}
T {Cascode the tail, because the amplitude sets the varactor's mean} -100 620 0 0 0.25 0.25 {}
T {capacitance and a plain mirror lets vdd move the frequency about 30 MHz/V.} -100 642 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 690 0 0 {name=MT w=32u l=2u ng=16 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 660 0 1 {name=l27 sig_type=std_logic lab=tailc}
C {lab_pin.sym} -20 690 0 0 {name=l28 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 20 720 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 690 0 1 {name=l30 sig_type=std_logic lab=vss}
T {40 times the reference, 4 mA} -60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 690 0 0 {name=MK w=32u l=0.5u ng=16 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 660 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 690 0 0 {name=l32 sig_type=std_logic lab=cascg}
C {lab_pin.sym} 440 720 0 1 {name=l33 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 440 690 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wide, so the stack fits under a 0.4 V tail node at ss} 360 740 0 0 0.18 0.18 {}
T {enable inverter} -100 850 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 950 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 920 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 950 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {minimum, drives one gate} -60 1000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 950 0 0 {name=MEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 920 0 1 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 950 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 980 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 950 0 1 {name=l42 sig_type=std_logic lab=vss}
T {cross-coupled pair} -100 1110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1210 0 0 {name=M1 w=96u l=0.13u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l43 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 1210 0 0 {name=l44 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 1240 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1210 0 1 {name=l46 sig_type=std_logic lab=vss}
T {start-up gain 2.3 at ss 125 C, band 7} -60 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1210 0 0 {name=M2 w=96u l=0.13u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1180 0 1 {name=l47 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 400 1210 0 0 {name=l48 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 440 1240 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1210 0 1 {name=l50 sig_type=std_logic lab=vss}
T {fixed tank capacitance} -100 1370 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1470 0 0 {name=CT w=15.85u l=15.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1440 0 0 {name=l51 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 1500 0 0 {name=l52 sig_type=std_logic lab=tankn}
T {0.38 pF differential, sets the band centre} -60 1520 0 0 0.18 0.18 {}
T {varactor} -100 1630 0 0 0.35 0.35 {}
T {The inversion threshold puts the steep part of the C-V near Vtune 0.25 V} -100 1660 0 0 0.25 0.25 {}
T {with the gate at vvar. Each varactor spans the two tank sides, so the whole} -100 1682 0 0 0.25 0.25 {}
T {differential swing spreads its C-V over the 0.3 to 0.9 V window.} -100 1704 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1730 0 0 {name=CGP w=21.6u l=21.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1700 0 0 {name=l53 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 1760 0 0 {name=l54 sig_type=std_logic lab=gatep}
T {0.7 pF, five times the varactor maximum} -60 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 1730 0 0 {name=CGN w=21.6u l=21.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1700 0 0 {name=l55 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 420 1760 0 0 {name=l56 sig_type=std_logic lab=gaten}
C {sg13g2_pr/cap_cmim.sym} 840 1730 0 0 {name=CCP w=21.6u l=21.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1700 0 0 {name=l57 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 840 1760 0 0 {name=l58 sig_type=std_logic lab=chanp}
C {sg13g2_pr/cap_cmim.sym} 1260 1730 0 0 {name=CCN w=21.6u l=21.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1700 0 0 {name=l59 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1260 1760 0 0 {name=l60 sig_type=std_logic lab=chann}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1680 1730 0 0 {name=MVP w=18u l=0.5u ng=9 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1700 0 1 {name=l61 sig_type=std_logic lab=chann}
C {lab_pin.sym} 1660 1730 0 0 {name=l62 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1700 1760 0 1 {name=l63 sig_type=std_logic lab=chann}
C {lab_pin.sym} 1700 1730 0 1 {name=l64 sig_type=std_logic lab=vss}
T {184 to 231 MHz/V band average at tt} 1620 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 1730 0 0 {name=MVN w=18u l=0.5u ng=9 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1700 0 1 {name=l65 sig_type=std_logic lab=chanp}
C {lab_pin.sym} 2080 1730 0 0 {name=l66 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2120 1760 0 1 {name=l67 sig_type=std_logic lab=chanp}
C {lab_pin.sym} 2120 1730 0 1 {name=l68 sig_type=std_logic lab=vss}
T {varactor bias} -100 1890 0 0 0.35 0.35 {}
T {Gates and channels use equal resistors, so both see the tank common mode through equal paths.} -100 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1990 0 0 {name=RGP w=1u l=30.4u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1960 0 0 {name=l69 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 0 2020 0 0 {name=l70 sig_type=std_logic lab=vvarg}
T {8 kOhm, port pole 20 MHz or more at ss 125 C} -60 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1990 0 0 {name=RGN w=1u l=30.4u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1960 0 0 {name=l71 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 420 2020 0 0 {name=l72 sig_type=std_logic lab=vvarg}
C {sg13g2_pr/rppd.sym} 840 1990 0 0 {name=RCP w=1u l=30.4u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 1960 0 0 {name=l73 sig_type=std_logic lab=chanp}
C {lab_pin.sym} 840 2020 0 0 {name=l74 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1260 1990 0 0 {name=RCN w=1u l=30.4u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 1960 0 0 {name=l75 sig_type=std_logic lab=chann}
C {lab_pin.sym} 1260 2020 0 0 {name=l76 sig_type=std_logic lab=vtune}
T {gate bias replica} 2500 1630 0 0 0.35 0.35 {}
T {The gates see the same source impedance at 10 MHz as the channels see in the filter, so tank} 2500 1660 0 0 0.25 0.25 {}
T {common-mode ripple moves both varactor terminals alike and leaves the control voltage still.} 2500 1682 0 0 0.25 0.25 {}
T {Any change to R, C2, R3 or C3 of the loop filter must be copied here.} 2500 1704 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 1790 0 0 {name=RGF w=0.5u l=190u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2600 1760 0 0 {name=l219 sig_type=std_logic lab=vvarf}
C {lab_pin.sym} 2600 1820 0 0 {name=l220 sig_type=std_logic lab=vvarg}
T {100 kOhm, DC feed only} 2540 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3020 1790 0 0 {name=CRT w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3020 1760 0 0 {name=l221 sig_type=std_logic lab=vvarg}
C {lab_pin.sym} 3020 1820 0 0 {name=l222 sig_type=std_logic lab=vss}
T {copy of C3, 2 pF} 2960 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3440 1790 0 0 {name=RRT w=2u l=23u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 3440 1760 0 0 {name=l223 sig_type=std_logic lab=vvarg}
C {lab_pin.sym} 3440 1820 0 0 {name=l224 sig_type=std_logic lab=rept}
T {copy of R3, 3 kOhm} 3380 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3860 1790 0 0 {name=CRS w=58u l=58u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3860 1760 0 0 {name=l225 sig_type=std_logic lab=rept}
C {lab_pin.sym} 3860 1820 0 0 {name=l226 sig_type=std_logic lab=vss}
T {copy of C2, 5 pF} 3800 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4280 1790 0 0 {name=RRZ w=2u l=30u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 4280 1760 0 0 {name=l227 sig_type=std_logic lab=rept}
C {lab_pin.sym} 4280 1820 0 0 {name=l228 sig_type=std_logic lab=repz}
T {copy of R, 3.9 kOhm} 4220 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4700 1790 0 0 {name=CRZ w=58u l=58u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4700 1760 0 0 {name=l229 sig_type=std_logic lab=repz}
C {lab_pin.sym} 4700 1820 0 0 {name=l230 sig_type=std_logic lab=vss}
T {20 pF in place of 220 pF} 4640 1840 0 0 0.18 0.18 {}
T {CRZ stands in for the 220 pF of C1 and keeps the replica within 4 % of the filter from 10 to 40 MHz.} 2500 1900 0 0 0.25 0.25 {}
T {vvar local filter} -100 2150 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 2250 0 0 {name=RVV w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l77 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 0 2280 0 0 {name=l78 sig_type=std_logic lab=vvarf}
T {keeps tank ripple off the bias line} -60 2300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2250 0 0 {name=CVV w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 2220 0 0 {name=l79 sig_type=std_logic lab=vvarf}
C {lab_pin.sym} 420 2280 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bank bit 0} -100 2410 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 2510 0 0 {name=C0P w=6.27u l=6.27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2480 0 0 {name=l81 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 2540 0 0 {name=l82 sig_type=std_logic lab=s0p}
T {59 fF LSB} -60 2560 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2510 0 0 {name=C0N w=6.27u l=6.27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 2480 0 0 {name=l83 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 420 2540 0 0 {name=l84 sig_type=std_logic lab=s0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2510 0 0 {name=M0 w=18u l=0.13u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2480 0 1 {name=l85 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 820 2510 0 0 {name=l86 sig_type=std_logic lab=b0}
C {lab_pin.sym} 860 2540 0 1 {name=l87 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 860 2510 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Q near 40 when on} 780 2560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 2510 0 0 {name=R0P w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 2480 0 0 {name=l89 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1260 2540 0 0 {name=l90 sig_type=std_logic lab=k0}
C {sg13g2_pr/rppd.sym} 1680 2510 0 0 {name=R0N w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1680 2480 0 0 {name=l91 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1680 2540 0 0 {name=l92 sig_type=std_logic lab=k0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2510 0 0 {name=K0P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2480 0 1 {name=l93 sig_type=std_logic lab=k0}
C {lab_pin.sym} 2080 2510 0 0 {name=l94 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 2120 2540 0 1 {name=l95 sig_type=std_logic lab=vvarf}
C {lab_pin.sym} 2120 2510 0 1 {name=l96 sig_type=std_logic lab=vss}
T {off bias from vvar} 2040 2560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2770 0 0 {name=K0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2740 0 1 {name=l97 sig_type=std_logic lab=k0}
C {lab_pin.sym} -20 2770 0 0 {name=l98 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 2800 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2770 0 1 {name=l100 sig_type=std_logic lab=vss}
T {grounds the switch nodes when on} -60 2820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2770 0 0 {name=I0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2800 0 1 {name=l101 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 400 2770 0 0 {name=l102 sig_type=std_logic lab=b0}
C {lab_pin.sym} 440 2740 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2770 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2770 0 0 {name=I0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2740 0 1 {name=l105 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 820 2770 0 0 {name=l106 sig_type=std_logic lab=b0}
C {lab_pin.sym} 860 2800 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2770 0 1 {name=l108 sig_type=std_logic lab=vss}
T {bank bit 1} -100 2930 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 3030 0 0 {name=C1P w=6.27u l=6.27u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3000 0 0 {name=l109 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 3060 0 0 {name=l110 sig_type=std_logic lab=s1p}
C {sg13g2_pr/cap_cmim.sym} 420 3030 0 0 {name=C1N w=6.27u l=6.27u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 3000 0 0 {name=l111 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 420 3060 0 0 {name=l112 sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3030 0 0 {name=M1S w=36u l=0.13u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3000 0 1 {name=l113 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 820 3030 0 0 {name=l114 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 3060 0 1 {name=l115 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 860 3030 0 1 {name=l116 sig_type=std_logic lab=vss}
T {scaled with the capacitor} 780 3080 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 3030 0 0 {name=R1P w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 3000 0 0 {name=l117 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1260 3060 0 0 {name=l118 sig_type=std_logic lab=k1}
C {sg13g2_pr/rppd.sym} 1680 3030 0 0 {name=R1N w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1680 3000 0 0 {name=l119 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1680 3060 0 0 {name=l120 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3030 0 0 {name=K1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3000 0 1 {name=l121 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2080 3030 0 0 {name=l122 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2120 3060 0 1 {name=l123 sig_type=std_logic lab=vvarf}
C {lab_pin.sym} 2120 3030 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3290 0 0 {name=K1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3260 0 1 {name=l125 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 3290 0 0 {name=l126 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 3320 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3290 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3290 0 0 {name=I1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3320 0 1 {name=l129 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 400 3290 0 0 {name=l130 sig_type=std_logic lab=b1}
C {lab_pin.sym} 440 3260 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3290 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3290 0 0 {name=I1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3260 0 1 {name=l133 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 820 3290 0 0 {name=l134 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 3320 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3290 0 1 {name=l136 sig_type=std_logic lab=vss}
T {bank bit 2} -100 3450 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 3550 0 0 {name=C2P w=6.27u l=6.27u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3520 0 0 {name=l137 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 3580 0 0 {name=l138 sig_type=std_logic lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 420 3550 0 0 {name=C2N w=6.27u l=6.27u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 3520 0 0 {name=l139 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 420 3580 0 0 {name=l140 sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3550 0 0 {name=M2S w=72u l=0.13u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3520 0 1 {name=l141 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 820 3550 0 0 {name=l142 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 3580 0 1 {name=l143 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 860 3550 0 1 {name=l144 sig_type=std_logic lab=vss}
T {scaled with the capacitor} 780 3600 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 3550 0 0 {name=R2P w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 3520 0 0 {name=l145 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1260 3580 0 0 {name=l146 sig_type=std_logic lab=k2}
C {sg13g2_pr/rppd.sym} 1680 3550 0 0 {name=R2N w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1680 3520 0 0 {name=l147 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1680 3580 0 0 {name=l148 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3550 0 0 {name=K2P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3520 0 1 {name=l149 sig_type=std_logic lab=k2}
C {lab_pin.sym} 2080 3550 0 0 {name=l150 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 2120 3580 0 1 {name=l151 sig_type=std_logic lab=vvarf}
C {lab_pin.sym} 2120 3550 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3810 0 0 {name=K2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3780 0 1 {name=l153 sig_type=std_logic lab=k2}
C {lab_pin.sym} -20 3810 0 0 {name=l154 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 3840 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3810 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3810 0 0 {name=I2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3840 0 1 {name=l157 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 400 3810 0 0 {name=l158 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 3780 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3810 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3810 0 0 {name=I2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3780 0 1 {name=l161 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 820 3810 0 0 {name=l162 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 3840 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3810 0 1 {name=l164 sig_type=std_logic lab=vss}
T {wire loads} -100 3970 0 0 0.35 0.35 {}
C {capa.sym} 0 4070 0 0 {name=Ccw_tankp value=20f m=1}
C {lab_pin.sym} 0 4040 0 0 {name=l165 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 4100 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 420 4070 0 0 {name=Ccw_tankn value=20f m=1}
C {lab_pin.sym} 420 4040 0 0 {name=l167 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 420 4100 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 840 4070 0 0 {name=Ccw_tailf value=1f m=1}
C {lab_pin.sym} 840 4040 0 0 {name=l169 sig_type=std_logic lab=tailf}
C {lab_pin.sym} 840 4100 0 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4070 0 0 {name=Ccw_biasb value=1.3f m=1}
C {lab_pin.sym} 1260 4040 0 0 {name=l171 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 1260 4100 0 0 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4070 0 0 {name=Ccw_biasc value=1f m=1}
C {lab_pin.sym} 1680 4040 0 0 {name=l173 sig_type=std_logic lab=biasc}
C {lab_pin.sym} 1680 4100 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4070 0 0 {name=Ccw_cascg value=1.3f m=1}
C {lab_pin.sym} 2100 4040 0 0 {name=l175 sig_type=std_logic lab=cascg}
C {lab_pin.sym} 2100 4100 0 0 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 0 4330 0 0 {name=Ccw_tailc value=1f m=1}
C {lab_pin.sym} 0 4300 0 0 {name=l177 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 0 4360 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 420 4330 0 0 {name=Ccw_tailg value=1.3f m=1}
C {lab_pin.sym} 420 4300 0 0 {name=l179 sig_type=std_logic lab=tailg}
C {lab_pin.sym} 420 4360 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 840 4330 0 0 {name=Ccw_tail value=1f m=1}
C {lab_pin.sym} 840 4300 0 0 {name=l181 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 4360 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4330 0 0 {name=Ccw_enb value=1.3f m=1}
C {lab_pin.sym} 1260 4300 0 0 {name=l183 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 4360 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4330 0 0 {name=Ccw_gatep value=1.3f m=1}
C {lab_pin.sym} 1680 4300 0 0 {name=l185 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1680 4360 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4330 0 0 {name=Ccw_gaten value=1.3f m=1}
C {lab_pin.sym} 2100 4300 0 0 {name=l187 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2100 4360 0 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 0 4590 0 0 {name=Ccw_chanp value=1f m=1}
C {lab_pin.sym} 0 4560 0 0 {name=l189 sig_type=std_logic lab=chanp}
C {lab_pin.sym} 0 4620 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 420 4590 0 0 {name=Ccw_chann value=1f m=1}
C {lab_pin.sym} 420 4560 0 0 {name=l191 sig_type=std_logic lab=chann}
C {lab_pin.sym} 420 4620 0 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 840 4590 0 0 {name=Ccw_vvarf value=1f m=1}
C {lab_pin.sym} 840 4560 0 0 {name=l193 sig_type=std_logic lab=vvarf}
C {lab_pin.sym} 840 4620 0 0 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4590 0 0 {name=Ccw_s0p value=1f m=1}
C {lab_pin.sym} 1260 4560 0 0 {name=l195 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1260 4620 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4590 0 0 {name=Ccw_s0n value=1f m=1}
C {lab_pin.sym} 1680 4560 0 0 {name=l197 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1680 4620 0 0 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4590 0 0 {name=Ccw_s1p value=1f m=1}
C {lab_pin.sym} 2100 4560 0 0 {name=l199 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2100 4620 0 0 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 0 4850 0 0 {name=Ccw_s1n value=1f m=1}
C {lab_pin.sym} 0 4820 0 0 {name=l201 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 0 4880 0 0 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 420 4850 0 0 {name=Ccw_s2p value=1f m=1}
C {lab_pin.sym} 420 4820 0 0 {name=l203 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 420 4880 0 0 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 840 4850 0 0 {name=Ccw_s2n value=1f m=1}
C {lab_pin.sym} 840 4820 0 0 {name=l205 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 840 4880 0 0 {name=l206 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4850 0 0 {name=Ccw_k0 value=1f m=1}
C {lab_pin.sym} 1260 4820 0 0 {name=l207 sig_type=std_logic lab=k0}
C {lab_pin.sym} 1260 4880 0 0 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4850 0 0 {name=Ccw_k1 value=1f m=1}
C {lab_pin.sym} 1680 4820 0 0 {name=l209 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1680 4880 0 0 {name=l210 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4850 0 0 {name=Ccw_k2 value=1f m=1}
C {lab_pin.sym} 2100 4820 0 0 {name=l211 sig_type=std_logic lab=k2}
C {lab_pin.sym} 2100 4880 0 0 {name=l212 sig_type=std_logic lab=vss}
C {capa.sym} 0 5110 0 0 {name=Ccw_b0n value=1.3f m=1}
C {lab_pin.sym} 0 5080 0 0 {name=l213 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 0 5140 0 0 {name=l214 sig_type=std_logic lab=vss}
C {capa.sym} 420 5110 0 0 {name=Ccw_b1n value=1.3f m=1}
C {lab_pin.sym} 420 5080 0 0 {name=l215 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 420 5140 0 0 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} 840 5110 0 0 {name=Ccw_b2n value=1.3f m=1}
C {lab_pin.sym} 840 5080 0 0 {name=l217 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 840 5140 0 0 {name=l218 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5110 0 0 {name=Ccw_vvarg value=1f m=1}
C {lab_pin.sym} 1260 5080 0 0 {name=l231 sig_type=std_logic lab=vvarg}
C {lab_pin.sym} 1260 5140 0 0 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 1680 5110 0 0 {name=Ccw_rept value=1f m=1}
C {lab_pin.sym} 1680 5080 0 0 {name=l233 sig_type=std_logic lab=rept}
C {lab_pin.sym} 1680 5140 0 0 {name=l234 sig_type=std_logic lab=vss}
C {capa.sym} 2100 5110 0 0 {name=Ccw_repz value=1f m=1}
C {lab_pin.sym} 2100 5080 0 0 {name=l235 sig_type=std_logic lab=repz}
C {lab_pin.sym} 2100 5140 0 0 {name=l236 sig_type=std_logic lab=vss}
