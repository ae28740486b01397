# Port blocks drawn in the core

## Failure

With both 10 pF port blocks and the four arm capacitors drawn in the core, the extraction carried each block's bottom plate: 67 fF from gin and from dout to the substrate, and 24 fF more on rfin and rfout from their top plates' straps. S21 at 12 GHz fell from 5.77 to 5.15 dB at slow_hot and from 7.61 to 7.04 dB at tt, and S22 rose to -11.4 dB (sp bench, `signoff sim signoff/pearl_ladder.toml sp --samples 0`, extracted core).

## Cause

Each bottom plate adds a shunt capacitance at the line's end, where the m-derived half-section already has its shunt arm of about 50 fF. A plain 64 fF on gin and dout, added to the landed extraction in a copy of the sp deck, cost 0.24 dB at 12 GHz at slow_hot on either side of the block, because 10 pF is 1.3 ohm at 12 GHz and the two sides are nearly one node there.

## Attempts

Each row is the sp bench at the five locked corners on a copy of the deck, with the blocks' bottom plates either added by hand (first three rows) or extracted (the rest). The two figures are the least S21 at slow_hot, always at 12 GHz, and the greatest S21, always at fast_cold.

| Change | Least S21, slow_hot | Greatest S21 |
|---|---|---|
| 64 fF on gin and dout, arms kept | 5.53 dB | 9.16 dB |
| same, port-end arm capacitors halved | 5.71 dB | 9.24 dB |
| same, port-end arms removed | 5.80 dB | 9.31 dB |
| blocks drawn and extracted, arms kept | 5.15 dB | 8.93 dB |
| extracted, port-end arms removed | 5.62 dB | 9.11 dB |
| extracted, port-end arms removed, end sections at 0.7 of a section | 5.65 dB | 9.11 dB |
| extracted, port-end arms removed, lines at 0.44 and 0.50 nH | 5.81 dB | 9.31 dB |

## Fix

The bottom plate is on the line side, because there its capacitance takes the place of the end's m-derived arm, and the top plate, which has no capacitance to the substrate under the bottom plate, goes to the pad. The port-end arms are removed from both lines, and both lines' sections are 5% longer (gate 0.44 nH, drain 0.50 nH). The arms at the terminated ends stay, with their capacitors drawn in the core. S22 improved with the change, from -11.4 to -17 dB at slow_hot.

The substrate under a bottom plate is not ideal ground. The drawn-ground benches put the kit's cap_rfcmim substrate network (Rsub and Csub for each plate, in parallel) between each port block's substrate capacitance and the band. At slow_hot it takes 0.13 dB more at 12 GHz than the pure capacitance that Magic extracts.
