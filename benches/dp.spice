* dp: systematic input offset of the diffpair test cell at the core's LO crossover
* The gates sit at the voltage of the core's own diode (m_ref at the core's ibias). Each drain is
* fed through an equal ideal load from a source that puts it at node a's or b's voltage at the
* core's pair current, both from the crossover state at tt that make netlists writes. The
* sources reach vss through the cell's own extracted sheet.
.include $ROOT/build/benches/dp_core.spice
.param r_load=500
vdd vdd 0 {vdd}
iref vdd bias {ibias}
vtop_p top_p 0 {v_a + i_pair*r_load}
vtop_n top_n 0 {v_b + i_pair*r_load}
rl_p top_p d_p {r_load}
rl_n top_n d_n {r_load}
vid vid 0 0
eg_p g_p bias vid 0 0.5
eg_n g_n bias vid 0 -0.5
xdut d_p d_n g_p g_n 0 diffpair
.control
* 20 uV steps over +-5 mV: the output is linear to well under 1 uV between two points
dc vid -5m 5m 20u
let vod = v(d_p) - v(d_n)
meas dc offset_v when vod=0
let offset_uv = offset_v * 1e6
let offset_abs_uv = abs(offset_uv)
let gain_dc = abs(deriv(vod)[250])
let vd_p = v(d_p)[250]
echo "offset_uv = $&offset_uv"
echo "offset_abs_uv = $&offset_abs_uv"
echo "dc_gain = $&gain_dc"
echo "drain_v = $&vd_p"
.endc
.end
