# Phase margin of the core with larger mirrors

With the first mirror four times larger, the scaled loop kept 36.6 deg at ff_hot and code 31 (stability testbench, Tian's probe between vok and t), against the 50 deg of phase_margin.

## Cause

The pair's drain d1 is the slowest mirror node: five pfet units at 1.7 µA with their gates on it. Raising the capacitance of d1 by 20 fF cost 3.6 deg at ff_hot, more than any other node. The crossover itself cannot move down, since it follows k·gmo/Cc, gmo is fixed by the series resistance and Cc already fills its 5,000 µm².

Two remedies that looked cheap did not work. Narrower cascodes on the copies (xs1pc, xs2pc) gave 11 deg, but they left the copies at a different drain voltage from their wide-swing diodes, which moved k by 18% and the offset at vx to 3 to 9 µA. Narrowing the diodes' cascodes as well, to keep the density, slowed each diode's own loop and gave the phase back.

## Fix

Two compensation elements were added in tokap_cmul:

- A 2 kOhm res_high_po (xrcc) in series with Cc puts a zero near 8 MHz. It brought about 10 deg at 1 kOhm; above 2 kOhm it adds nothing.
- A 1.35 pF MIM at nb (xcnb) slows the side-b path, which reaches vx through one mirror more than side a. Below crossover the loop then runs through side a alone, which removes the dip of the two paths' sum. It costs series resistance at 1 MHz (about 30 Ohm at ff_hot, code 0), so it is sized on both rows.

The pair's tails were raised to 6.5 µA at the same time, which brings the series resistance at ff_hot and code 0 from 973 Ohm down to 923 Ohm for about 3 deg of margin.

Figures on the schematic (`signoff sim signoff/tokap.toml stability --corner CORNER --samples 0`, codes 0 and 31):

| Corner | pm_deg | pm_follower_deg | fc_mhz |
|---|---|---|---|
| tt | 56.2 | 98.2 | 6.8 to 12.0 |
| ss_cold | 54.8 | 98.2 | 8.9 to 16.4 |
| ff_hot | 53.9 | 98.1 | 5.4 to 8.9 |

## Extracted layout

The drawn core, extracted with its wiring capacitance, lost about 6 deg against the schematic. At ff_hot and code 31 the scaled loop kept 48.1 deg, and tt and ss_cold kept 51.4 deg. The series resistance stayed at 933 Ohm (ff_hot, code 0).

### Cause

The wiring loads the same mirror nodes that limit the schematic. Removing the extracted capacitance of d1 alone gave back 8 deg at ff_hot, and removing that of d1, d2, g3p, s1p, n2 and s3p gave 59.7 deg. The placement already keeps the groups on those nets together, and neither three to six rows nor tighter track and riser pitches brought the wiring of d1 under 43 fF.

The cheaper node to speed up is g3p. It carries the gates of every p unit of the last stage and of the trim, about 130 µm² of lvt pfet in 6/1.5 µm units. Shrinking those units at the same W/L moves its pole up with the square of their length, and leaves the current densities, and so k and the headroom, unchanged. Their mismatch grows with the inverse of the length, which sets how far they can shrink: at 4.5/1.125 µm the loop kept 53.5 deg at ff_hot, but the spread of k reached 1.97% at ff_hot and code 0 (10 samples), against 2%.

Other remedies were tried on the extracted core at ff_hot and code 31:

| Change | Phase margin | Cost |
|---|---|---|
| xrcc at 3 kOhm | +1.5 deg | about 9 deg at ss_cold, where the crossover moves up |
| xcnb at 30 x 30 µm | +3 deg | 63 Ohm of series resistance |
| 12.2 µm bias reset sources (2.1 µA in the loads) | +2.6 deg | a quarter of the parallel resistance at ss_cold, and more chain offset |
| pair at 12/2 µm | +2.5 deg | 45 Ohm of series resistance |
| pair at 12/1.5 µm | +2.9 deg | 18 Ohm of series resistance |

### Fix

Two changes were made in tokap_cmul and the trim:

- The p units of the last stage and the trim are 5/1.25 µm instead of 6/1.5 µm (W/L = 4 as before).
- The pair is 12/1.5 µm instead of 20/2 µm. It keeps its W/L, and so its gm, while its drain junction and overlap at d1 shrink by 40%.

The bias reset, Cc, xrcc and xcnb are unchanged.

Figures on the extracted core, with every other block on its schematic and tokap_odac at full-scale magnitude in both testbenches (`signoff sim signoff/tokap.toml stability --corner CORNER --samples 0`, and the same for impedance):

| Corner | pm_deg, code 0 | pm_deg, code 31 | pm_follower_deg | pm_copier_deg | rs_1mhz_ohm, worst |
|---|---|---|---|---|---|
| tt | 81.2 | 58.3 | 98.0 | 89.3 | 798 |
| ss_cold | 86.2 | 60.2 | 98.0 | 75.7 | 679 |
| ff_hot | 76.5 | 54.1 | 97.9 | 89.9 | 948 |

Together the changes lower the parallel resistance at ss_cold by about 3% (1.86 MOhm at code 31 and t = 0.5 V, against 1.93 MOhm), because the p bottom devices under the L = 2 µm cascode are shorter. At t = 0.8 V and ss_cold the impedance testbench reads 0.22 to 0.35 MOhm, and it reads the same with the original core (0.23 MOhm at code 31), so that dip does not come from these changes.

## Side b enlarged for matching

The nb units (xnb, xvon, xs1n) and the p2 units (xp2, xs2p) were made four times larger at the same W/L to lower the chain offset (see the note on matching of the multiplier core, attempt 2). Their gate capacitance slows side b further, which raised the phase margin at ff_hot and code 31 to 60.8 deg but the series resistance at ff_hot to 980.8 Ohm with xcnb at 22.5 × 22.5 µm. xcnb is now 18 × 18 µm (about 0.65 pF). On the extracted core the scaled loop keeps 58.1 deg at ff_hot, 60.8 deg at ss_cold and 62.3 deg at tt, and the series resistance at ff_hot is 933.5 Ohm (`signoff sim signoff/tokap.toml stability --corner tt,ss_cold,ff_hot -j 1 --out build/fin_stab`, the same for impedance).

## Series resistance at the low-supply crossing

In the crossing table "Block benches at the crossings", the extracted core missed series_resistance at ff, 95 C and 1.71 V with xcnb at 18 × 18 µm: 1011.6 Ohm at code 0, against 1000 Ohm (`signoff sim signoff/tokap.toml impedance --corner ff_hot --at vdd=1.71 --samples 0 -j 1 --out build/rs_base`). The nominal ff_hot corner reads 933.2 Ohm. Every code-0 point misses (1009.4 to 1011.6 Ohm over t), so the lower supply acts on the whole loop rather than on the headroom at one level of t. The target was 980 Ohm or less, to keep 20 Ohm of margin.

### Attempts

Each figure below is from the extracted core. The series resistance is the worst point at the crossing (code 0), and the phase margin is the worst at ff_hot (code 31), where it is tightest. Before the change these read 1011.6 Ohm and 58.2 deg.

1. **Smaller xcnb, 14 × 14 µm.** Going from 22.5 µm to 18 µm sides had lowered the series resistance at ff_hot by 47 Ohm for 2.7 deg, so about 120 µm² less MIM was expected to bring 30 Ohm. It gave 981.0 Ohm and 55.0 deg (`signoff sim signoff/tokap.toml impedance --corner ff_hot --at vdd=1.71 --samples 0 -j 1 --out build/rs_a14`, and `signoff sim signoff/tokap.toml stability --corner ff_hot --samples 0 -j 1 --out build/pm_a14`). The row is met, but with 19 Ohm of margin. With 12 × 12 µm the same commands (build/rs_a12, build/pm_a12) gave 970.6 Ohm and 53.2 deg.

2. **More tail current, loads unchanged.** The earlier step of the tails (see Fix above) suggested a better trade than xcnb. The tails went from 4.3/4 µm to 4.65/4 µm (about 7 µA) and the bias reset sources xra and xrb from 13.2/6 µm to 14.6/6 µm (about 5.3 µA), so the loads stay at 1.7 µA. The crossing read 971.0 Ohm and ff_hot kept 56.9 deg (build/rs_t70 and build/pm_t70, same commands). A full step, 5/4 µm tails with 16/6 µm sources, gave 938.0 Ohm and 55.6 deg (build/rs_t75 and build/pm_t75). The half step, however, lowered the parallel resistance at ss_cold by about 15% at every code and level of t, to 1.305 MOhm at code 31 and t = 1.1 V against 1.5 MOhm, where the same run reads 1.541 MOhm before the change (`signoff sim signoff/tokap.toml impedance --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/t70_imp`, and `--corner ss_cold --out build/base_imp_ss` before it). The earlier trial of 12.2 µm reset sources lost a quarter of the parallel resistance in the same way. With 2.7% of margin on that row, no step of the tail current fits. Not kept.

3. **xcnb at 13 × 13 µm** (about 0.35 pF). This is the design kept. The crossing reads 975.5 Ohm (`signoff sim signoff/tokap.toml impedance --corner ff_hot --at vdd=1.71 --samples 0 -j 1 --out build/rs_fin171`), which leaves 24.5 Ohm of margin, and ff_hot keeps 54.1 deg at code 31 (`signoff sim signoff/tokap.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/rs_stab`). Against attempt 2 it gives up 2.8 deg, but it leaves every DC level as it was.

### Design kept

Guard rows on the extracted core, before and after the change (`signoff sim signoff/tokap.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/rs_stab`, and the same for impedance and noise in build/rs_imp and build/rs_noise). The crossing at 1.71 V was run with `--corner ff_hot --at vdd=1.71` (build/rs_stab171 and build/rs_fin171). The crossing with high passives was run with `--corner ff_rc_high` on build/rs_cross.toml, a copy of the configuration that `make crossings` writes (build/rs_stab_rch and build/rs_imp_rch). The figures before the change come from the same commands on the earlier netlist (build/base_stab, build/base_imp, build/base_noise, build/base_stab_rch and build/base_imp_rch).

| Row | Corner | xcnb 18 × 18 µm | xcnb 13 × 13 µm |
|---|---|---|---|
| phase_margin | tt | 62.8 deg | 59.5 deg |
| phase_margin | ss_cold | 66.0 deg | 63.5 deg |
| phase_margin | ff_hot | 58.2 deg | 54.1 deg |
| phase_margin | ff, 95 C, 1.71 V | 61.3 deg | 56.9 deg |
| phase_margin | ff, 95 C, 1.89 V, res and cap high | 60.6 deg | 56.8 deg |
| series_resistance | tt | 775.4 Ohm | 752.5 Ohm |
| series_resistance | ff_hot | 933.2 Ohm | 901.2 Ohm |
| series_resistance | ff, 95 C, 1.71 V | 1011.6 Ohm | 975.5 Ohm |
| series_resistance | ff, 95 C, 1.89 V, res and cap high | 949.0 Ohm | 902.2 Ohm |
| parallel_resistance | ss_cold | 1.541 MOhm | 1.541 MOhm |
| noise_1mhz | ff_hot | 60.6 nV/√Hz | 58.5 nV/√Hz |
| noise_integrated | ff_hot | 116.8 µV | 114.6 µV |

At tt and ss_cold the noise density at 1 MHz is 44.1 and 32.5 nV/√Hz after the change.

The MIM at nb sets no DC level, so the parallel resistance and the offsets do not move. The chain offset at ss_cold reads 3.02, 3.73 and 4.64 µA σ at codes 0, 16 and 31 (`signoff sim signoff/tokap.toml offset --corner ss_cold --samples 10 -j 2 --out build/rs_off`), to the last digit the same as the earlier netlist with the same command (build/base_off), so the samples drew the same values. The core's own configuration passes DRC, LVS and core_gain (`signoff run signoff/tokap_cmul.toml -j 1`).
