v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads and IF capacitors} 560 -1000 0 0 0.5 0.5 {}
T {I quad} 560 -620 0 0 0.5 0.5 {}
T {Q quad} 1800 -620 0 0 0.5 0.5 {}
T {pseudo-differential pair} 1260 -300 0 0 0.5 0.5 {}
T {RF coupling and mirror diode} 60 -720 0 0 0.5 0.5 {}
T {PMOS bleeding} 3120 -1000 0 0 0.5 0.5 {}
N 1320 -190 1320 -210 {lab=a}
N 1320 -130 1320 -110 {lab=vss}
N 1280 -160 1260 -160 {lab=g_rf_p}
N 1320 -160 1400 -160 {lab=vss}
N 2000 -190 2000 -210 {lab=b}
N 2000 -130 2000 -110 {lab=vss}
N 1960 -160 1940 -160 {lab=g_rf_n}
N 2000 -160 2080 -160 {lab=vss}
N 120 -590 120 -610 {lab=g_rf_p}
N 120 -530 120 -510 {lab=rf_p}
N 300 -590 300 -610 {lab=g_rf_p}
N 300 -530 300 -510 {lab=ibias}
N 120 -330 120 -350 {lab=g_rf_n}
N 120 -270 120 -250 {lab=rf_n}
N 300 -330 300 -350 {lab=g_rf_n}
N 300 -270 300 -250 {lab=ibias}
N 240 -70 240 -90 {lab=ibias}
N 240 -10 240 10 {lab=vss}
N 200 -40 180 -40 {lab=ibias}
N 240 -40 320 -40 {lab=vss}
N 620 -530 620 -550 {lab=if_i_p}
N 620 -470 620 -450 {lab=a}
N 580 -500 560 -500 {lab=lo_i_p}
N 620 -500 700 -500 {lab=vss}
N 900 -530 900 -550 {lab=if_i_n}
N 900 -470 900 -450 {lab=a}
N 860 -500 840 -500 {lab=lo_i_n}
N 900 -500 980 -500 {lab=vss}
N 1180 -530 1180 -550 {lab=if_i_p}
N 1180 -470 1180 -450 {lab=b}
N 1140 -500 1120 -500 {lab=lo_i_n}
N 1180 -500 1260 -500 {lab=vss}
N 1460 -530 1460 -550 {lab=if_i_n}
N 1460 -470 1460 -450 {lab=b}
N 1420 -500 1400 -500 {lab=lo_i_p}
N 1460 -500 1540 -500 {lab=vss}
N 1860 -530 1860 -550 {lab=if_q_p}
N 1860 -470 1860 -450 {lab=a}
N 1820 -500 1800 -500 {lab=lo_q_p}
N 1860 -500 1940 -500 {lab=vss}
N 2140 -530 2140 -550 {lab=if_q_n}
N 2140 -470 2140 -450 {lab=a}
N 2100 -500 2080 -500 {lab=lo_q_n}
N 2140 -500 2220 -500 {lab=vss}
N 2420 -530 2420 -550 {lab=if_q_p}
N 2420 -470 2420 -450 {lab=b}
N 2380 -500 2360 -500 {lab=lo_q_n}
N 2420 -500 2500 -500 {lab=vss}
N 2700 -530 2700 -550 {lab=if_q_n}
N 2700 -470 2700 -450 {lab=b}
N 2660 -500 2640 -500 {lab=lo_q_p}
N 2700 -500 2780 -500 {lab=vss}
N 640 -870 640 -890 {lab=vdd}
N 640 -810 640 -790 {lab=if_i_p}
N 800 -870 800 -890 {lab=if_i_p}
N 800 -810 800 -790 {lab=vdd}
N 1200 -870 1200 -890 {lab=vdd}
N 1200 -810 1200 -790 {lab=if_i_n}
N 1360 -870 1360 -890 {lab=if_i_n}
N 1360 -810 1360 -790 {lab=vdd}
N 2000 -870 2000 -890 {lab=vdd}
N 2000 -810 2000 -790 {lab=if_q_p}
N 2160 -870 2160 -890 {lab=if_q_p}
N 2160 -810 2160 -790 {lab=vdd}
N 2560 -870 2560 -890 {lab=vdd}
N 2560 -810 2560 -790 {lab=if_q_n}
N 2720 -870 2720 -890 {lab=if_q_n}
N 2720 -810 2720 -790 {lab=vdd}
N 3180 -870 3180 -890 {lab=vdd}
N 3180 -810 3180 -790 {lab=bleed}
N 3140 -840 3120 -840 {lab=bleed}
N 3180 -840 3260 -840 {lab=vdd}
N 3180 -530 3180 -550 {lab=bleed}
N 3180 -470 3180 -450 {lab=vss}
N 3140 -500 3120 -500 {lab=ibias}
N 3180 -500 3260 -500 {lab=vss}
C {iopin.sym} -440 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -820 0 0 {name=p3 lab=rf_p}
C {ipin.sym} -440 -780 0 0 {name=p4 lab=rf_n}
C {ipin.sym} -440 -740 0 0 {name=p5 lab=lo_i_p}
C {ipin.sym} -440 -700 0 0 {name=p6 lab=lo_i_n}
C {ipin.sym} -440 -660 0 0 {name=p7 lab=lo_q_p}
C {ipin.sym} -440 -620 0 0 {name=p8 lab=lo_q_n}
C {opin.sym} -440 -580 0 0 {name=p9 lab=if_i_p}
C {opin.sym} -440 -540 0 0 {name=p10 lab=if_i_n}
C {opin.sym} -440 -500 0 0 {name=p11 lab=if_q_p}
C {opin.sym} -440 -460 0 0 {name=p12 lab=if_q_n}
C {iopin.sym} -440 -420 0 0 {name=p13 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=m_gm_p
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -210 1 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 1320 -110 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -160 0 0 {name=l3 sig_type=std_logic lab=g_rf_p}
C {lab_pin.sym} 1400 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -160 0 0 {name=m_gm_n
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -210 1 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 2000 -110 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -160 0 0 {name=l7 sig_type=std_logic lab=g_rf_n}
C {lab_pin.sym} 2080 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -560 0 0 {name=c_rf_p
model=cap_cmim
w=44.67u
l=44.67u
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -610 1 0 {name=l9 sig_type=std_logic lab=g_rf_p}
C {lab_pin.sym} 120 -510 3 0 {name=l10 sig_type=std_logic lab=rf_p}
C {sg13g2_pr/rppd.sym} 300 -560 0 0 {name=r_rf_p
w=0.5u
l=19.415u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -610 1 0 {name=l11 sig_type=std_logic lab=g_rf_p}
C {lab_pin.sym} 300 -510 3 0 {name=l12 sig_type=std_logic lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=c_rf_n
model=cap_cmim
w=44.67u
l=44.67u
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -350 1 0 {name=l13 sig_type=std_logic lab=g_rf_n}
C {lab_pin.sym} 120 -250 3 0 {name=l14 sig_type=std_logic lab=rf_n}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=r_rf_n
w=0.5u
l=19.415u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -350 1 0 {name=l15 sig_type=std_logic lab=g_rf_n}
C {lab_pin.sym} 300 -250 3 0 {name=l16 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -40 0 0 {name=m_ref
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -90 1 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 10 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -40 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=m_sw_i1
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -550 1 0 {name=l21 sig_type=std_logic lab=if_i_p}
C {lab_pin.sym} 620 -450 3 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 560 -500 0 0 {name=l23 sig_type=std_logic lab=lo_i_p}
C {lab_pin.sym} 700 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -500 0 0 {name=m_sw_i2
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -550 1 0 {name=l25 sig_type=std_logic lab=if_i_n}
C {lab_pin.sym} 900 -450 3 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 840 -500 0 0 {name=l27 sig_type=std_logic lab=lo_i_n}
C {lab_pin.sym} 980 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -500 0 0 {name=m_sw_i3
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -550 1 0 {name=l29 sig_type=std_logic lab=if_i_p}
C {lab_pin.sym} 1180 -450 3 0 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 1120 -500 0 0 {name=l31 sig_type=std_logic lab=lo_i_n}
C {lab_pin.sym} 1260 -500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -500 0 0 {name=m_sw_i4
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -550 1 0 {name=l33 sig_type=std_logic lab=if_i_n}
C {lab_pin.sym} 1460 -450 3 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 1400 -500 0 0 {name=l35 sig_type=std_logic lab=lo_i_p}
C {lab_pin.sym} 1540 -500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -500 0 0 {name=m_sw_q1
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1860 -550 1 0 {name=l37 sig_type=std_logic lab=if_q_p}
C {lab_pin.sym} 1860 -450 3 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 1800 -500 0 0 {name=l39 sig_type=std_logic lab=lo_q_p}
C {lab_pin.sym} 1940 -500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -500 0 0 {name=m_sw_q2
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 -550 1 0 {name=l41 sig_type=std_logic lab=if_q_n}
C {lab_pin.sym} 2140 -450 3 0 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 2080 -500 0 0 {name=l43 sig_type=std_logic lab=lo_q_n}
C {lab_pin.sym} 2220 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=m_sw_q3
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -550 1 0 {name=l45 sig_type=std_logic lab=if_q_p}
C {lab_pin.sym} 2420 -450 3 0 {name=l46 sig_type=std_logic lab=b}
C {lab_pin.sym} 2360 -500 0 0 {name=l47 sig_type=std_logic lab=lo_q_n}
C {lab_pin.sym} 2500 -500 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -500 0 0 {name=m_sw_q4
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 -550 1 0 {name=l49 sig_type=std_logic lab=if_q_n}
C {lab_pin.sym} 2700 -450 3 0 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 2640 -500 0 0 {name=l51 sig_type=std_logic lab=lo_q_p}
C {lab_pin.sym} 2780 -500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 -840 0 0 {name=r_load_i_p
w=2u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -890 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -790 3 0 {name=l54 sig_type=std_logic lab=if_i_p}
C {sg13g2_pr/cap_cmim.sym} 800 -840 0 0 {name=c_if_i_p
model=cap_cmim
w=29.61u
l=29.61u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -890 1 0 {name=l55 sig_type=std_logic lab=if_i_p}
C {lab_pin.sym} 800 -790 3 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 -840 0 0 {name=r_load_i_n
w=2u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -890 1 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -790 3 0 {name=l58 sig_type=std_logic lab=if_i_n}
C {sg13g2_pr/cap_cmim.sym} 1360 -840 0 0 {name=c_if_i_n
model=cap_cmim
w=29.61u
l=29.61u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1360 -890 1 0 {name=l59 sig_type=std_logic lab=if_i_n}
C {lab_pin.sym} 1360 -790 3 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 -840 0 0 {name=r_load_q_p
w=2u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -890 1 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -790 3 0 {name=l62 sig_type=std_logic lab=if_q_p}
C {sg13g2_pr/cap_cmim.sym} 2160 -840 0 0 {name=c_if_q_p
model=cap_cmim
w=29.61u
l=29.61u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2160 -890 1 0 {name=l63 sig_type=std_logic lab=if_q_p}
C {lab_pin.sym} 2160 -790 3 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2560 -840 0 0 {name=r_load_q_n
w=2u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2560 -890 1 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 -790 3 0 {name=l66 sig_type=std_logic lab=if_q_n}
C {sg13g2_pr/cap_cmim.sym} 2720 -840 0 0 {name=c_if_q_n
model=cap_cmim
w=29.61u
l=29.61u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2720 -890 1 0 {name=l67 sig_type=std_logic lab=if_q_n}
C {lab_pin.sym} 2720 -790 3 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -840 0 0 {name=m_bleed_ref
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -890 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -790 3 0 {name=l70 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3120 -840 0 0 {name=l71 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3260 -840 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -500 0 0 {name=m_bleed_sink
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -550 1 0 {name=l73 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3180 -450 3 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -500 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3260 -500 0 1 {name=l76 sig_type=std_logic lab=vss}
N 3460 -700 3460 -720 {lab=vdd}
N 3460 -640 3460 -620 {lab=a}
N 3420 -670 3400 -670 {lab=bleed}
N 3460 -670 3540 -670 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -670 0 0 {name=m_bleed_a1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3460 -720 1 0 {name=lb_a1_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 -620 3 0 {name=lb_a1_2 sig_type=std_logic lab=a}
C {lab_pin.sym} 3400 -670 0 0 {name=lb_a1_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3540 -670 0 1 {name=lb_a1_4 sig_type=std_logic lab=vdd}
N 3740 -700 3740 -720 {lab=vdd}
N 3740 -640 3740 -620 {lab=a}
N 3700 -670 3680 -670 {lab=bleed}
N 3740 -670 3820 -670 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -670 0 0 {name=m_bleed_a2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 -720 1 0 {name=lb_a2_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 -620 3 0 {name=lb_a2_2 sig_type=std_logic lab=a}
C {lab_pin.sym} 3680 -670 0 0 {name=lb_a2_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3820 -670 0 1 {name=lb_a2_4 sig_type=std_logic lab=vdd}
N 4020 -700 4020 -720 {lab=vdd}
N 4020 -640 4020 -620 {lab=a}
N 3980 -670 3960 -670 {lab=bleed}
N 4020 -670 4100 -670 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -670 0 0 {name=m_bleed_a3
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -720 1 0 {name=lb_a3_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 -620 3 0 {name=lb_a3_2 sig_type=std_logic lab=a}
C {lab_pin.sym} 3960 -670 0 0 {name=lb_a3_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 4100 -670 0 1 {name=lb_a3_4 sig_type=std_logic lab=vdd}
N 4300 -700 4300 -720 {lab=vdd}
N 4300 -640 4300 -620 {lab=a}
N 4260 -670 4240 -670 {lab=bleed}
N 4300 -670 4380 -670 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -670 0 0 {name=m_bleed_a4
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4300 -720 1 0 {name=lb_a4_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 -620 3 0 {name=lb_a4_2 sig_type=std_logic lab=a}
C {lab_pin.sym} 4240 -670 0 0 {name=lb_a4_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 4380 -670 0 1 {name=lb_a4_4 sig_type=std_logic lab=vdd}
N 3460 -360 3460 -380 {lab=vdd}
N 3460 -300 3460 -280 {lab=b}
N 3420 -330 3400 -330 {lab=bleed}
N 3460 -330 3540 -330 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -330 0 0 {name=m_bleed_b1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3460 -380 1 0 {name=lb_b1_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 -280 3 0 {name=lb_b1_2 sig_type=std_logic lab=b}
C {lab_pin.sym} 3400 -330 0 0 {name=lb_b1_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3540 -330 0 1 {name=lb_b1_4 sig_type=std_logic lab=vdd}
N 3740 -360 3740 -380 {lab=vdd}
N 3740 -300 3740 -280 {lab=b}
N 3700 -330 3680 -330 {lab=bleed}
N 3740 -330 3820 -330 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -330 0 0 {name=m_bleed_b2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 -380 1 0 {name=lb_b2_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 -280 3 0 {name=lb_b2_2 sig_type=std_logic lab=b}
C {lab_pin.sym} 3680 -330 0 0 {name=lb_b2_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 3820 -330 0 1 {name=lb_b2_4 sig_type=std_logic lab=vdd}
N 4020 -360 4020 -380 {lab=vdd}
N 4020 -300 4020 -280 {lab=b}
N 3980 -330 3960 -330 {lab=bleed}
N 4020 -330 4100 -330 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -330 0 0 {name=m_bleed_b3
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -380 1 0 {name=lb_b3_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 -280 3 0 {name=lb_b3_2 sig_type=std_logic lab=b}
C {lab_pin.sym} 3960 -330 0 0 {name=lb_b3_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 4100 -330 0 1 {name=lb_b3_4 sig_type=std_logic lab=vdd}
N 4300 -360 4300 -380 {lab=vdd}
N 4300 -300 4300 -280 {lab=b}
N 4260 -330 4240 -330 {lab=bleed}
N 4300 -330 4380 -330 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -330 0 0 {name=m_bleed_b4
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4300 -380 1 0 {name=lb_b4_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 -280 3 0 {name=lb_b4_2 sig_type=std_logic lab=b}
C {lab_pin.sym} 4240 -330 0 0 {name=lb_b4_3 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 4380 -330 0 1 {name=lb_b4_4 sig_type=std_logic lab=vdd}
