* dp: systematic input offset of the diffpair test cell, wiring extracted
* (necmix architecture, section "Primitive benches"). The pair with an ideal tail sink and
* two equal ideal loads at the core's operating point; the offset is the differential
* input that zeroes the differential output, found on a DC sweep.
* Operating point: the plan's first cut (tail 2.4 mA, gates at 0.8 V, drains near 0.5 V,
* as nodes a and b sit in the core); the sizing issue replaces it with the core's own.
.param i_tail=2.4m v_cm=0.8 r_load=583
vdd vdd 0 {vdd}
itail tail 0 {i_tail}
rl_p vdd d_p {r_load}
rl_n vdd d_n {r_load}
vcm cm 0 {v_cm}
vid vid 0 0
eg_p g_p cm vid 0 0.5
eg_n g_n cm vid 0 -0.5
xdut d_p d_n g_p g_n tail 0 diffpair
.control
* 20 uV steps over +-5 mV: the output is linear to well under 1 uV between two points
dc vid -5m 5m 20u
let vod = v(d_p) - v(d_n)
meas dc offset_v when vod=0
let offset_uv = offset_v * 1e6
let offset_abs_uv = abs(offset_uv)
let gain_dc = abs(deriv(vod)[250])
echo "offset_uv = $&offset_uv"
echo "offset_abs_uv = $&offset_abs_uv"
echo "dc_gain = $&gain_dc"
.endc
.end
