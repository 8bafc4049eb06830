# Metal1 space between the input load rows

## Finding

`layout/rules.py` reported two Metal1 spaces of 0.215 um against 0.22 um between the two rows of the input loads N1/N2. The kit's DRC deck, as signoff runs it, passed the same layout.

## Cause

The metal1 block that ties each dummy of the lower row to VSS ends at its gate pad, 0.215 um below the 0.44 um VSS rail of the upper row, and the two run side by side for 1.6 um. The rail is wider than 0.3 um, so the wide-line space of 0.22 um applies.

## Fix

The upper row was moved up by 0.05 um. Both rules of the script pass on the slice, and the kit's DRC still passes.
