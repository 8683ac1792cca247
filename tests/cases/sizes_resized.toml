# A copy of cells/sizes.toml's diffpair with its devices resized (32 um in 16 fingers),
# for the test that a size changed in one place reaches the layout.
[diffpair]
primitive = "diffpair"
model = "sg13_lv_nmos"
w_um = 32.0
l_um = 0.13
fingers = 16
pattern = "ABBABAAB"
i_ma = { d_p = 1.5, d_n = 1.5, tail = 3.0 }
