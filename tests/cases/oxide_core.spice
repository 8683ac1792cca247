* oxide: a two-device core for the largest-device-voltage tests
.subckt qmixer vdd vss lo_i_p ibias
xm_sw a lo_i_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xm_bleed a bleed vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xr_bias vdd bleed vss rppd w=0.5u l=5u b=0
.ends
