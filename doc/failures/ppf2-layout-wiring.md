# ppf2 drawn: quadrature lost to wiring capacitance

**Seen.** The first drawing of the filter interleaved the units of the four
phases in one common-centroid row a section and joined the units of each
resistor by Metal2 tracks of 10 to 30 um. It passed DRC and LVS, but its
extracted netlist missed the project's 0.3 deg quadrature row for the filter
alone at three corners. A second drawing with adjacent units missed it at
ss_cold.

| Drawing | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| interleaved units, Metal2 links | -0.36 to -0.31 | -0.90 to -0.89 | +0.34 to +0.42 | -0.53 to -0.47 |
| adjacent units, two section 2 series nets and two inputs crossing the filter | -0.18 to -0.14 | -0.65 to -0.63 | +0.19 to +0.23 | -0.28 to -0.24 |
| adjacent units, equal mid-node bus, local series nets (commit ce756b5) | -0.021 to -0.015 | -0.132 to -0.128 | -0.044 to -0.043 | -0.040 to -0.027 |

Figures are ppf2_phase_error_deg in degrees over 2.40 to 2.48 GHz from bench
ppf2, run by `signoff sim` on a configuration of kind analog for ppf2 alone
(layout from `make gds`, schematic ip/ppf2.sp), extracted layout. The first two
rows come from the working tree before that commit. The schematic gives -0.08
at ss_cold and -0.06 at ss_hot.

**Cause.** Groups of capacitors were removed from copies of the extracted
netlist, and known capacitors were added to copies of the schematic's deck as
`signoff sim --schematic` wrote it at commit 06a6f37. The table gives the move
from the schematic's own figure at the same corner.

| Added to the schematic | Move of ppf2_phase_error_deg |
|---|---|
| 0.5 fF on every link node of both sections | -0.10 deg at ss_cold, +0.19 deg at ss_hot |
| 1.7 fF on every link node of both sections | -0.33 deg at ss_cold, +0.65 deg at ss_hot |
| 1 fF on o0 and o180 only | -0.33 deg at tt |
| 1 fF from o0 to o90 | -0.44 deg at tt |
| 4 fF on m0 and m180 only | -0.22 deg at ss_cold |
| 1 fF from m0 to m90 and from m180 to m270 | -0.14 deg at ss_cold |
| 6 fF on c2b and c2d only | -0.22 deg at ss_cold, +0.18 deg at ss_hot |

The interleaved links carried 1.3 to 3.8 fF a node in the first drawing's
extraction, against 0.49 fF for a Metal1 bar between adjacent heads now. That
capacitance sits along the resistors like the rsil's own substrate
capacitance, which the series resistors of the capacitors cancel only for its
designed value. Equal capacitance on all four mid nodes or all four outputs
leaves quadrature alone, but a difference between the I and Q pairs, or
coupling between neighbouring phases, moves it. Coupling within a differential
pair (m0 to m180) does not. In the second drawing the crossing series nets
c2b and c2d carried 11.1 and 8.5 fF against 1.9 fF on c2a and c2c, and m0
coupled 1.6 fF to m90.

**Fix.** Each resistor is now one block of five adjacent units joined at their
heads, and the I and Q pairs mirror about the middle of the row, where both
pairs have their centroid. The four mid nodes run on identical full-width
tracks and identical wires up the side columns, with grounded lines between the
I pair's and the Q pair's wires. Each capacitor's series resistor sits beside
it, the two outputs of a side have risers and runs of equal length between
grounded lines, and each input feeds a series resistor on its own side.

**Cost.** The mid-node bus carries about 22 fF a node and each output about
6.6 fF, so each filter phase passes 0.145 to 0.147 of the filter's input at tt
against 0.169 on the schematic (bench ppf2, extracted layout at commit
ce756b5), 1.3 dB less drive for the limiting drivers. Without the mid nodes'
extracted capacitance the figure would be 0.158 to 0.160, and without the
outputs' 0.152 to 0.153.
