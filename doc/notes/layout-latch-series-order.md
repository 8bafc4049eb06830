# Series order in the sense latch

## Finding

The first layout of the NOR SR latch in the sense amplifier failed LVS with "nets wired differently" on held, setin and rstin. Each NOR's PMOS pair had the input nearest VDD and the input nearest the output swapped against `doolatch_sense`.

## Cause

The layout script drew every two-input gate with its series pair in one order. In the schematic, the input on the VDD side is setin for one NOR and rstin for the other, so one of the two gates was always drawn the wrong way round. Netgen does not exchange series transistors, so the stack must follow the schematic.

## Fix

The two-input gate in `layout/datapath.py` takes the strip of its series pair that goes to the supply (`supply`), and each gate is drawn with the order that its schematic gives. The sense amplifier then matched in LVS under `signoff run` on a configuration that lists it alone.
