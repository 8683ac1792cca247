v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -160 -160 160 -160 {}
L 4 160 -160 160 160 {}
L 4 160 160 -160 160 {}
L 4 -160 160 -160 -160 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -202.5 -122.5 -197.5 -117.5 {name=rf_p dir=in}
B 5 -202.5 -82.5 -197.5 -77.5 {name=rf_n dir=in}
B 5 -202.5 -42.5 -197.5 -37.5 {name=lo_i_p dir=in}
B 5 -202.5 -2.5 -197.5 2.5 {name=lo_i_n dir=in}
B 5 -202.5 37.5 -197.5 42.5 {name=lo_q_p dir=in}
B 5 -202.5 77.5 -197.5 82.5 {name=lo_q_n dir=in}
B 5 197.5 -62.5 202.5 -57.5 {name=if_i_p dir=out}
B 5 197.5 -22.5 202.5 -17.5 {name=if_i_n dir=out}
B 5 197.5 17.5 202.5 22.5 {name=if_q_p dir=out}
B 5 197.5 57.5 202.5 62.5 {name=if_q_n dir=out}
B 5 -202.5 117.5 -197.5 122.5 {name=ibias dir=inout}
L 4 0 -220 0 -160 {}
T {vdd} 5 -155 0 0 0.2 0.2 {}
L 4 0 160 0 220 {}
T {vss} 5 135 0 0 0.2 0.2 {}
L 4 -200 -120 -160 -120 {}
T {rf_p} -155 -126 0 0 0.2 0.2 {}
L 4 -200 -80 -160 -80 {}
T {rf_n} -155 -86 0 0 0.2 0.2 {}
L 4 -200 -40 -160 -40 {}
T {lo_i_p} -155 -46 0 0 0.2 0.2 {}
L 4 -200 0 -160 0 {}
T {lo_i_n} -155 -6 0 0 0.2 0.2 {}
L 4 -200 40 -160 40 {}
T {lo_q_p} -155 34 0 0 0.2 0.2 {}
L 4 -200 80 -160 80 {}
T {lo_q_n} -155 74 0 0 0.2 0.2 {}
L 4 160 -60 200 -60 {}
T {if_i_p} 155 -66 0 1 0.2 0.2 {}
L 4 160 -20 200 -20 {}
T {if_i_n} 155 -26 0 1 0.2 0.2 {}
L 4 160 20 200 20 {}
T {if_q_p} 155 14 0 1 0.2 0.2 {}
L 4 160 60 200 60 {}
T {if_q_n} 155 54 0 1 0.2 0.2 {}
L 4 -200 120 -160 120 {}
T {ibias} -155 114 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.4 0.4 {}
T {@name} 165 -185 0 0 0.3 0.3 {}
