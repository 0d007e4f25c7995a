# Block benches at the crossings

The corners of the specification pair slow transistors with cold, high passives
and low supply, and fast transistors with hot, low passives and high supply. The
crossings below take each block's shortest bench once to every combination of
tt, ss and ff transistors with both ends of the supply and temperature ranges,
the passives following the transistors as in the locked corners, and to the two
pairings of passives against transistors. They are run outside CI: from the
project's root, `make crossings` runs 84 simulations, 2 at a time, and rewrites this page.

| Crossing | Process, temperature, supply, passives | Corner used |
|---|---|---|
| tt_cold_low | tt, -40 C, 1.71 V, res and cap nominal | tt with temp=-40, vdd=1.71 |
| tt_cold_high | tt, -40 C, 1.89 V, res and cap nominal | tt with temp=-40, vdd=1.89 |
| tt_hot_low | tt, 95 C, 1.71 V, res and cap nominal | tt with temp=95, vdd=1.71 |
| tt_hot_high | tt, 95 C, 1.89 V, res and cap nominal | tt with temp=95, vdd=1.89 |
| ss_cold_low | ss, -40 C, 1.71 V, res and cap high | ss_cold with temp=-40, vdd=1.71 |
| ss_cold_high | ss, -40 C, 1.89 V, res and cap high | ss_cold with temp=-40, vdd=1.89 |
| ss_hot_low | ss, 95 C, 1.71 V, res and cap high | ss_cold with temp=95, vdd=1.71 |
| ss_hot_high | ss, 95 C, 1.89 V, res and cap high | ss_cold with temp=95, vdd=1.89 |
| ff_cold_low | ff, -40 C, 1.71 V, res and cap low | ff_hot with temp=-40, vdd=1.71 |
| ff_cold_high | ff, -40 C, 1.89 V, res and cap low | ff_hot with temp=-40, vdd=1.89 |
| ff_hot_low | ff, 95 C, 1.71 V, res and cap low | ff_hot with temp=95, vdd=1.71 |
| ff_hot_high | ff, 95 C, 1.89 V, res and cap low | ff_hot with temp=95, vdd=1.89 |
| ff_passives_high | ff, 95 C, 1.89 V, res and cap high | ff_rc_high |
| ss_passives_low | ss, -40 C, 1.71 V, res and cap low | ss_rc_low |

ss_cold_low and ff_hot_high are the ss_cold and ff_hot corners of the specification
itself. The supply and temperature crossings are also judged in CI, by the rows
phase_margin_crossings, series_resistance_crossings and parallel_resistance_crossings
of the stability and impedance benches. The crossings
ff_passives_high and ss_passives_low are corners of a configuration
that includes signoff/tokap.toml and adds them, because the locked corners fix
the passives of each process and `signoff sim --at` sets only supply and
temperature. The script writes that configuration to build/crossings/crossings.toml.

## Results

All figures are from `make crossings` (2026-12-25 16:22 UTC), tokap_cmul extracted from its layout and every other block on its schematic. Each run's deck and
log are in build/crossings/BENCH_CROSSING. A row is a row of signoff/tokap.toml
that applies at the crossing, rows over mismatch samples left out.

### ramp

| Crossing | ramp_err_low_pct | ramp_err_high_pct | ramp_first_pct | ramp_off_na | Rows |
|---|---|---|---|---|---|
| tt_cold_low | -0.0293 | -0.0405 | 0.0056016 | 0.025597 | ramp_corner_error met |
| tt_cold_high | -0.0133 | -0.0152 | -0.0025671 | 0.028614 | ramp_corner_error met |
| tt_hot_low | -0.036733 | -0.097933 | -0.068434 | 0.11834 | ramp_corner_error met |
| tt_hot_high | 0.0016333 | -0.0058667 | -0.046169 | 0.12322 | ramp_corner_error met |
| ss_cold_low | -0.0635 | -0.080167 | 0.069611 | 0.02472 | ramp_corner_error met |
| ss_cold_high | -0.025267 | -0.027 | 0.05128 | 0.027805 | ramp_corner_error met |
| ss_hot_low | -0.15927 | -0.25687 | -0.083147 | 0.11066 | ramp_corner_error met |
| ss_hot_high | -0.028133 | -0.037633 | -0.048318 | 0.11435 | ramp_corner_error met |
| ff_cold_low | -0.016133 | -0.0244 | -0.026273 | 0.026387 | ramp_corner_error met |
| ff_cold_high | -0.0040667 | -0.0068 | -0.021068 | 0.029415 | ramp_corner_error met |
| ff_hot_low | 0.0333 | -0.0073333 | -0.060371 | 0.13721 | ramp_corner_error met |
| ff_hot_high | 0.0619 | 0.055833 | -0.045308 | 0.14522 | ramp_corner_error met |
| ff_passives_high | 0.067033 | 0.0464 | -0.058606 | 0.14522 | ramp_corner_error met |
| ss_passives_low | -0.0419 | -0.047633 | -0.0077037 | 0.024719 | ramp_corner_error met |

### comp

| Crossing | comp_delay_ns | comp_ok | comp_offset_mv | comp_static_na | Rows |
|---|---|---|---|---|---|
| tt_cold_low | 21.668 | 1 | 0.0097656 | 4.0514 | comp_decision met, comp_resolves met |
| tt_cold_high | 14.2 | 1 | 0.0097656 | 4.0277 | comp_decision met, comp_resolves met |
| tt_hot_low | 17.397 | 1 | 0.068359 | 6.012 | comp_decision met, comp_resolves met |
| tt_hot_high | 12.937 | 1 | 0.029297 | 5.959 | comp_decision met, comp_resolves met |
| ss_cold_low | 22.017 | 1 | -0.0097656 | 4.1933 | comp_decision met, comp_resolves met |
| ss_cold_high | 16.019 | 1 | -0.0097656 | 4.1891 | comp_decision met, comp_resolves met |
| ss_hot_low | 19.506 | 1 | 0.029297 | 6.2091 | comp_decision met, comp_resolves met |
| ss_hot_high | 14.415 | 1 | 0.0097656 | 6.1571 | comp_decision met, comp_resolves met |
| ff_cold_low | 16.64 | 1 | 0.029297 | 3.8638 | comp_decision met, comp_resolves met |
| ff_cold_high | 12.623 | 1 | 0.0097656 | 3.8632 | comp_decision met, comp_resolves met |
| ff_hot_low | 15.186 | 1 | 0.087891 | 5.8942 | comp_decision met, comp_resolves met |
| ff_hot_high | 11.51 | 1 | 0.048828 | 5.9576 | comp_decision met, comp_resolves met |
| ff_passives_high | 12.097 | 1 | 0.068359 | 5.9041 | comp_decision met, comp_resolves met |
| ss_passives_low | 22.927 | 1 | -0.0097656 | 4.1935 | comp_decision met, comp_resolves met |

### lf

| Crossing | lf_r_kohm | lf_c2_pf | lf_iso_ohm | lf_rst_ohm | lf_leak_na | Rows |
|---|---|---|---|---|---|---|
| tt_cold_low | 3.8919 | 40.198 | 49.439 | 71.353 | 0.01776 | none |
| tt_cold_high | 3.8919 | 40.195 | 33.535 | 53.499 | 0.02064 | none |
| tt_hot_low | 4.1514 | 40.203 | 44.555 | 109.65 | 1.051 | none |
| tt_hot_high | 4.1514 | 40.199 | 35.541 | 84.845 | 0.083619 | none |
| ss_cold_low | 4.3937 | 45.089 | 82.649 | 84.379 | 0.01776 | none |
| ss_cold_high | 4.3937 | 45.085 | 46.596 | 60.604 | 0.02064 | none |
| ss_hot_low | 4.6868 | 45.094 | 56.095 | 128.61 | 0.15793 | none |
| ss_hot_high | 4.6868 | 45.09 | 43.123 | 96.559 | 0.078388 | none |
| ff_cold_low | 3.3481 | 35.564 | 35.423 | 60.448 | 0.017773 | none |
| ff_cold_high | 3.3481 | 35.561 | 26.159 | 47.188 | 0.02064 | none |
| ff_hot_low | 3.571 | 35.569 | 36.668 | 93.554 | 12.477 | none |
| ff_hot_high | 3.571 | 35.565 | 30.109 | 74.377 | 0.15409 | none |
| ff_passives_high | 4.7602 | 45.07 | 30.109 | 74.377 | 0.15409 | none |
| ss_passives_low | 3.2965 | 35.583 | 82.649 | 84.379 | 0.01776 | none |

### impedance

| Crossing | rp_100hz_mohm | rs_1mhz_ohm | ceq_10khz_pf | Rows |
|---|---|---|---|---|
| tt_cold_low | 1.8209..4.9584 | 418.62..644.67 | 352.16..544.18 | parallel_resistance met, series_resistance met |
| tt_cold_high | 2.566..5.2575 | 410.04..631 | 355.4..549 | parallel_resistance met, series_resistance met |
| tt_hot_low | 2.1425..9.1989 | 582.95..906.63 | 348.25..539.65 | parallel_resistance met, series_resistance met |
| tt_hot_high | 2.4633..10.143 | 572.12..888.57 | 350.37..542.56 | parallel_resistance met, series_resistance met |
| ss_cold_low | 1.9588..5.3165 | 398.98..613.58 | 392.41..605.4 | parallel_resistance met, series_resistance met |
| ss_cold_high | 2.6241..5.6544 | 390.34..599.97 | 395.86..610.53 | parallel_resistance met, series_resistance met |
| ss_hot_low | 1.9049..9.6453 | 564.07..876.13 | 388.06..600.33 | parallel_resistance met, series_resistance met |
| ss_hot_high | 1.8019..10.682 | 552.43..856.95 | 390.33..603.45 | parallel_resistance met, series_resistance met |
| ff_cold_low | 1.7405..4.925 | 441.29..680.5 | 314.02..486.03 | parallel_resistance met, series_resistance met |
| ff_cold_high | 2.6131..5.2166 | 432.75..666.74 | 316.92..490.33 | parallel_resistance met, series_resistance met |
| ff_hot_low | 2.0909..8.5142 | 608.09..946.91 | 310.3..481.62 | parallel_resistance met, series_resistance met |
| ff_hot_high | 3.0404..9.3425 | 597.35..928.85 | 312.25..484.29 | parallel_resistance met, series_resistance met |
| ff_passives_high | 3.0402..9.3408 | 596.6..930.34 | 392.12..608.25 | parallel_resistance met, series_resistance met |
| ss_passives_low | 1.9589..5.3169 | 401.62..617.09 | 312.45..481.97 | parallel_resistance met, series_resistance met |

### stability

| Crossing | pm_deg | pm_follower_deg | Rows |
|---|---|---|---|
| tt_cold_low | 61.18..77.729 | 97.871..102.54 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| tt_cold_high | 57.946..76.578 | 97.787..102.41 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| tt_hot_low | 60.639..76.238 | 97.963..102.73 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| tt_hot_high | 59.553..75.669 | 97.91..102.65 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_cold_low | 64.182..82.003 | 97.875..102.53 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_cold_high | 56.872..78.902 | 97.794..102.41 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_hot_low | 63.991..79.639 | 97.979..102.74 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_hot_high | 61.776..78.756 | 97.928..102.66 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_cold_low | 58.881..74.388 | 97.861..102.55 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_cold_high | 57.633..73.823 | 97.781..102.42 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_hot_low | 56.319..72.848 | 97.946..102.72 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_hot_high | 55.537..72.251 | 97.894..102.64 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ff_passives_high | 58.422..75.61 | 97.873..102.61 | copier_phase_margin met, phase_margin met, phase_margin_follower met |
| ss_passives_low | 63.039..76.892 | 97.883..102.54 | copier_phase_margin met, phase_margin met, phase_margin_follower met |

### noise

| Crossing | vn_1mhz_nv | vn_int_uv | Rows |
|---|---|---|---|
| tt_cold_low | 35.651..37.573 | 77.208..81.36 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| tt_cold_high | 35.725..37.626 | 77.581..81.642 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| tt_hot_low | 48.756..51.601 | 93.039..100.39 | noise_1mhz met, noise_1mhz_stretch (stretch) missed, noise_integrated met |
| tt_hot_high | 48.807..51.624 | 93.334..100.52 | noise_1mhz met, noise_1mhz_stretch (stretch) missed, noise_integrated met |
| ss_cold_low | 31.155..32.757 | 69.409..72.948 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ss_cold_high | 31.224..32.805 | 69.814..73.294 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ss_hot_low | 42.014..44.4 | 82.578..88.366 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ss_hot_high | 42.062..44.419 | 82.896..88.576 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ff_cold_low | 40.399..42.646 | 87.185..92.286 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ff_cold_high | 40.462..42.686 | 87.498..92.456 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ff_hot_low | 56.035..59.319 | 106.89..117.12 | noise_1mhz met, noise_1mhz_stretch (stretch) missed, noise_integrated met |
| ff_hot_high | 56.082..59.337 | 107.17..117.16 | noise_1mhz met, noise_1mhz_stretch (stretch) missed, noise_integrated met |
| ff_passives_high | 41.943..44.39 | 82.519..88.812 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |
| ss_passives_low | 40.625..42.806 | 88.373..93.206 | noise_1mhz met, noise_1mhz_stretch (stretch) met, noise_integrated met |

## Missed rows

Every binding row that applies is met at every crossing.
