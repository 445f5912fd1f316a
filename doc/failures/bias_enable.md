# bias_enable

## Buffer gate bias settled 48 ns after EN

On a wake run of the buffer bench circuit at tt (EN rising through 1 kohm with a 100 ps edge), vgb came within 1% of its final value 48 ns after EN, and the buffer swing 47 ns after it. The 100 uA replica had to charge two 1 pF coupling capacitors with the pair's gates behind them, and the PMOS master at L 0.5 took about 5 ns to come off vdd before any current flowed. The replica current was raised to 150 uA, the PMOS mirror shortened to L 0.3 and the coupling capacitors cut to 0.73 pF. vgb now settles in 26 ns at tt and 25 ns at ss_cold, and vbn and vbp within 18 ns.

## Driver bias sink 5% low

A 2 um sink mirrored from the 2.5 um reference carried 37.9 uA at tt and 36.7 uA at ss_cold where 40 uA was meant, because the narrower finger runs at a lower current density. The vbp and master sinks were widened to 2.15 um, which gives 40 to 41 uA at tt, ss_cold and ss_hot with 50 uA into the pin.
