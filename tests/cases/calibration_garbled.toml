# Mismatch file with a ramp sigma that is not a number

[tt.factor_spread]
sigma_ratio = 0.0079
run = "signoff sim signoff/tokap.toml offset --corner tt --samples 10 -j 1"

[tt.ramp_mismatch]
sigma_pct = "0.082 %"
run = "signoff sim signoff/tokap.toml ramp --corner tt --samples 10 -j 1"

[tt.frozen_noise]
sigma_ratio = 0.1
run = "signoff sim signoff/tokap.toml aznoise --corner tt --samples 10 -j 1"

[tt.copier_residual]
value_na = 142.1
run = "clean-clone sign-off of 237fdaa, copier_residual_corners at ff_hot"

[tt.mim_base]
sigma_pct = 0.0054
run = "kit model of sky130_fd_pr__cap_mim_m3_1"

[tt.mim_c2]
sigma_pct = 0.0033
run = "kit model of sky130_fd_pr__cap_mim_m3_1"

[tt.comp_offset]
sigma_mv = 0.37
run = "signoff sim signoff/tokap.toml comp --corner tt --samples 10 -j 1"
