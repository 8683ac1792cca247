* A schematic-level diffpair with a planted input offset, for the dp bench's own test:
* gate A sees g_p minus {vos}, so the bench must read an offset of +{vos}.
.subckt diffpair d_p d_n g_p g_n vss
vos g_p gi_p {vos}
XM_A d_p gi_p vss vss sg13_lv_nmos w=128u l=0.13u ng=64 m=1
XM_B d_n g_n vss vss sg13_lv_nmos w=128u l=0.13u ng=64 m=1
.ends
