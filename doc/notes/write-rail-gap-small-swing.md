# Rail gap of the small-swing write

## Symptom

The first cut of the current-mode write driver set its current with a PMOS (0.4/0.3 um, gate on the flip-flop) behind each separating switch, and kept the 3 um VDDC header. On the nominal sample of the write testbench (schematic) it flipped every cell, but the rail gap at the wordline fall was 10.87 % at fs_hot, against the 10 % of write_flip, and 9.04 % at tt, 9.20 % at ff_hot, 7.78 % at ss_cold and 6.85 % at sf_cold. The written bitline peaked at 163 mV at ss_cold and 415 mV at ff_hot.

## Cause

With the driver's lift still on the bitline when the wordline falls, the written cell's new 1 node feeds current through its access device into a bitline at a few hundred millivolts, much as in a read. Three things keep it from VDDA at the 50 % point of the wordline fall (nominal samples; the droop is taken 0.25 ns before that point, and the dip from there to it):

| Part of the gap | ff_hot | fs_hot |
|---|---|---|
| VDDC below VDDA, 3 um header | 16 mV | 23 mV |
| PMOS droop under the access current | 51 mV | 72 mV |
| Dip while the wordline falls | 54 mV | 16 mV |
| Written bitline | 403 mV | 230 mV |

The lift that a PMOS current source holds against R_in of the sense input (an NMOS) goes as the PMOS strength over the NMOS strength, and the droop goes as the access NMOS over the cell's PMOS, so both are worst at fs_hot. The voltage-mode driver lifted the bitline to about 1 V, where neither the droop nor the dip occurs.

## Fix

The header was widened to 6 um, which took the VDDC shortfall at fs_hot to 10.4 mV and the gap there to 9.43 %. The current is now set by an NMOS (0.4/0.5 um, gate on the flip-flop, drain on the PMOS switch), so the lift follows the NMOS corner as R_in does and is largest where the access device is strongest: 330 mV at fs_hot and 449 mV at ff_hot, against 240 and 416 mV for a PMOS sized for the same ff_hot lift. A wider PMOS source (0.6/0.3 um) had given 8.73 % at fs_hot but a 510 mV bitline at ff_hot. With the NMOS the nominal gaps are 8.09 % at fs_hot, 8.28 % at ff_hot and 7.32 % at tt (droop 45 and 44 mV, dip 31 and 59 mV at fs_hot and ff_hot), and over 16 mismatch samples at every corner the worst is 8.73 % (figures in the note "Current-mode write").

## What is left

The gap stays near 8.7 % at ff_hot and fs_hot, above the 5 % that the write was aimed at. Between the PMOS variants, 47 mV more lift at fs_hot bought 0.7 % of gap, so 5 % would need a lift near 0.55 V at fs_hot while ff_hot is already at 455 mV of the 500 mV allowed. A smaller gap needs the bitline held higher at the wordline fall without more swing elsewhere, for example with the sense input loads off while WE is high (a change of the sense amplifier that has not been simulated).
