# ppf2 drawn: quadrature and the wiring of an interleaved filter

The drawn filter puts the units of its eight resistors in two rows of vertical
rsil units, row T above the channel at the output axis and row B below it. Each
phase is one path of ten units, its section 1 resistor and then its section 2
resistor, and its mid node is the link between the two. Phase 0's path is listed
in the layout script. Phase 180 is its mirror image about the vertical axis,
phase 90 its mirror image about the channel and phase 270 both. Every row holds
units of all four phases, with a dummy unit at each end:

```
row T    d   0 270   0 270 270 270   0   0  90  90 270 270 180 180  90  90  90 180  90 180   d
      ----------------------------------------channel-----------------------------------------
row B    d  90 180  90 180 180 180  90  90   0   0 180 180 270 270   0   0   0 270   0 270   d
```

Links between units run on Metal2 and Metal3 tracks beyond the outer heads, 1 um
apart, or cross the channel, on Metal2 for the I pair and Metal3 for the Q pair.
The section 1 capacitors sit at the four corners beside their mid node's track,
the section 2 capacitors at the two ends of the channel over their outputs, and
the outputs leave along the channel on Metal3 between grounded lines. Each mid
node feeds the section 2 capacitor of the phase 90 behind it through a series
rsil near the middle of its edge, on lanes between grounded lines that keep the
inputs away from the feeds.

## What moves quadrature

Groups of capacitors were removed from copies of the extracted netlist, and
known capacitors were added to copies of the schematic's deck as
`signoff sim --schematic` wrote it at commits 06a6f37 and e534b27, which hold
the same filter. The table gives the move from the schematic's own figure at
the same corner.

| Added to the schematic | Move of ppf2_phase_error_deg |
|---|---|
| 0.5 fF on every link node of both sections | -0.10 deg at ss_cold, +0.19 deg at ss_hot |
| 1.7 fF on every link node of both sections | -0.33 deg at ss_cold, +0.65 deg at ss_hot |
| 0.2 fF on every link node of phase 0 only | -0.08 deg at tt, -0.10 deg at ss_cold |
| 0.2 fF on every link node of the I pair only | -0.16 deg at tt, -0.20 deg at ss_cold |
| 1 fF on o0 and o180 only | -0.33 deg at tt |
| 1 fF from o0 to o90 | -0.44 deg at tt |
| 4 fF on m0 and m180 only | -0.22 deg at ss_cold |
| 1 fF from m0 to m90 and from m180 to m270 | -0.14 deg at ss_cold |
| 6 fF on c2b and c2d only | -0.22 deg at ss_cold, +0.18 deg at ss_hot |

Capacitance along the resistors that is equal on all four phases lags every
resistor alike, and a longer series rsil in each capacitor branch cancels it,
because Rs C = R Cp / 6 holds for the total capacitance spread along the
resistor. A difference between phases cannot be cancelled that way, and 0.1 fF
on the links of one phase moves the filter about 0.04 deg. The resistors are
therefore mirror images of one another, which makes their wiring equal by
construction. Coupling within a differential pair does not move quadrature.

## Attempts

Figures come from bench ppf2, run by
`signoff sim CONFIG ppf2 --corner CORNER` on a configuration of kind analog
for ppf2 alone (layout from `make gds`, schematic ip/ppf2.sp, the corners of
the drawn core's limits), extracted layout. The phase error is given over
2.40 to 2.48 GHz in degrees. Node capacitance is the sum of the capacitors on
each net in the netlist that `signoff extract` writes for that configuration.
The gain of a phase is |v(ok)| over the 0.3 V differential input. The bench
prints phase 0's, and the other three come from the same deck with all four
outputs printed.

**Before.** At commit e534b27 each resistor was one block of five adjacent
units joined by Metal1 bars at its heads, with one row a section and the I and
Q pairs mirrored about the middle of the row.

**Attempt 1.** The arrangement above with its edge tracks 0.7 um apart, all on
Metal2, in the working tree before commit 9b674b5. The feed lanes and the input
lanes ran side by side without a grounded line, and the series rsil kept 3.5
and 7.8 um. The links of phase 0 coupled 1.2 fF to those of phase 270 in
section 2 and 0.9 fF in section 1, but only 0.3 and 0.2 fF to those of
phase 90, and its own crossing links bridged its two sections with 0.2 fF.
Removing the capacitors between nodes of different phases from a copy of the
extracted netlist, apart from those on the inputs, brought tt from +0.65 to
+0.34 deg.

**Attempt 2.** Commit 9b674b5 puts the edge tracks 1 um apart on Metal2 and
Metal3 in turn, widens the channel, runs the feeds between grounded lines and
lengthens the series rsil. With the series rsil at 3.5 and 7.8 um the drawing
gave +0.014 to +0.031 deg at tt, -0.156 to -0.153 at ss_cold, +0.164 to
+0.185 at ss_hot and -0.029 to -0.007 at ff_hot, the pattern of equal
capacitance along the resistors. Sweeping the lengths on copies of the extracted netlist gave the
smallest error for 4.4 and 8.6 um, 0.037 deg at worst. The drawing uses 4.2
and 8.2 um, which keep the schematic's own row within 0.16 deg as well.

| Drawing | m nodes | outputs | c2 nodes | link nodes |
|---|---|---|---|---|
| one block a resistor (e534b27) | 21.7 to 21.8 | 6.5 to 6.6 | 1.9 | 0.49 to 0.50 |
| attempt 1 | 5.4 to 5.6 | 3.6 | 6.7 to 7.4 | 0.49 to 3.75 |
| attempt 2 (9b674b5) | 5.25 to 5.30 | 3.65 | 6.5 to 7.0 | 0.49 to 2.60 |

Capacitance in fF, extracted layout. In attempt 2 the link nodes of each
phase, in path order, carry 1.62, 1.32, 1.59 and 0.49 fF in section 1 and
0.96, 2.54, 1.33 and 2.22 fF in section 2 for phases 0 and 90, and 1.82, 1.32,
1.78, 0.49, 0.96, 2.60, 1.33 and 2.16 fF for phases 180 and 270, whose edge
links take the other track where a link crosses the vertical axis.

| Drawing | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| one block a resistor (e534b27) | -0.021 to -0.015 | -0.132 to -0.128 | -0.044 to -0.043 | -0.040 to -0.027 |
| attempt 1 | +0.636 to +0.659 | +0.425 to +0.435 | +0.804 to +0.832 | +0.638 to +0.666 |
| attempt 2 (9b674b5) | +0.043 to +0.052 | -0.065 to -0.064 | +0.066 to +0.073 | +0.017 to +0.032 |
| schematic, series rsil 4.2 and 8.2 um | +0.037 to +0.041 | +0.010 to +0.012 | -0.159 to -0.140 | +0.045 to +0.049 |

ppf2_phase_error_deg in degrees. The last row is the schematic at the working
tree of commit 9b674b5, from `signoff sim ... --schematic`.

| Drawing, phase | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| e534b27, o0 and o180 | 0.1452 to 0.1466 | 0.1578 to 0.1607 | 0.1483 to 0.1488 | 0.1428 to 0.1444 |
| e534b27, o90 and o270 | 0.1522 to 0.1540 | 0.1532 to 0.1540 | 0.1409 to 0.1434 | 0.1501 to 0.1517 |
| attempt 1, o0 | 0.1502 to 0.1515 | 0.1627 to 0.1656 | 0.1539 to 0.1543 | 0.1480 to 0.1496 |
| attempt 1, o180 | 0.1478 to 0.1492 | 0.1611 to 0.1641 | 0.1508 to 0.1514 | 0.1456 to 0.1472 |
| attempt 1, o90 | 0.1608 to 0.1625 | 0.1611 to 0.1618 | 0.1496 to 0.1520 | 0.1591 to 0.1606 |
| attempt 1, o270 | 0.1585 to 0.1602 | 0.1588 to 0.1596 | 0.1473 to 0.1498 | 0.1566 to 0.1582 |
| 9b674b5, o0 and o180 | 0.1513 to 0.1528 | 0.1640 to 0.1669 | 0.1550 to 0.1556 | 0.1493 to 0.1510 |
| 9b674b5, o90 and o270 | 0.1604 to 0.1621 | 0.1607 to 0.1615 | 0.1491 to 0.1516 | 0.1587 to 0.1603 |
| schematic, o0 and o180 | 0.1682 to 0.1695 | 0.1810 to 0.1840 | 0.1735 to 0.1737 | 0.1670 to 0.1686 |

Gain per phase over the band. The two phases of a pair agree within 0.0001 in
e534b27 and 9b674b5.

Commit 9b674b5 passes the kit's DRC and LVS on ppf2 alone, and on lo_core with
a schematic of the filter alone (`signoff run CONFIG --only drc,lvs`), and
`make rules` finds no tie or spacing fault. The bench of the whole core was
not run, because the drivers are still placeholders.

## What the drawing does not meet

**Each phase's own centroid.** With five units a resistor and the phases
mirror images of one another, a phase cannot have its centroid on both axes.
In x the centroid of each section of a phase is 0.2 um off the axis. In y it
is a tenth of a row off the channel, 3.4 um below it for the I pair and above
it for the Q pair, so the two pairs lie 6.8 um apart. Putting a phase's units
evenly about the channel needs links that cross their own mirror image, which
breaks the equality of the wiring that quadrature depends on. With the
schematic's sensitivity of about 0.15 deg for 1% on one section 2 resistor, a
gradient of 0.01% per um along y moves quadrature by about 0.02 deg.

**Unit capacitors.** Each capacitor is one MIM, and the four of a section are
mirror images placed as their nodes require, without dummies. A common-centroid
array of unit MIMs would gather the four outputs, or the four mid nodes, at
one place. In a variant of the script in the working tree, 30 um more of each
output run added 1.9 fF to every output (3.65 to 5.55 fF, extracted). The
outputs leave the rows 38 um apart at the two ends of the channel, and the
crossing links fill the middle of the channel, so a shared array of the
section 2 capacitors would sit above or below the rows, 40 um or more from
each output. At the rate measured that adds 2.5 fF or more to each output,
most of the 2.9 fF that this drawing saves on the outputs over e534b27. Four
unit MIMs in place of each section 2 capacitor, with their bottom plates
merged, added another 0.25 fF to ground on each output in a second variant.
The mid nodes sit at the four corners of the rows, 28 um apart across the
filter and about 65 um from top to bottom, so a shared array of the section 1 capacitors would add
2 fF or more to each mid node at the same rate.

**Gain.** The mid nodes and outputs carry a quarter and a half of what they
carried in e534b27, but the links, about 12 fF a phase against 3.9 fF, and the
feeds to the section 2 capacitors, about 6.8 fF against 1.9 fF, now carry most
of the wiring. Each phase passes 0.151 to 0.153 of the filter's input at
tt against 0.145 to 0.147 in e534b27 and 0.168 to 0.170 on the schematic.

**Series rsil.** The lengths of 4.2 and 8.2 um cancel the link capacitance of
this drawing, not the rsil's own substrate capacitance alone, so they are tied
to it. The schematic alone, with these lengths, reads -0.159 deg at ss_hot.
The series rsil have no dummies.
