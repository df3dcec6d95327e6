kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a small configuration for the datasheet generator's tests"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {iref = 100e-6, lgnd = 0.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.65
temp = 85
params = {iref = 100e-6, lgnd = 0.0}

[[spec]]
name = "s21"
figure = "rf.s21_db"
min = 10
unit = "dB"
about = "S21 at 5.8 GHz"

[[spec]]
name = "nf"
figure = "rf.nf_db"
max = 3.8
unit = "dB"
about = "Noise figure at 5.8 GHz"

[[spec]]
name = "s11"
figure = "rf.s11_max_db"
max = -8
unit = "dB"
about = "Worst S11 from 5.7 to 5.9 GHz"

[[spec]]
name = "k"
figure = "rf.k_min"
min = 1
about = "Least Rollett k from 0.1 to 20 GHz"

[[spec]]
name = "ripple_sideband"
figure = "ripple.sideband_dbc"
max = -50
unit = "dBc"
about = "Worst supply sideband"

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
about = "Model S21 against the extracted transistors"
