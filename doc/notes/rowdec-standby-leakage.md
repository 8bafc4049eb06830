# Standby leakage of the row decoder

## Finding

A first sizing of the row decoder put the wordline drivers and the predecode line drivers on VDD, each with an 8 um PMOS at 0.13 um. At process ff, 1.32 V and 85 C it drew 739 nA in standby, seven times the 100 nA that the standby budget gives the row decoder (Doolatch architecture, Budgets). A longer driver channel does not close the gap. At 0.2 um the PMOS leaks a quarter as much per micron, but a wordline rise near 110 ps at ss_cold into 60 fF then needs about 12 um, and from the table below 16 such drivers alone would draw about 190 nA.

Lengthening the NMOS makes matters worse. The kit's lv NMOS shows a reverse short-channel effect, so its off current rises with length.

| Length (um) | NMOS off current (nA/um) | PMOS off current (nA/um) | PMOS on current at ss_cold (uA/um) |
|---|---|---|---|
| 0.13 | 1.88 | 4.26 | 126 |
| 0.20 | 5.41 | 1.01 | 86 |
| 0.30 | 9.91 | 0.55 | 64 |
| 0.50 | 13.1 | 0.33 | 43 |

Off currents are at ff, 1.32 V, 85 C with the drain at the supply, on currents at ss, 1.08 V, -40 C with gate and drain at the supply, for 1 um wide devices with the junction areas of the kit's standard cells. They come from operating points run by hand in ngspice with the corner sections of the kit's model library.

## Fix

The 16 wordline drivers and the 8 predecode line drivers take their supply VDRV through one 60 um PMOS header. It was first switched by WLEN and now follows SLEEP_N (note "Access energy of the row decoder"), so it is on whenever the macro is awake. In sleep the header is off, and the leakage of those 24 PMOS runs through it in series, which leaves 1.0 nA at ff_hot. Every NMOS stays at 0.13 um. The WLEN buffer's PMOS, the only large PMOS that is off in standby and not behind the header, is at 0.2 um.

The header costs about 60 ps of WLEN to wordline delay at ss_cold, because VDRV dips to 0.97 V while a wordline and two predecode lines charge. That comparison, like the first sizing above, was made with decks run by hand during sizing and is not repeated by a committed testbench.

What remains at ff_hot is 98 nA, independent of the address held. Most of it is NMOS gate tunnelling and the off stacks of the 16 NAND2 gates. The standby testbench gives it in sleep (98.08 nA at ff_hot with the header on SLEEP_N). The rowdec_check testbench takes its operating point awake, so since the header follows SLEEP_N it prints the awake idle current (97.8 nA at ff_hot before the change, 890 nA after).

## Hazard for a transient measurement

In sleep VDRV settles below VDD (35 mV at ss_cold, 175 mV at tt and 230 mV at ff_hot). Right after an access VDRV is at VDD, and the drivers discharge it instead of drawing from VDD. Idle current taken from a transient in that window reads low, but by at most the header's own current of about 1 nA.
