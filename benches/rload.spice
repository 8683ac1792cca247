* rload: each resistor of the rload test cells and of their unit copies from a DC run at 0.1 V
* Each resistor's own end at 0.1 V, the shared end and the substrate at 0 V. A cell's unit copy
* (CELL_unit) holds the kit devices at the cell's sizes, so it gives the model's own value at the
* run's corner and temperature.
.include $ROOT/build/benches/passive_units.spice
vrload_a a_rload 0 0.1
vrload_b b_rload 0 0.1
xrload a_rload b_rload 0 0 rload
vrload_bias_a a_bias 0 0.1
vrload_bias_b b_bias 0 0.1
xrload_bias a_bias b_bias 0 0 rload_bias

* unit copies
vrload_a_unit a_rload_unit 0 0.1
vrload_b_unit b_rload_unit 0 0.1
xrload_unit a_rload_unit b_rload_unit 0 0 rload_unit
vrload_bias_a_unit a_bias_unit 0 0.1
vrload_bias_b_unit b_bias_unit 0 0.1
xrload_bias_unit a_bias_unit b_bias_unit 0 0 rload_bias_unit
.control
op
foreach name rload_a rload_b rload_bias_a rload_bias_b rload_a_unit rload_b_unit rload_bias_a_unit rload_bias_b_unit
  let r_$name = -0.1/i(v$name)
  print r_$name >> rload.txt
end
.endc
.end
