# Pass gates for the write lift

The voltage-mode write that needed these transmission gates was replaced by the current-mode write, which lifts no line past 0.5 V, and the PMOS halves were removed (note "Current-mode write").

## Design

An NMOS pass gate with its gate at the supply cannot pass a level above VDD - Vtn, and at sf_cold (1.08 V, -40 C, slow NMOS with body effect) that is near 0.5 V. The static write trip of a cell with a strong driver is of the same order (0.54 V at sf_cold for the stand-in cell used before the project's bitcell existed, access 0.15/0.8 um, driver 0.5/0.2 um, load 0.15/1 um, in a slow bitline ramp). Each pass gate of the column mux is therefore a transmission gate. The PMOS takes its gate from the inverted select that the local CSEL buffer already makes. During a read the lines stay under about 0.35 V, where the PMOS is off, so the read path is unchanged.

## Symptom

With 1 um transmission gates and a 1 um write driver, a write of 0 into that stand-in cell still failed at sf_cold in `benches/slice_read.sp`. The data line reached 0.55 V while the bitline behind the pass gate stayed at 0.42 V, although the bitline carries only the small current of the cell's 0 node.

## Cause and fix

Near mid-supply at 1.08 V and -40 C both halves of the gate are weakly on, and the driver was only just stronger than the sense input load. Both were widened to 1.5 um. `sizing/sense_sizing.py` gives the lifts that the driver now holds against the sense input load: 785 mV at ss_cold, 880 mV at sf_cold, 903 mV at fs_hot, 997 mV at tt and 1165 mV at ff_hot. The stand-in cell then wrote at sf_cold.
