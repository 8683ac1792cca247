* cap: each capacitor of the capmim test cells and of their unit copies from an AC run at 10 MHz
* One top plate driven at a time; every other top, the bottoms and the substrate at 0 V. A cell's
* unit copy (CELL_unit) holds the kit devices at the cell's sizes, so it gives the model's own
* value at the run's corner and temperature.
.include $ROOT/build/benches/passive_units.spice
vcapmim_a ta 0 dc 0 ac 0
vcapmim_b tb 0 dc 0 ac 0
vcapmim_c tc 0 dc 0 ac 0
vcapmim_d td 0 dc 0 ac 0
xcapmim ta tb tc td 0 0 capmim
vcapmim_rf_a ra 0 dc 0 ac 0
vcapmim_rf_b rb 0 dc 0 ac 0
xcapmim_rf ra rb 0 0 0 capmim_rf

* unit copies
vcapmim_a_unit ta_unit 0 dc 0 ac 0
vcapmim_b_unit tb_unit 0 dc 0 ac 0
vcapmim_c_unit tc_unit 0 dc 0 ac 0
vcapmim_d_unit td_unit 0 dc 0 ac 0
xcapmim_unit ta_unit tb_unit tc_unit td_unit 0 0 capmim_unit
vcapmim_rf_a_unit ra_unit 0 dc 0 ac 0
vcapmim_rf_b_unit rb_unit 0 dc 0 ac 0
xcapmim_rf_unit ra_unit rb_unit 0 0 0 capmim_rf_unit
.control
foreach name capmim_a capmim_b capmim_c capmim_d capmim_rf_a capmim_rf_b capmim_a_unit capmim_b_unit capmim_c_unit capmim_d_unit capmim_rf_a_unit capmim_rf_b_unit
  alter v$name acmag = 1
  ac lin 1 10meg 10meg
  let c_$name = -imag(i(v$name))/(2*pi*10e6)
  print c_$name >> cap.txt
  alter v$name acmag = 0
end
.endc
.end
