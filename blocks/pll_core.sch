v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_core.sch  bias, phase detector, pump, filter and control buffers} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=fast}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=force}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=bleed}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=cp_en}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=rstn}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=half}
C {iopin.sym} -400 0 0 0 {name=p11 lab=b0}
C {iopin.sym} -400 30 0 0 {name=p12 lab=b1}
C {iopin.sym} -400 60 0 0 {name=p13 lab=b2}
C {iopin.sym} -400 90 0 0 {name=p14 lab=t0}
C {iopin.sym} -400 120 0 0 {name=p15 lab=t1}
C {iopin.sym} -400 150 0 0 {name=p16 lab=t2}
C {iopin.sym} -400 180 0 0 {name=p17 lab=t3}
C {iopin.sym} -400 210 0 0 {name=p18 lab=t4}
C {iopin.sym} -400 240 0 0 {name=p19 lab=p0}
C {iopin.sym} -400 270 0 0 {name=p20 lab=p1}
C {iopin.sym} -400 300 0 0 {name=p21 lab=p2}
C {iopin.sym} -400 330 0 0 {name=p22 lab=p3}
C {iopin.sym} -400 360 0 0 {name=p23 lab=fb}
C {iopin.sym} -400 390 0 0 {name=p24 lab=sign}
C {iopin.sym} -400 420 0 0 {name=p25 lab=en_i}
C {iopin.sym} -400 450 0 0 {name=p26 lab=half_i}
C {iopin.sym} -400 480 0 0 {name=p27 lab=b0_i}
C {iopin.sym} -400 510 0 0 {name=p28 lab=b1_i}
C {iopin.sym} -400 540 0 0 {name=p29 lab=b2_i}
C {iopin.sym} -400 570 0 0 {name=p30 lab=p0_i}
C {iopin.sym} -400 600 0 0 {name=p31 lab=p1_i}
C {iopin.sym} -400 630 0 0 {name=p32 lab=p2_i}
C {iopin.sym} -400 660 0 0 {name=p33 lab=p3_i}
C {iopin.sym} -400 690 0 0 {name=p34 lab=fb_i}
C {iopin.sym} -400 720 0 0 {name=p35 lab=ivco}
C {iopin.sym} -400 750 0 0 {name=p36 lab=idiv}
C {iopin.sym} -400 780 0 0 {name=p37 lab=iobuf}
C {iopin.sym} -400 810 0 0 {name=p38 lab=vvar}
C {iopin.sym} -400 840 0 0 {name=p39 lab=vtune}
T {control input buffers} -100 910 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1010 0 0 {name=Xbuf_en VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 1010 0 1 {name=l1 sig_type=std_logic lab=en_i}
C {lab_pin.sym} -40 1010 0 0 {name=l2 sig_type=std_logic lab=en}
T {every logic signal reaches the blocks through a kit cell} -60 1060 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 1010 0 0 {name=Xbuf_fast VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1010 0 1 {name=l3 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} 380 1010 0 0 {name=l4 sig_type=std_logic lab=fast}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 1010 0 0 {name=Xbuf_force VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 1010 0 1 {name=l5 sig_type=std_logic lab=force_i}
C {lab_pin.sym} 800 1010 0 0 {name=l6 sig_type=std_logic lab=force}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 1010 0 0 {name=Xinv_force VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1300 1010 0 1 {name=l7 sig_type=std_logic lab=forceb_i}
C {lab_pin.sym} 1220 1010 0 0 {name=l8 sig_type=std_logic lab=force_i}
T {complement for the filter switch} 1200 1060 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1680 1010 0 0 {name=Xbuf_bleed VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1720 1010 0 1 {name=l9 sig_type=std_logic lab=bleed_i}
C {lab_pin.sym} 1640 1010 0 0 {name=l10 sig_type=std_logic lab=bleed}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2100 1010 0 0 {name=Xbuf_cpen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 1010 0 1 {name=l11 sig_type=std_logic lab=cp_en_i}
C {lab_pin.sym} 2060 1010 0 0 {name=l12 sig_type=std_logic lab=cp_en}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1270 0 0 {name=Xbuf_rstn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 1270 0 1 {name=l13 sig_type=std_logic lab=rstn_i}
C {lab_pin.sym} -40 1270 0 0 {name=l14 sig_type=std_logic lab=rstn}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 1270 0 0 {name=Xbuf_half VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1270 0 1 {name=l15 sig_type=std_logic lab=half_i}
C {lab_pin.sym} 380 1270 0 0 {name=l16 sig_type=std_logic lab=half}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 1270 0 0 {name=Xbuf_b0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 1270 0 1 {name=l17 sig_type=std_logic lab=b0_i}
C {lab_pin.sym} 800 1270 0 0 {name=l18 sig_type=std_logic lab=b0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1260 1270 0 0 {name=Xbuf_b1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1300 1270 0 1 {name=l19 sig_type=std_logic lab=b1_i}
C {lab_pin.sym} 1220 1270 0 0 {name=l20 sig_type=std_logic lab=b1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1680 1270 0 0 {name=Xbuf_b2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1720 1270 0 1 {name=l21 sig_type=std_logic lab=b2_i}
C {lab_pin.sym} 1640 1270 0 0 {name=l22 sig_type=std_logic lab=b2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2100 1270 0 0 {name=Xbuf_t0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 1270 0 1 {name=l23 sig_type=std_logic lab=t0_i}
C {lab_pin.sym} 2060 1270 0 0 {name=l24 sig_type=std_logic lab=t0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1530 0 0 {name=Xbuf_t1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 1530 0 1 {name=l25 sig_type=std_logic lab=t1_i}
C {lab_pin.sym} -40 1530 0 0 {name=l26 sig_type=std_logic lab=t1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 1530 0 0 {name=Xbuf_t2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1530 0 1 {name=l27 sig_type=std_logic lab=t2_i}
C {lab_pin.sym} 380 1530 0 0 {name=l28 sig_type=std_logic lab=t2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 1530 0 0 {name=Xbuf_t3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 1530 0 1 {name=l29 sig_type=std_logic lab=t3_i}
C {lab_pin.sym} 800 1530 0 0 {name=l30 sig_type=std_logic lab=t3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1260 1530 0 0 {name=Xbuf_t4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1300 1530 0 1 {name=l31 sig_type=std_logic lab=t4_i}
C {lab_pin.sym} 1220 1530 0 0 {name=l32 sig_type=std_logic lab=t4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1680 1530 0 0 {name=Xbuf_p0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1720 1530 0 1 {name=l33 sig_type=std_logic lab=p0_i}
C {lab_pin.sym} 1640 1530 0 0 {name=l34 sig_type=std_logic lab=p0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2100 1530 0 0 {name=Xbuf_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 1530 0 1 {name=l35 sig_type=std_logic lab=p1_i}
C {lab_pin.sym} 2060 1530 0 0 {name=l36 sig_type=std_logic lab=p1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1790 0 0 {name=Xbuf_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 1790 0 1 {name=l37 sig_type=std_logic lab=p2_i}
C {lab_pin.sym} -40 1790 0 0 {name=l38 sig_type=std_logic lab=p2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 1790 0 0 {name=Xbuf_p3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1790 0 1 {name=l39 sig_type=std_logic lab=p3_i}
C {lab_pin.sym} 380 1790 0 0 {name=l40 sig_type=std_logic lab=p3}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 840 1790 0 0 {name=Xbuf_ref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 1790 0 1 {name=l41 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 800 1790 0 0 {name=l42 sig_type=std_logic lab=ref}
T {reference receiver with real edges} 780 1840 0 0 0.18 0.18 {}
T {bias} -100 1950 0 0 0.35 0.35 {}
C {bias.sym} 0 2050 0 0 {name=Xbias}
C {lab_pin.sym} -80 1970 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 2010 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 2050 0 0 {name=l45 sig_type=std_logic lab=en_i}
C {lab_pin.sym} -80 2090 0 0 {name=l46 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -80 2130 0 0 {name=l47 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 80 1970 0 1 {name=l48 sig_type=std_logic lab=ivco}
C {lab_pin.sym} 80 2010 0 1 {name=l49 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 80 2050 0 1 {name=l50 sig_type=std_logic lab=iobuf}
C {lab_pin.sym} 80 2090 0 1 {name=l51 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 80 2130 0 1 {name=l52 sig_type=std_logic lab=vvar}
T {phase detector, pump and filter} -100 2210 0 0 0.35 0.35 {}
C {pfd.sym} 0 2310 0 0 {name=Xpfd}
C {lab_pin.sym} -80 2230 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 2270 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 2310 0 0 {name=l55 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} -80 2350 0 0 {name=l56 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} -80 2390 0 0 {name=l57 sig_type=std_logic lab=pfd_rstn}
C {lab_pin.sym} 80 2230 0 1 {name=l58 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 2270 0 1 {name=l59 sig_type=std_logic lab=upb}
C {lab_pin.sym} 80 2310 0 1 {name=l60 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 2350 0 1 {name=l61 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 80 2390 0 1 {name=l62 sig_type=std_logic lab=sign_i}
C {cp.sym} 420 2310 0 0 {name=Xcp}
C {lab_pin.sym} 340 2170 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2210 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2250 0 0 {name=l65 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 2290 0 0 {name=l66 sig_type=std_logic lab=upb}
C {lab_pin.sym} 340 2330 0 0 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 2370 0 0 {name=l68 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 340 2410 0 0 {name=l69 sig_type=std_logic lab=t0_i}
C {lab_pin.sym} 340 2450 0 0 {name=l70 sig_type=std_logic lab=t1_i}
C {lab_pin.sym} 500 2170 0 1 {name=l71 sig_type=std_logic lab=t2_i}
C {lab_pin.sym} 500 2210 0 1 {name=l72 sig_type=std_logic lab=t3_i}
C {lab_pin.sym} 500 2250 0 1 {name=l73 sig_type=std_logic lab=t4_i}
C {lab_pin.sym} 500 2290 0 1 {name=l74 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 500 2330 0 1 {name=l75 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 500 2370 0 1 {name=l76 sig_type=std_logic lab=pump_bleed}
C {lab_pin.sym} 500 2410 0 1 {name=l77 sig_type=std_logic lab=cpout}
C {lf.sym} 840 2310 0 0 {name=Xlf}
C {lab_pin.sym} 760 2250 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 2290 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2330 0 0 {name=l80 sig_type=std_logic lab=cpout}
C {lab_pin.sym} 760 2370 0 0 {name=l81 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 920 2250 0 1 {name=l82 sig_type=std_logic lab=force_i}
C {lab_pin.sym} 920 2290 0 1 {name=l83 sig_type=std_logic lab=forceb_i}
C {lab_pin.sym} 920 2330 0 1 {name=l84 sig_type=std_logic lab=vmid}
T {pump enable} 1200 2210 0 0 0.35 0.35 {}
T {cp_en holds the PFD in reset and turns the bleed off, while the pump's bias runs on en.} 1200 2240 0 0 0.25 0.25 {}
T {The mirrors are then settled when cp_en rises, and a REF loss still stops the pump.} 1200 2262 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1320 2330 0 0 {name=Xgate_rstn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1380 2330 0 1 {name=l119 sig_type=std_logic lab=pfd_rstn}
C {lab_pin.sym} 1260 2310 0 0 {name=l120 sig_type=std_logic lab=rstn_i}
C {lab_pin.sym} 1260 2350 0 0 {name=l121 sig_type=std_logic lab=cp_en_i}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1740 2330 0 0 {name=Xgate_bleed VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1800 2330 0 1 {name=l122 sig_type=std_logic lab=pump_bleed}
C {lab_pin.sym} 1680 2310 0 0 {name=l123 sig_type=std_logic lab=bleed_i}
C {lab_pin.sym} 1680 2350 0 0 {name=l124 sig_type=std_logic lab=cp_en_i}
T {status outputs to the logic} -100 2470 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 2570 0 0 {name=Xbuf_fb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 2570 0 1 {name=l85 sig_type=std_logic lab=fb}
C {lab_pin.sym} -40 2570 0 0 {name=l86 sig_type=std_logic lab=fb_i}
T {logic clock and counter input} -60 2620 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 2570 0 0 {name=Xbuf_sign VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 2570 0 1 {name=l87 sig_type=std_logic lab=sign}
C {lab_pin.sym} 380 2570 0 0 {name=l88 sig_type=std_logic lab=sign_i}
T {wire loads between blocks} -100 2730 0 0 0.35 0.35 {}
C {capa.sym} 0 2830 0 0 {name=Ccw_ref_i value=10f m=1}
C {lab_pin.sym} 0 2800 0 0 {name=l89 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 0 2860 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 420 2830 0 0 {name=Ccw_fb_i value=10f m=1}
C {lab_pin.sym} 420 2800 0 0 {name=l91 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 420 2860 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 840 2830 0 0 {name=Ccw_up value=10f m=1}
C {lab_pin.sym} 840 2800 0 0 {name=l93 sig_type=std_logic lab=up}
C {lab_pin.sym} 840 2860 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 1260 2830 0 0 {name=Ccw_upb value=10f m=1}
C {lab_pin.sym} 1260 2800 0 0 {name=l95 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1260 2860 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2830 0 0 {name=Ccw_dn value=10f m=1}
C {lab_pin.sym} 1680 2800 0 0 {name=l97 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1680 2860 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2830 0 0 {name=Ccw_dnb value=10f m=1}
C {lab_pin.sym} 2100 2800 0 0 {name=l99 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2100 2860 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 0 3090 0 0 {name=Ccw_cpout value=10f m=1}
C {lab_pin.sym} 0 3060 0 0 {name=l101 sig_type=std_logic lab=cpout}
C {lab_pin.sym} 0 3120 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 420 3090 0 0 {name=Ccw_vtune value=10f m=1}
C {lab_pin.sym} 420 3060 0 0 {name=l103 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 3120 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 840 3090 0 0 {name=Ccw_icp_u value=10f m=1}
C {lab_pin.sym} 840 3060 0 0 {name=l105 sig_type=std_logic lab=icp_u}
C {lab_pin.sym} 840 3120 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3090 0 0 {name=Ccw_ivco value=10f m=1}
C {lab_pin.sym} 1260 3060 0 0 {name=l107 sig_type=std_logic lab=ivco}
C {lab_pin.sym} 1260 3120 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3090 0 0 {name=Ccw_idiv value=10f m=1}
C {lab_pin.sym} 1680 3060 0 0 {name=l109 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 1680 3120 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3090 0 0 {name=Ccw_iobuf value=10f m=1}
C {lab_pin.sym} 2100 3060 0 0 {name=l111 sig_type=std_logic lab=iobuf}
C {lab_pin.sym} 2100 3120 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 0 3350 0 0 {name=Ccw_vmid value=10f m=1}
C {lab_pin.sym} 0 3320 0 0 {name=l113 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 0 3380 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 420 3350 0 0 {name=Ccw_vvar value=10f m=1}
C {lab_pin.sym} 420 3320 0 0 {name=l115 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 420 3380 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 840 3350 0 0 {name=Ccw_sign_i value=10f m=1}
C {lab_pin.sym} 840 3320 0 0 {name=l117 sig_type=std_logic lab=sign_i}
C {lab_pin.sym} 840 3380 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3350 0 0 {name=Ccw_en_i value=10f m=1}
C {lab_pin.sym} 1260 3320 0 0 {name=l125 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1260 3380 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3350 0 0 {name=Ccw_fast_i value=10f m=1}
C {lab_pin.sym} 1680 3320 0 0 {name=l127 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} 1680 3380 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3350 0 0 {name=Ccw_force_i value=10f m=1}
C {lab_pin.sym} 2100 3320 0 0 {name=l129 sig_type=std_logic lab=force_i}
C {lab_pin.sym} 2100 3380 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 0 3610 0 0 {name=Ccw_forceb_i value=10f m=1}
C {lab_pin.sym} 0 3580 0 0 {name=l131 sig_type=std_logic lab=forceb_i}
C {lab_pin.sym} 0 3640 0 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 420 3610 0 0 {name=Ccw_bleed_i value=10f m=1}
C {lab_pin.sym} 420 3580 0 0 {name=l133 sig_type=std_logic lab=bleed_i}
C {lab_pin.sym} 420 3640 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 840 3610 0 0 {name=Ccw_cp_en_i value=10f m=1}
C {lab_pin.sym} 840 3580 0 0 {name=l135 sig_type=std_logic lab=cp_en_i}
C {lab_pin.sym} 840 3640 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3610 0 0 {name=Ccw_rstn_i value=10f m=1}
C {lab_pin.sym} 1260 3580 0 0 {name=l137 sig_type=std_logic lab=rstn_i}
C {lab_pin.sym} 1260 3640 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3610 0 0 {name=Ccw_half_i value=10f m=1}
C {lab_pin.sym} 1680 3580 0 0 {name=l139 sig_type=std_logic lab=half_i}
C {lab_pin.sym} 1680 3640 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3610 0 0 {name=Ccw_b0_i value=10f m=1}
C {lab_pin.sym} 2100 3580 0 0 {name=l141 sig_type=std_logic lab=b0_i}
C {lab_pin.sym} 2100 3640 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 0 3870 0 0 {name=Ccw_b1_i value=10f m=1}
C {lab_pin.sym} 0 3840 0 0 {name=l143 sig_type=std_logic lab=b1_i}
C {lab_pin.sym} 0 3900 0 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 420 3870 0 0 {name=Ccw_b2_i value=10f m=1}
C {lab_pin.sym} 420 3840 0 0 {name=l145 sig_type=std_logic lab=b2_i}
C {lab_pin.sym} 420 3900 0 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 840 3870 0 0 {name=Ccw_t0_i value=10f m=1}
C {lab_pin.sym} 840 3840 0 0 {name=l147 sig_type=std_logic lab=t0_i}
C {lab_pin.sym} 840 3900 0 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3870 0 0 {name=Ccw_t1_i value=10f m=1}
C {lab_pin.sym} 1260 3840 0 0 {name=l149 sig_type=std_logic lab=t1_i}
C {lab_pin.sym} 1260 3900 0 0 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3870 0 0 {name=Ccw_t2_i value=10f m=1}
C {lab_pin.sym} 1680 3840 0 0 {name=l151 sig_type=std_logic lab=t2_i}
C {lab_pin.sym} 1680 3900 0 0 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3870 0 0 {name=Ccw_t3_i value=10f m=1}
C {lab_pin.sym} 2100 3840 0 0 {name=l153 sig_type=std_logic lab=t3_i}
C {lab_pin.sym} 2100 3900 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 0 4130 0 0 {name=Ccw_t4_i value=10f m=1}
C {lab_pin.sym} 0 4100 0 0 {name=l155 sig_type=std_logic lab=t4_i}
C {lab_pin.sym} 0 4160 0 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 420 4130 0 0 {name=Ccw_p0_i value=10f m=1}
C {lab_pin.sym} 420 4100 0 0 {name=l157 sig_type=std_logic lab=p0_i}
C {lab_pin.sym} 420 4160 0 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 840 4130 0 0 {name=Ccw_p1_i value=10f m=1}
C {lab_pin.sym} 840 4100 0 0 {name=l159 sig_type=std_logic lab=p1_i}
C {lab_pin.sym} 840 4160 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 1260 4130 0 0 {name=Ccw_p2_i value=10f m=1}
C {lab_pin.sym} 1260 4100 0 0 {name=l161 sig_type=std_logic lab=p2_i}
C {lab_pin.sym} 1260 4160 0 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 1680 4130 0 0 {name=Ccw_p3_i value=10f m=1}
C {lab_pin.sym} 1680 4100 0 0 {name=l163 sig_type=std_logic lab=p3_i}
C {lab_pin.sym} 1680 4160 0 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 2100 4130 0 0 {name=Ccw_pfd_rstn value=10f m=1}
C {lab_pin.sym} 2100 4100 0 0 {name=l165 sig_type=std_logic lab=pfd_rstn}
C {lab_pin.sym} 2100 4160 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 0 4390 0 0 {name=Ccw_pump_bleed value=10f m=1}
C {lab_pin.sym} 0 4360 0 0 {name=l167 sig_type=std_logic lab=pump_bleed}
C {lab_pin.sym} 0 4420 0 0 {name=l168 sig_type=std_logic lab=vss}
