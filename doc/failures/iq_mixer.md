# iq_mixer

## Coupling loss above 0.3 dB with 4 pF

On the mixer bench at tt with 4.0 pF coupling capacitors, the RF amplitude at the switch nodes was 0.47 dB below the pins (gain -3.65 dB from the pins against -3.18 dB from the switch nodes). The switch node is not a high impedance: the 2 pF IF capacitors hold it through the on switches, so 4 pF (16 ohm at 2.44 GHz) is not small against it. At 6.5 pF the loss was 0.25 dB at tt but 0.40 dB at ff_hot, where the switches are strongest and the capacitors at their low corner. The capacitors are now 8.5 pF per side, which gives 0.18 dB at tt, 0.12 dB at ss_cold, 0.10 dB at ss_hot and 0.28 dB at ff_hot on the mixer bench. On the irr bench, with the real gate waveforms, ff_hot still reads 0.31 dB, just over the 0.3 dB share of the gain budget; the gain from the pins there is -3.89 dB.

## Image leaking into the wanted bin from bias settling

With 20 kohm rhigh bias resistors and 4 pF, the mixer bench with exact quadrature gates at tt read 66 dB of image rejection after 60 ns of settling and 72 dB after 120 ns. That is about 6 dB per 60 ns, the 80 ns time constant of the bias resistor and the coupling capacitor. When the switching starts, charge injection moves the switch-node voltage, which then recovers through the bias resistor. The changing overdrive modulates the image tone's amplitude across the record, and the decaying envelope is not periodic in the 200 ns window, so part of the image lands in the +5 MHz bin. The bias resistors are now 5 kohm (43 ns with 8.5 pF), which gives 78 dB at tt after the same 60 ns; the switch bias also wakes faster.
