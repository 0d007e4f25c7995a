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

All figures are schematic figures from `make crossings` (2026-12-24 04:41 UTC). Each run's deck and
log are in build/crossings/BENCH_CROSSING. A row is a row of signoff/tokap.toml
that applies at the crossing, rows over mismatch samples left out.

### ramp

| Crossing | ramp_err_low_pct | ramp_err_high_pct | ramp_first_pct | ramp_off_na | Rows |
|---|---|---|---|---|---|
| slow_cold | -0.0635 | -0.080167 | 0.056703 | 0.021303 | ramp_corner_error met |
| fast_hot_low | 0.0333 | -0.0073333 | 0.036388 | 0.09693 | ramp_corner_error met |
| ff_passives_high | 0.067033 | 0.0464 | 0.050633 | 0.10458 | ramp_corner_error met |
| ss_passives_low | -0.0419 | -0.047633 | -0.012373 | 0.021375 | ramp_corner_error met |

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
| slow_cold | 1.8617..3.9168 | 436.21..675.82 | 370.74..572.82 | parallel_resistance met, series_resistance met |
| fast_hot_low | 1.8516..9.6685 | 680.2..1058.8 | 294.85..456.93 | parallel_resistance met, series_resistance missed |
| ff_passives_high | 2.9712..10.29 | 653.35..1019.1 | 374.55..580.07 | parallel_resistance met, series_resistance missed |
| ss_passives_low | 1.8617..3.917 | 425.91..659.68 | 293.79..453.88 | parallel_resistance met, series_resistance met |

### stability

| Crossing | pm_deg | pm_follower_deg | Rows |
|---|---|---|---|
| slow_cold | 58.65..87.478 | 98.218..103.04 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| fast_hot_low | 61.653..83.824 | 98.211..103.14 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_passives_high | 59.856..85.666 | 98.114..102.98 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_passives_low | 59.137..81.779 | 98.246..103.09 | copier_phase_margin met, phase_margin met, phase_margin_follower met |

### noise

| Crossing | vn_1mhz_nv | vn_int_uv | Rows |
|---|---|---|---|
| slow_cold | 32.128..33.584 | 70.949..74.662 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| fast_hot_low | 58.457..61.609 | 107.26..115.86 | noise_1mhz met, noise_1mhz_stretch (stretch) missed, noise_integrated met |
| ff_passives_high | 43.524..45.803 | 82.939..88.34 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ss_passives_low | 41.128..43.103 | 90.117..95.117 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |

## Missed rows

| Bench | Crossing | Row | Result |
|---|---|---|---|
| impedance | fast_hot_low | series_resistance | on the schematic: 1058.83 Ohm (at most 1000) at ff_hot vdd=1.71; 9 values from 680.2 to 1058.8, 3 outside |
| impedance | ff_passives_high | series_resistance | on the schematic: 1019.09 Ohm (at most 1000) at ff_rc_high; 9 values from 653.35 to 1019.1, 3 outside |
