v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -720 400 -740 {lab=vdd}
N 400 -280 400 -260 {lab=0}
N 200 -620 180 -620 {lab=rf_p}
N 200 -580 180 -580 {lab=rf_n}
N 200 -540 180 -540 {lab=lo_i_p}
N 200 -500 180 -500 {lab=lo_i_n}
N 200 -460 180 -460 {lab=lo_q_p}
N 200 -420 180 -420 {lab=lo_q_n}
N 200 -380 180 -380 {lab=ibias}
N 600 -560 620 -560 {lab=if_i_p}
N 600 -520 620 -520 {lab=if_i_n}
N 600 -480 620 -480 {lab=if_q_p}
N 600 -440 620 -440 {lab=if_q_n}
N -1100 -1230 -1100 -1250 {lab=vdd}
N -1100 -1170 -1100 -1150 {lab=0}
N -1100 -1030 -1100 -1050 {lab=vdd}
N -1100 -970 -1100 -950 {lab=ibias}
N -1100 -830 -1100 -850 {lab=lo_i_p}
N -1100 -770 -1100 -750 {lab=0}
N -1100 -630 -1100 -650 {lab=lo_i_n}
N -1100 -570 -1100 -550 {lab=0}
N -1100 -430 -1100 -450 {lab=lo_q_p}
N -1100 -370 -1100 -350 {lab=0}
N -1100 -230 -1100 -250 {lab=lo_q_n}
N -1100 -170 -1100 -150 {lab=0}
N -1100 -30 -1100 -50 {lab=rf_p}
N -1100 30 -1100 50 {lab=rf_p2}
N -1100 50 -1100 70 {lab=rf_p2}
N -1100 130 -1100 150 {lab=0}
N -1100 370 -1100 350 {lab=rf_n}
N -1100 430 -1100 450 {lab=rf_n2}
N -1100 450 -1100 470 {lab=rf_n2}
N -1100 530 -1100 550 {lab=0}
N 800 -530 800 -550 {lab=if_i_p}
N 800 -470 800 -450 {lab=0}
N 960 -530 960 -550 {lab=if_i_n}
N 960 -470 960 -450 {lab=0}
N 1120 -530 1120 -550 {lab=if_q_p}
N 1120 -470 1120 -450 {lab=0}
N 1280 -530 1280 -550 {lab=if_q_n}
N 1280 -470 1280 -450 {lab=0}
C {qmixer.sym} 400 -500 0 0 {name=xdut}
C {lab_pin.sym} 400 -740 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -260 3 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 -620 0 0 {name=l3 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 180 -580 0 0 {name=l4 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 180 -540 0 0 {name=l5 sig_type=std_logic lab=lo_i_p}
C {lab_pin.sym} 180 -500 0 0 {name=l6 sig_type=std_logic lab=lo_i_n}
C {lab_pin.sym} 180 -460 0 0 {name=l7 sig_type=std_logic lab=lo_q_p}
C {lab_pin.sym} 180 -420 0 0 {name=l8 sig_type=std_logic lab=lo_q_n}
C {lab_pin.sym} 180 -380 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -560 0 1 {name=l10 sig_type=std_logic lab=if_i_p}
C {lab_pin.sym} 620 -520 0 1 {name=l11 sig_type=std_logic lab=if_i_n}
C {lab_pin.sym} 620 -480 0 1 {name=l12 sig_type=std_logic lab=if_q_p}
C {lab_pin.sym} 620 -440 0 1 {name=l13 sig_type=std_logic lab=if_q_n}
C {vsource.sym} -1100 -1200 0 0 {name=Vdd value="CACE\{vdd\}"}
C {lab_pin.sym} -1100 -1250 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 -1150 3 0 {name=l15 sig_type=std_logic lab=0}
C {isource.sym} -1100 -1000 0 0 {name=Ibias value="CACE\{ibias_ua\}u"}
C {lab_pin.sym} -1100 -1050 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 -950 3 0 {name=l17 sig_type=std_logic lab=ibias}
C {vsource.sym} -1100 -800 0 0 {name=Vlo_i_p value="dc CACE[CACE\{lo_cm\}*CACE\{vdd\}] sin(CACE[CACE\{lo_cm\}*CACE\{vdd\}] CACE[CACE\{lo_amplitude\}*CACE\{vdd\}] 2.4g 0 0 90)"}
C {lab_pin.sym} -1100 -850 1 0 {name=l18 sig_type=std_logic lab=lo_i_p}
C {lab_pin.sym} -1100 -750 3 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -1100 -600 0 0 {name=Vlo_i_n value="dc CACE[CACE\{lo_cm\}*CACE\{vdd\}] sin(CACE[CACE\{lo_cm\}*CACE\{vdd\}] CACE[CACE\{lo_amplitude\}*CACE\{vdd\}] 2.4g 0 0 270)"}
C {lab_pin.sym} -1100 -650 1 0 {name=l20 sig_type=std_logic lab=lo_i_n}
C {lab_pin.sym} -1100 -550 3 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} -1100 -400 0 0 {name=Vlo_q_p value="dc CACE[CACE\{lo_cm\}*CACE\{vdd\}] sin(CACE[CACE\{lo_cm\}*CACE\{vdd\}] CACE[CACE\{lo_amplitude\}*CACE\{vdd\}] 2.4g 0 0 0)"}
C {lab_pin.sym} -1100 -450 1 0 {name=l22 sig_type=std_logic lab=lo_q_p}
C {lab_pin.sym} -1100 -350 3 0 {name=l23 sig_type=std_logic lab=0}
C {vsource.sym} -1100 -200 0 0 {name=Vlo_q_n value="dc CACE[CACE\{lo_cm\}*CACE\{vdd\}] sin(CACE[CACE\{lo_cm\}*CACE\{vdd\}] CACE[CACE\{lo_amplitude\}*CACE\{vdd\}] 2.4g 0 0 180)"}
C {lab_pin.sym} -1100 -250 1 0 {name=l24 sig_type=std_logic lab=lo_q_n}
C {lab_pin.sym} -1100 -150 3 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -1100 0 0 0 {name=Vrf_p value="dc CACE[CACE\{rf_cm\}*CACE\{vdd\}] sin(CACE[CACE\{rf_cm\}*CACE\{vdd\}] CACE[(0.2*10**(CACE\{p_rf_dbm=-30\}/10))**0.5/2] 2.41g 0 0 90)"}
C {vsource.sym} -1100 100 0 0 {name=Vrf_p2 value="dc 0 sin(0 CACE[(0.2*10**(CACE\{p_rf_dbm=-30\}/10))**0.5/2] 2.412g 0 0 90)"}
C {lab_pin.sym} -1100 -50 1 0 {name=l26 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} -1100 50 0 1 {name=l27 sig_type=std_logic lab=rf_p2}
C {lab_pin.sym} -1100 150 3 0 {name=l28 sig_type=std_logic lab=0}
C {vsource.sym} -1100 400 0 0 {name=Vrf_n value="dc CACE[CACE\{rf_cm\}*CACE\{vdd\}] sin(CACE[CACE\{rf_cm\}*CACE\{vdd\}] CACE[(0.2*10**(CACE\{p_rf_dbm=-30\}/10))**0.5/2] 2.41g 0 0 270)"}
C {vsource.sym} -1100 500 0 0 {name=Vrf_n2 value="dc 0 sin(0 CACE[(0.2*10**(CACE\{p_rf_dbm=-30\}/10))**0.5/2] 2.412g 0 0 270)"}
C {lab_pin.sym} -1100 350 1 0 {name=l29 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} -1100 450 0 1 {name=l30 sig_type=std_logic lab=rf_n2}
C {lab_pin.sym} -1100 550 3 0 {name=l31 sig_type=std_logic lab=0}
C {capa.sym} 800 -500 0 0 {name=cl_i_p
m=1
value=0.5p
}
C {lab_pin.sym} 800 -550 1 0 {name=l32 sig_type=std_logic lab=if_i_p}
C {lab_pin.sym} 800 -450 3 0 {name=l33 sig_type=std_logic lab=0}
C {capa.sym} 960 -500 0 0 {name=cl_i_n
m=1
value=0.5p
}
C {lab_pin.sym} 960 -550 1 0 {name=l34 sig_type=std_logic lab=if_i_n}
C {lab_pin.sym} 960 -450 3 0 {name=l35 sig_type=std_logic lab=0}
C {capa.sym} 1120 -500 0 0 {name=cl_q_p
m=1
value=0.5p
}
C {lab_pin.sym} 1120 -550 1 0 {name=l36 sig_type=std_logic lab=if_q_p}
C {lab_pin.sym} 1120 -450 3 0 {name=l37 sig_type=std_logic lab=0}
C {capa.sym} 1280 -500 0 0 {name=cl_q_n
m=1
value=0.5p
}
C {lab_pin.sym} 1280 -550 1 0 {name=l38 sig_type=std_logic lab=if_q_n}
C {lab_pin.sym} 1280 -450 3 0 {name=l39 sig_type=std_logic lab=0}
C {code_shown.sym} 1400 -900 0 0 {name=MODELS only_toplevel=true
value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp CACE\{temperature\}
.include CACE\{DUT_path\}"}
C {code_shown.sym} 1400 -650 0 0 {name=CONTROL only_toplevel=true
value=".control
set wr_singlescale
set wr_vecnames
* steps beside an LO edge lie attoseconds apart, so time takes 15 digits
option numdgt=15
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd)
tran 10.4p 550n 0 10.4p
wrdata CACE\{simpath\}/twotone_CACE\{N\}.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.endc"}
