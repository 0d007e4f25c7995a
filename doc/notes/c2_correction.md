# Correction of C2 from the code found

The search trims the total capacitance at t, Ctot = Ceq + C2, so the MIM corner of C2 (40 pF) moves Ceq the other way. Each percent of MIM corner shifts Ceq by about 0.095% of 420 pF, and the kit's ±12% gives up to ±1.14%, close to one LSB (1.37%). The base capacitor C shares that corner, so the code found measures it. tokap_cal therefore keeps the code found moved by -1, 0 or +1 code from a fixed table of 32 entries. The clock edge that ends the fifth strobe loads the code kept, so the offset search runs at that code and calibration still takes 388 cycles (38.9 us).

## Table

The shifts are derived from the model's trim maps at tt, ss_cold and ff_hot. For each corner the corner's own MIM is divided out of its map. For each code the MIM corner (clipped to ±12%) that puts Ctot on 460 pF at that code is found, and each shift is scored by the distance of the shifted code's Ceq from 420 pF at that MIM corner. The logic cannot tell the corner, so each code takes the shift with the least mean distance over the three corners. The least worst distance gives the same table.

| Code found | Shift | Code kept |
|---|---|---|
| 0 to 6 | +1 | 1 to 7 |
| 7 to 17 | 0 | 7 to 17 |
| 18 to 31 | -1 | 17 to 30 |

The corners' own tables differ from it at three codes only (code 6 is 0 at ff_hot, code 17 is -1 at ff_hot, code 18 is 0 at ss_cold).

tokap_cal holds the table as its two edges, C2_RAISE_LAST = 6 and C2_LOWER_FIRST = 18, and adds +1, 0 or -1 to the code found. No code leaves 0 to 31, because code 31 is never raised and code 0 never lowered. A case statement of 32 constant codes was tried first. Yosys then mapped part of it to a half adder whose sum output drives nothing, and the flow's check that every driver carries parasitics fails on such a net (`signoff sim signoff/tokap.toml flow`). The testbench keeps the table as 32 case items and checks the code kept for every code found, with the offset search at that code.

The table moves 21 of the 32 codes, not only the ends. Without noise a part at the nominal MIM corner finds code 12, a part at ±7% finds code 7 or 17, and a part at ±12% finds code 4 or 22. Inside ±7% C2's error stays below half an LSB, so no shift helps there. Every code found outside 7 to 17 belongs to a part beyond about ±7%, and the map reaches well past the ±12% codes at the top. At the corners the MIM sits near the kit's extremes (+12.7% at ss_cold and -11.1% at ff_hot in the model's parameters), so the parts there find codes 1 to 6 and 17 to 22, and nearly all of them are moved. At tt they find codes 9 to 13 and none is moved.

## Model figures

The figures below come from the model, not from transistors. Each corner's 1,000 draws use seed 20240 and carry the frozen noise (one current a trial, frozen_noise_na rms, fresh at each auto-zero) and the ramp noise in every trial of the search. The errors with and without the table come from the same parts. The runs are `signoff sim signoff/tokap.toml model --corner CORNER --out build/model_c2_CORNER`, whose block parameters equal those of the sign-off of 5dd1d43.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trimmed error, 99.73rd percentile, without / with the table (%) | 2.91 / 2.91 | 4.33 / 2.70 | 2.70 / 2.67 |
| Worst part (%) | -3.26 / -3.26 | -4.62 / -3.07 | +3.28 / -2.93 |
| Mean error (%) | -0.77 / -0.77 | -2.16 / -0.55 | +0.54 / -0.77 |
| Parts within 4% | 100 / 100 | 98.9 / 100 | 100 / 100 |
| Parts moved by the table | 0% | 100% | 99.8% |
| Across the MIM corner's spread (sigma 4%), 99.73rd percentile (%) | 2.95 / 2.83 | 3.57 / 3.14 | 2.95 / 2.80 |

The worst corner falls from 4.33% (ss_cold) to 2.91% (tt). The table lowers the error at ss_cold and ff_hot, and tt is unchanged because no part there finds a moved code. On these figures the table is applied in tokap_cal.

## Caveats

The gain at ff_hot is not robust. With five other seeds (`python3 rtl/tokap_cal_table.py --runs tests/cases/model_runs --check --seed N`, N from 1 to 5) the figure at ff_hot rose in each of them, from 2.30 to 2.71% without the table to 2.67 to 2.97% with it, while the worst corner still fell from 4.24 to 4.64% to 2.86 to 3.05%. The table assumes that C2 is the only error. The model applies the copier's residual (142.1 nA) against the ramp because only its magnitude is known, and with the output conductance this pulls every part by about -0.8%. That adds to C2's error at ss_cold and cancels half of it at ff_hot, so the shift overshoots there. With the residual set to zero (the same command with `--residual-na 0`, seeds 20240 and 1 to 5) the table lowers the error at ss_cold and ff_hot for every seed (ff_hot from 2.91 to 3.12% to 2.12 to 2.45%), and tt is unchanged.

No transistor run has confirmed the table yet. In a whole-circuit run you can read the code found from the analog side: bits 4 to 1 are the trim pins during the fifth trial (trim0 is high there as the trial bit), and bit 0 is the comparator's output (cmp) at the clock edge that ends the fifth strobe. The code kept appears on the trim pins from that edge on.

## Parameters of 51314c9

With the core's Msd and pcas bias of 51314c9, k at ss_cold rose by 1.4% and the corners' own tables moved. `python3 rtl/tokap_cal_table.py --runs FOLDER --check` on that revision's model runs derives a common table whose last raised code is 5, where the logic holds 6. On the same 1,000 draws the two tables give the same trimmed errors (3.08%, 2.84% and 2.68% at the 99.73rd percentile at tt, ss_cold and ff_hot), since no part at those corners finds code 6, so the logic and tests/cases/model_runs keep the table above.

## Regenerating the table

The two edges in tokap_cal and the case items in its testbench are written by rtl/tokap_cal_table.py. After the model's parameters change, run `python3 rtl/tokap_cal_table.py --runs FOLDER`, where FOLDER holds the model bench's run of each corner (by default build/signoff/tokap/spec/model). The script prints each corner's table, the common one and its judgement at each corner, and rewrites both files. `--check` only compares. The logic can hold only a table that runs from +1 through 0 to -1, and the script stops on any other. Copy the three model_params.json files into tests/cases/model_runs as well, because the tests check the logic's table against the one derived from them.
