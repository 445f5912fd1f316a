# lo_buffer

## Third harmonic above -50 dBc at the slow corners with a 4 mA tail

With a 4 mA tail, 224 ohm loads and a 250 um pair, the buffer bench read -48.8 dBc of third harmonic at the filter input at ss_cold and -47.6 dBc at ss_hot (0.4 V EMF, 0.32 V at the filter), against -55.9 dBc at tt. The filter's input admittance (about 480 ohm at -46 degrees per side at ss_cold) and the pair's drain capacitance sit in parallel with the loads, so each side swings 55 to 65% of its bias current. At 1.08 V the pair and tail also leave a narrow window for the gate bias, and outside it the pair enters triode on its peaks or the tail on its troughs. A sweep with vgb forced from an ideal source found at best -50.3 dBc at ss_cold and -49.4 dBc at ss_hot. The tail was raised to 4.5 mA with 200 ohm loads, the pair kept at 8 uA/um (281 um), and vgb taken from a replica of the pair, which gives -50.8 dBc at ss_cold and -51.0 dBc at ss_hot. A 5 mA tail gains about 1 dB more.

## Wider tail devices raised the third harmonic

Tail halves of 300 um in place of 100 um, meant to lower their saturation voltage, made the third harmonic 3 to 5 dB worse at ss_cold. Capacitance on the source nodes shunts the degeneration at 7.3 GHz, so the pair's own nonlinearity is fed back less at the third harmonic. With ideal tail currents, 100 fF on each source node cost 2.6 dB and 300 fF cost 7.7 dB. The tail halves stay at 20 uA/um and nothing else is put on those nodes.

## Third harmonic at 0.6 V EMF

At the top of the LO range (0.6 V peak differential EMF) the buffer bench reads -37.6 dBc at ss_hot, -40.6 dBc at ss_cold and -47.3 dBc at tt, with the peak signal current at 70 to 82% of each side's bias. The swing at the filter input is then 0.43 to 0.45 V, which needs about 0.6 V of load drop to stay under half the bias current, and 1.08 V cannot hold that beside the pair and tail. This is not mended in the first cut.

## Power-down current read 0.69 uA at ff_hot

With EN low, vgb at vss and the LO driven, the gates swing about 0.17 V above vss on each peak and the pair rectifies the LO into its source nodes. Those nodes discharge only through the tails' leakage, so they take well over 100 ns to settle, and an average over the first 10 ns after the operating point read 0.69 uA for the buffer alone at ff_hot, falling to 0.21 uA after 100 ns. A switch across the two gates, closed when vgb is at vss, now holds the buffer at a steady 0.15 uA.

## Gate clamps to vss latched the buffer off at ss_hot

The first version of that fix clamped each gate to vss. Through the 2.1 kohm bias resistors the clamps also loaded vgb, and at ss_hot the operating point settled with vgb at 0.13 V, the detector reading power-down and the clamps held on, so the tail drew 0.12 mA. The single switch between the gates carries no DC current, so it cannot hold vgb down.
