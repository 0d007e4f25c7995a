# Noise frozen by the copier

Each auto-zero ends by opening the sampling switch, which freezes on the hold capacitor whatever noise the copier's gate carries at that instant. The error budget in the Tokap architecture (section Budgets) allows 60 nA rms of frozen current. The first circuit froze 460 to 490 nA.

The aznoise testbench (benches/aznoise.sp) holds the auto-zero state, with cal and az high, t held at vrst and a free, and runs .noise at the copier's gate from 1 kHz to 1 GHz. The frozen current is the gate's total noise times the copier's gm, which the testbench takes from a 0.1 µA DC step at vx. It also prints the density at 1 MHz referred to vx (in_vx_1mhz_pa).

Figures on the schematic (`signoff sim signoff/tokap.toml aznoise --corner CORNER`, codes 0, 16 and 31):

| Corner | az_noise_na | in_vx_1mhz_pa | gm_copier_us |
|---|---|---|---|
| tt | 112 to 176 | 74 to 116 | 109 |
| ss_cold | 118 to 185 | 73 to 114 | 136 |
| ff_hot | 109 to 172 | 74 to 117 | 92 |

The row is missed by a factor of two to three at every corner.

## Cause

The copier's loop is now 2 to 2.3 MHz wide (see the note on the copier), so the noise that matters lies between a few hundred kHz and a few MHz. The current noise at vx there is 70 to 110 pA/√Hz, against the 40 pA/√Hz that the budget assumes. Any voltage noise in series with the pair's input reaches vx as 27·2πf·C times that voltage, 2.5 mS at 1 MHz, so 40 pA/√Hz needs less than 16 nV/√Hz at the pair's input.

At tt, code 16 and 1 MHz, the largest shares at vx are:

| Device | Share (pA/√Hz) | What it is |
|---|---|---|
| tokap_bias xmr2 | 39 | vcm replica, triode drop |
| tokap_bias xmp1 | 32 | pbias diode, through the vcm replica's sources |
| tokap_bias xmn2 | 25 | nbias diode, through the tails |
| tokap_cmul xm1, xm2 | 23 each | input pair |
| tokap_bias xmp5a, xmp5b | 21 each | vcm replica's sources |
| tokap_cmul xt1 | 18 | tail |

vcm and its replica make about 60 pA/√Hz of the 91 pA/√Hz total. The pair alone gives 33 pA/√Hz, which by itself nearly fills the budget.

## What is left

vcm must be filtered where it enters the pair. A resistor that sets a useful corner makes about as much noise as it removes at 2 pF, so the filter needs several pF, and it must settle within the start of calibration so that a is not released against a moving vcm. A narrower copier loop helps only as the square root of its bandwidth, and a time constant above 0.1 µs no longer settles the first trial's offset. Both are still to be done.
