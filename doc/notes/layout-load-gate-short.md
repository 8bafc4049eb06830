# Sleep line shorted to ground at the input loads

## Finding

The first LVS run of the sense amplifier found the net awake joined to VSS. The gates of N1/N2 and the output of the sleep buffer were on the port VSS.

## Cause

The awake line reached the load gates on metal1 at the height of their gate pads, and the metal1 block that ties the dummy at the end of each load row to VSS covers that height.

## Fix

The line now runs on metal2 from the left edge to the first load gate, and only the short bar between the two gates stays on metal1. LVS of the sense amplifier alone then matched.
