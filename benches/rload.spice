* rload: each resistor of the rload test cells from a DC run at 0.1 V
* Each resistor's own end at 0.1 V, the shared end and the substrate at 0 V.
vrload_a a_rload 0 0.1
vrload_b b_rload 0 0.1
xrload a_rload b_rload 0 0 rload
vrload_bias_a a_bias 0 0.1
vrload_bias_b b_bias 0 0.1
xrload_bias a_bias b_bias 0 0 rload_bias
.control
op
foreach name rload_a rload_b rload_bias_a rload_bias_b
  let r_$name = -0.1/i(v$name)
  print r_$name >> rload.txt
end
.endc
.end
