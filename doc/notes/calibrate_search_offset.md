# Offset left once calibration is done

After the last strobe the offset search sets tokap_odac so that the chain's DC offset stays cancelled once the copier is off. The project's row offset_after_done holds the DC current into t once done to 0.5 uA at tt, ss_cold and ff_hot over 10 mismatch samples. The whole-circuit sign-off on the extracted core left more than 0.5 uA in 4 of 30 samples, worst 1.02 uA at ff_hot, and 0.16 to 0.55 uA at the nominal corners. Several runs ended on a magnitude of 0, which is what a wrong sign decision gives.

## Search testbench

A calibrate run takes about 8 CPU minutes at one corner, so the search has its own testbench (benches/search.sp, `signoff sim signoff/tokap.toml search --corner CORNER`). It places tokap_top at a fixed trim code (parameter code, 12 by default) and runs the logic in d_cosim. The logic takes its first four trials on a 2 ns clock while the bench holds its outputs at the start levels, and then runs the last trial, the search and done at 10 MHz with every output live. The analog therefore sees exactly one trial, the copier's turn-off and the search as in the whole circuit. The testbench prints:

| Figure | Meaning |
|---|---|
| judge_mv | vx against the comparator's reference at each of the six strobes |
| odac_code | the code found, positive where it sources current into vx |
| idc_done_ua, idc_done_abs_ua | DC current into t 4.2 to 4.9 us after done, t held at the reset pin (0.85 V) as in the calibrate testbench |
| idc_zero_ua | the same with the magnitude bits cleared, which is the offset that the search had to find |

The run takes 15 to 30 minutes, most of it in the transient of the extracted core, so it is not much shorter than a calibrate run. It is a design aid and gates nothing.

## What the testbench shows

At ff_hot without mismatch, with the search as it stood, vx rose by 455 mV in the open cycle of the sign decision, while the offset to be corrected was about 0.2 uA. The copier's turn-off (its cascode nodes leaking into vx, see the note on the offset search with vx shorted through the copier's sampling switch) is still under way 100 to 200 ns after copy falls, and it decides the sign whenever the offset is smaller than about 1 uA. The later decisions show that vx carries only about 0.25 pF once open (0.3 uA moved it by 175 mV in a cycle), so the comparator sees large swings and its own offset does not limit the search.

The DC current into t once done was still drifting 4 us after done (0.44 uA at 16.5 us, 0.33 uA at 19.5 us in the same run), while the search had seen about 0.2 uA. The done state (ramp and copier bias off, only the sign's array of tokap_odac powered) therefore moves the chain's offset by 0.1 to 0.2 uA against the state in which it is measured. That part cannot be trimmed by the search.

## Attempts

1. The p bits of tokap_odac pass their current to vx through a transmission gate whose pfet was a standard-Vt device. At ss_cold its Vt with body effect is about 1.2 V, so for vx above 0.85 V the cascode drain had to rise to 1.22 V and the p cascodes sat at the edge of triode (see the note on the offset DAC's sourcing switch). The pfet of the p bits' gates is now pfet_01v8_lvt. In an op sweep of tokap_bias and tokap_odac alone (schematic, full scale sourcing, cal low), the cascode drain now follows vx within 6 mV from 0.5 to 1.25 V at ss_cold, and the full scale moves by 10 nA over that range. With the search as it stood, the search testbench at ff_hot gave code -0 and 0.44 uA into t once done (extracted core, from a copy of the search testbench with one wrdata line added for the waveforms, run by `signoff sim` at ff_hot). The baseline run before the change gave the same 0.44 uA (`signoff sim signoff/tokap.toml search --corner ff_hot --out build/s0_ff_hot`), so the switch was not what limited the search at ff_hot.
2. The search now holds vx at vthr for 6 cycles after copy falls before the sign decision, so that the copier's turn-off has 600 ns to die away. The cycles are paid for by clearing vx in the second half of each judge cycle instead of in a cycle of its own, so each decision takes two cycles and the search still takes 18 (6 + 6 x 2) and calibration 388 cycles. tokap_ocomp has latched by the falling edge, and its SR latch holds the decision while vx is cleared. The clear in the second half is the AND of a falling-edge flip-flop and strobex, each changing on a different edge, so clearx cannot glitch. The logic testbench checks that clearx is low 10 ns after the rising edge of every judge cycle and high 10 ns after its falling edge, and it drops en in the clear and in each step of a decision. The confirming run is `signoff sim signoff/tokap.toml calibrate --corner tt -j 1 --out build/c1_tt` (extracted core, no mismatch). It found trim code 11 and offset code +1 and left -0.160 uA into t once done, against -0.549 uA (offset code -0, a wrong sign) in the last whole sign-off. The same run gave a Ceq error of 0.45%, 38.90 us to done, 158.0 uA of quiescent current and 0.090 uA of idle current in the calibration blocks. The same command went on to the first four mismatch samples at tt before it was stopped:

| tt | Sign-off before the attempts: code, uA | After attempts 1 and 2: code, uA |
|---|---|---|
| nominal | -0, -0.549 | +1, -0.160 |
| sample 1 | -3, 0.576 | -4, 0.194 |
| sample 2 | -7, 0.293 | -8, -0.112 |
| sample 3 | -12, 0.114 | -16, -1.493 |
| sample 4 | -0, 0.299 | 0, 0.299 |

Three runs improved and sample 3 got much worse. There the MSB was kept and every lower bit rejected. Sample 3 carries an offset of about 4 uA, which drives vx to a rail within the sign decision's open cycle, and half a cycle of clear does not bring it back to vthr before the first magnitude decision opens. The row judges the worst sample, so the logic was returned to three cycles a decision with vx cleared for a whole cycle (attempt 1 stays). The six cycles before the sign decision need five more cycles than calibration_time_margin leaves, unless the trials give them up.

| Run | Search | odac_code | idc_done_ua |
|---|---|---|---|
| search, ff_hot, before the attempts | 3 cycles a decision | not read | 0.442 |
| search copy, ff_hot, attempt 1 | 3 cycles a decision | -0 | 0.442 |
| calibrate, tt, attempts 1 and 2 (attempt 2 not kept) | 6 clear cycles, 2 a decision | +1 | -0.160 |

Neither attempt addresses the 0.1 to 0.2 uA by which the done state moves the offset, nor the copier's turn-off itself, which belongs to tokap_az: its cascode nodes bs and cs must be clamped while its enable is low, so that vx is within a few tens of nA of the offset 100 ns after copy falls.

3. While copy is low, tokap_az now drives bs to vss (xkb) and cs to vdd (xkc), the rails that reverse-bias the two cascodes of the copier. Before this, bs was kicked to 1.85 V at turn-off and drifted back through the lvt cascode xbc into vx, and cs was pulled to -0.16 V and recovered over microseconds through xmcc. In a deck of tokap_az and tokap_bias alone at ff_hot (schematic, vx joined to 0.85 V, 0.2 uA into vx, copy falling at 2.1 us, build/toff/base.sp and clamp.sp, plain ngspice), the current of tokap_az into vx 50 ns after copy falls went from 12 nA to below 1 nA and from 7 to 8 nA later to below 0.2 nA. The open switch leaks 2.6 pA while the copier tracks. The turn-off of tokap_az alone therefore never explained the 455 mV seen in the whole circuit, and the rest of that rise comes from the blocks that change state with copy (tokap_odac's array power among them). With the clamps and the lvt output switch (see the note on the offset DAC's sourcing switch), `signoff sim signoff/tokap.toml search --corner ff_hot --out build/s3_ff_hot` (extracted core, no mismatch) found code -1 and left 0.013 uA into t once done, against code -0 and 0.442 uA before, with 0.421 uA to find. `signoff sim signoff/tokap.toml calibrate --corner tt --samples 0 -j 1 --out build/cal3_tt` found trim code 11 and offset code -0 and left -0.515 uA once done (-0.549 uA in the last whole sign-off), with a Ceq error of 0.45%, 38.90 us to done, -87.9 nA of residual and +64 nA of a_release_na. The sign is still wrong at tt, so the row misses. No mismatch samples were run.
