# Pass-gate row at the slice edges

## Finding

The first draw of the column periphery failed NW.c (NWell enclosure of P+ Activ, 0.31 um) at both slice edges in the pass-gate row, and at the left edge in two buffer rows.

## Cause

Each 3.8 um column holds two 0.81 um transmission-gate halves with the clamps and header between them, which leaves 0.59 um between the outer PMOS of neighbouring columns. That is less than two well enclosures, so the PMOS next to a slice edge sat 0.29 to 0.3 um inside a well that ends at the edge.

## Fix

The PMOS pair of every column is placed 0.05 um inside the NMOS pair, and the strips are joined across the offset on metal1. The buffers at the left edge moved in by 0.01 to 0.1 um. The PMOS pSD of the columns then came within 0.09 um of each other (pSD.b), so the pass-gate row carries one pSD strip across the whole slice, which also merges with the neighbouring slice's. The kit's DRC then passed with the well inside the slice.
