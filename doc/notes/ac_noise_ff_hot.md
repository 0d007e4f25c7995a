# Filter noise at ff_hot

The noise testbench runs .noise at vctrl on the whole filter with calibration idle, code 16, and cp held at 0.8 V through an inductor that is open above 10 Hz. The specification limits the density at 1 MHz to 80 nV/√Hz and the noise integrated from 100 kHz to 10 MHz to 300 µV rms. On the schematic both rows are missed at ff_hot, and tt keeps less than 4% of margin at 1 MHz.

| Corner | vn_1mhz_nv (nV/√Hz) | vn_int_uv (µV rms) |
|---|---|---|
| tt | 77.0 | 281.3 |
| ss_cold | 67.5 | 260.5 |
| ff_hot | 91.0 | 307.9 |

The stretch limit of 50 nV/√Hz is missed at every corner.

## Where the noise comes from

At ff_hot and 1 MHz the multiplier core gives 78 nV/√Hz and the bias block 47 nV/√Hz, which together make 99.5% of the noise power at vctrl. R gives 5.8 nV/√Hz, as expected. Most of the core's share is flicker noise (66 nV/√Hz), even at 1 MHz.

| Device | Share at vctrl, ff_hot, 1 MHz | Flicker part |
|---|---|---|
| tokap_cmul xnb (side b nMOS diode, 0.5/0.5 µm) | 48.2 nV/√Hz | 45.4 nV/√Hz |
| tokap_cmul xvon (sense output nMOS source, 0.5/0.5 µm) | 27.7 nV/√Hz | 26.1 nV/√Hz |
| tokap_bias xmn1 (pbias branch copy) | 27.4 nV/√Hz | 17.9 nV/√Hz |
| tokap_bias xmr1, xmr2 (vcm replica) | 19.9 and 18.3 nV/√Hz | mostly thermal |
| tokap_cmul xn2 (stage 2 input diode) | 19.1 nV/√Hz | 18.0 nV/√Hz |

The architecture's noise budget (Tokap architecture, section Budgets) expects about 38 nV/√Hz in total. The short, narrow nMOS devices in the first mirror and at the sense output carry most of the excess, so their gate area is the first place to look. The bias lines nbias, pbias and vcm reach the core without filtering, which accounts for the bias block's share.

## Reproducing

Run `signoff sim signoff/tokap.toml noise --corner ff_hot`. The first noise line of the bench already asks for the share of every device (its last argument), so you can list them by writing the noise1 plot to a raw file from the control block.

## Fix

The matching work on tokap_cmul (see the note on the core's matching) took out most of this flicker noise: the first mirror's units are now 2 µm² (pfet) and 16 µm² (nfet, side b), the stage-2 reset and its pfet mirror are gone, and the roll-off at nb (a 0.65 pF MIM with the gates of the side-b units) filters the side-b path above 1 MHz. The vcm replica in tokap_bias runs two branches for half the impedance and has a 1.8 pF capacitor.

The noise testbench now runs codes 0, 16 and 31. Figures on the schematic (`signoff sim signoff/tokap.toml noise --corner CORNER --samples 0`):

| Corner | vn_1mhz_nv (nV/√Hz) | vn_int_uv (µV rms) |
|---|---|---|
| tt | 43.4 to 45.5 | 85.2 to 90.3 |
| ss_cold | 32.1 to 33.6 | 71.3 to 74.9 |
| ff_hot | 55.7 to 58.9 | 104.1 to 112.1 |

Both rows keep at least 25% of margin at every corner and code. The stretch limit of 50 nV/√Hz is met at tt and ss_cold and missed at ff_hot. R still gives 5.8 to 6.1 nV/√Hz at ff_hot and 1 MHz, so the check that the resistor makes noise holds.
