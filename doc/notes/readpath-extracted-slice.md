# readpath on the extracted slice

## Finding

Once the slice was drawn, every readpath run failed: the transistor read measures the headroom of the sense stack from inner nodes (xdp.xsense.a, .sa) and the threshold of the input device (@n.xdp.xsense.xn5...), and the extracted netlist flattens the first (xdp.xsense_a) and renumbers every device.

## Fix

readpath reads its transistor read through the schematic slice, under the name doolatch_datapath_schematic beside the netlist's extracted slice, so the headroom and the read bitline levels come from the schematic slice while the offset search uses the extracted one. A unit test checks that the deck instantiates the renamed slice.

The pattern command failed in the same way for a different reason: its cell list lacked the new footer, so the deck had no doolatch_footer. The footer is now listed.
