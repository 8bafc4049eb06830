# Clamp relaxation at sleep entry

## Finding

With the half-supply clamp (pmos of 0.15/200 um), the standby testbench at ff_hot gave no leakage figure. Its post stopped with "not settled: the mean moved by 0.0113 between the halves of the window". VSSC rose to 0.72 V by 4 us, well above the clamp's settled 577 mV, fell to 5 mV by 5 us and was climbing again at the end of the 12 us run. A copy of the footer testbench that started awake and let SLEEP_N fall showed the same relaxation, with a period of about 10 us. The footer testbench itself does not show it, because its transient starts from the settled operating point and nothing disturbs the loop.

## Cause

XS (0.15/200 um, gate on VSS) ran in moderate inversion, with 0.23 pF of gate capacitance at its settled bias of 3.8 nA at ff_hot. While VSSC rose, XS's drain supplied part of the growing channel charge, so the node follow was pulled below VSS and XK stayed off until VSSC was far above its settled level. Once follow rose, the same charge held it up while VSSC fell, and XC3's 3.8 nA discharged it only over several microseconds, so XK pulled VSSC almost to VSS.

## Fix

XS is now a single 0.15/10 um pmos with its well on VDD (note "Operating point of the sleeping array at ss_cold"). Its gate is 1.5 um2, a twentieth of the old one, and it runs in weak inversion at 35 nA at ff_hot and 30 pA at ss_cold.

Sleep entry was simulated in copies of the footer testbench that start from the settled sleep, wake at 20 ns, stay awake until 300 ns and then let SLEEP_N fall. In every case VSSC first rises as the array's leakage charges the rail, at 0.5 to 1 nA at ss_cold and about 10 nA at tt, and the clamp then takes over.

| Corner | VSSC reaches the clamp | Overshoot | Then | Settled level |
|---|---|---|---|---|
| tt | 52 us after SLEEP_N falls | 486.3 mV, 1.7 mV above | within 0.5 mV from 62 us on | 484.6 mV |
| ss_cold | 650 us after SLEEP_N falls | 450.7 mV, 16 mV above | damped ringing with a period of about 130 us, lowest 425 mV, within 2 mV from 0.97 ms and 1 mV from 1.1 ms | 435.0 mV |

Neither run shows relaxation. The ss_cold loop is slow and underdamped because its bias is only 30 pA, but VSSC stays between 425 and 451 mV once the clamp takes over, and it settles at the level of the footer testbench's operating point. The standby testbench at ff_hot, which enters sleep from an access, settled with VSSC at 566.7 mV and gave leakage_na = 979.1.

## Open

Sleep entry from the awake state was simulated at tt, ss_cold and, through the standby testbench, at ff_hot, and not at the other corners or crossings.
