* cap: each capacitor of the capmim test cells from an AC run at 10 MHz
* One top plate driven at a time; every other top, the bottoms and the substrate at 0 V.
vcapmim_a ta 0 dc 0 ac 0
vcapmim_b tb 0 dc 0 ac 0
vcapmim_c tc 0 dc 0 ac 0
vcapmim_d td 0 dc 0 ac 0
xcapmim ta tb tc td 0 0 capmim
vcapmim_rf_a ra 0 dc 0 ac 0
vcapmim_rf_b rb 0 dc 0 ac 0
xcapmim_rf ra rb 0 0 0 capmim_rf
.control
foreach name capmim_a capmim_b capmim_c capmim_d capmim_rf_a capmim_rf_b
  alter v$name acmag = 1
  ac lin 1 10meg 10meg
  let c_$name = -imag(i(v$name))/(2*pi*10e6)
  print c_$name >> cap.txt
  alter v$name acmag = 0
end
.endc
.end
