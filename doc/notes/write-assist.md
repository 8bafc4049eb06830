# Column-supply write assist

This assist and the voltage-mode driver it served were replaced by the deep assist on one MIM capacitor a slice and the current-mode driver (note "Current-mode write"). The note is kept for the figures of the first build.

## Design

Each column has its own cell supply VDDC, which feeds the sources and n-wells of its cells' PMOS drivers. A 3/0.13 um PMOS header in the slice ties VDDC to VDDA. While WA and the column's select are both high, a NAND and an inverter turn the header off and a 1/0.13 um PMOS switch connects VDDC to a 3/2 um NMOS gate capacitor that was reset to ground. The charge shared between the column's supply load and that gate pulls VDDC down by about 0.3 to 0.36 V, which weakens the driver of the old 1 node and lowers the trip of the opposite inverter. WA falls two cycles after it rises, the header restores VDDC, and the written cell then has a full cycle to reach its rails before the wordline falls. No reference line or static current is needed, and the drop follows the supply.

The sequencer raises WE, CSEL and WA together with WLEN at edge 1 (WE and CSEL rose at edge 2 before), so the assist overlaps the full lift of the data line for most of its two cycles.

## Figures

Write testbench (four columns of 16 cells, row decoder, one slice, the footer awake, 16 mismatch samples a corner, every written cell starting from the opposite settled state), run with `signoff sim` one corner at a time on the schematic. The worst rail gap at the 50 % point of the falling wordline is the figure of write_flip. The cells flipped 0.9 to 1.2 ns before WA fell, and all 60 cells that were not written kept their data in every sample.

| Corner | Worst rail gap (%) | Lowest VDDC during the assist (mV) | VDDC below VDDA at the wordline fall (mV) |
|---|---|---|---|
| tt | 3.66 | 840 | 5.2 |
| ss_cold | 2.73 | 780 | 4.3 |
| ff_hot | 4.33 | 890 | 6.3 |
| sf_cold | 2.72 | 780 | 3.7 |
| fs_hot | 4.08 | 748 | 6.8 |

Without the assist the first build gave 75.1 % at ss_cold, 66.9 % at ff_hot and 50.3 % at sf_cold (note "Writes fail in some mismatch samples").
