# Block benches at the crossings

The corners of the specification pair slow transistors with cold, high passives
and low supply, and fast transistors with hot, low passives and high supply. The
crossings below take each block's shortest bench once to the other combinations
that the specification's ranges allow. They are run outside CI: from the
project's root, `make crossings` runs 24 simulations, two at a time, in about
five minutes and rewrites this page.

| Crossing | Process, temperature, supply, passives | Corner used |
|---|---|---|
| slow_cold | ss, -40 C, 1.71 V, res and cap high | ss_cold |
| fast_hot_low | ff, 95 C, 1.71 V, res and cap low | ff_hot with vdd=1.71 |
| ff_passives_high | ff, 95 C, 1.89 V, res and cap high | ff_rc_high |
| ss_passives_low | ss, -40 C, 1.71 V, res and cap low | ss_rc_low |

slow_cold is the ss_cold corner of the specification itself. The crossings
ff_passives_high and ss_passives_low are corners of a configuration
that includes signoff/tokap.toml and adds them, because the locked corners fix
the passives of each process and `signoff sim --at` sets only supply and
temperature. The script writes that configuration to build/crossings/crossings.toml.

## Results

All figures are from `make crossings` (2026-12-24 18:14 UTC), tokap_cmul extracted from its layout and every other block on its schematic. Each run's deck and
log are in build/crossings/BENCH_CROSSING. A row is a row of signoff/tokap.toml
that applies at the crossing, rows over mismatch samples left out.

### ramp

| Crossing | ramp_err_low_pct | ramp_err_high_pct | ramp_first_pct | ramp_off_na | Rows |
|---|---|---|---|---|---|
| slow_cold | -0.0635 | -0.080167 | 0.069644 | 0.024795 | ramp_corner_error met |
| fast_hot_low | 0.0333 | -0.0073333 | -0.060371 | 0.13721 | ramp_corner_error met |
| ff_passives_high | 0.067033 | 0.0464 | -0.058606 | 0.14522 | ramp_corner_error met |
| ss_passives_low | -0.0419 | -0.047633 | -0.0077037 | 0.024715 | ramp_corner_error met |

### comp

| Crossing | comp_delay_ns | comp_ok | comp_offset_mv | comp_static_na | Rows |
|---|---|---|---|---|---|
| slow_cold | 22.017 | 1 | -0.0097656 | 4.1933 | comp_decision met, comp_resolves met |
| fast_hot_low | 15.186 | 1 | 0.087891 | 5.8942 | comp_decision met, comp_resolves met |
| ff_passives_high | 12.097 | 1 | 0.068359 | 5.9041 | comp_decision met, comp_resolves met |
| ss_passives_low | 22.927 | 1 | -0.0097656 | 4.1935 | comp_decision met, comp_resolves met |

### lf

| Crossing | lf_r_kohm | lf_c2_pf | lf_iso_ohm | lf_rst_ohm | lf_leak_na | Rows |
|---|---|---|---|---|---|---|
| slow_cold | 4.3937 | 45.089 | 82.649 | 84.379 | 0.01776 | none |
| fast_hot_low | 3.571 | 35.569 | 36.668 | 93.554 | 12.477 | none |
| ff_passives_high | 4.7602 | 45.07 | 30.109 | 74.377 | 0.15409 | none |
| ss_passives_low | 3.2965 | 35.583 | 82.649 | 84.379 | 0.01776 | none |

### impedance

| Crossing | rp_100hz_mohm | rs_1mhz_ohm | ceq_10khz_pf | Rows |
|---|---|---|---|---|
| slow_cold | 1.5412..3.4885 | 404.53..623.23 | 387.01..597.91 | parallel_resistance met, series_resistance met |
| fast_hot_low | 1.9026..10.026 | 626.48..975.47 | 310.43..481.6 | parallel_resistance met, series_resistance met |
| ff_passives_high | 3.1933..10.595 | 578.94..902.16 | 391.89..607.64 | parallel_resistance met, series_resistance met |
| ss_passives_low | 1.5412..3.4887 | 407.6..627.36 | 308.14..475.99 | parallel_resistance met, series_resistance met |

### stability

| Crossing | pm_deg | pm_follower_deg | Rows |
|---|---|---|---|
| slow_cold | 63.509..82.029 | 97.992..102.71 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| fast_hot_low | 56.877..73.17 | 97.938..102.71 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_passives_high | 56.781..74.57 | 97.873..102.61 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_passives_low | 62.548..76.928 | 98..102.73 | copier_phase_margin met, phase_margin met, phase_margin_follower met |

### noise

| Crossing | vn_1mhz_nv | vn_int_uv | Rows |
|---|---|---|---|
| slow_cold | 30.89..32.502 | 68.495..72.086 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| fast_hot_low | 56.484..59.841 | 106.95..117.27 | noise_1mhz met, noise_1mhz_stretch (stretch) missed, noise_integrated met |
| ff_passives_high | 41.301..43.661 | 81.252..87.17 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ss_passives_low | 40.294..42.493 | 87.257..92.176 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |

## Missed rows

Every binding row that applies is met at every crossing.
