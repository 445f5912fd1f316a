# Quadrature measurement: an edge on the window's boundary

The first settling measurement cut the record into LO periods at the rising
edges of lo0. Its own test, with gates whose Q pair was delayed by a known
decay, read NaN in about one period in three. lo180 falls exactly when lo0
rises, so its falling edge landed on both ends of a window, or on neither,
and the period was thrown out. The same hazard sat in the whole-record
quadrature measurement, where it would have shown as a count mismatch on a
real record whenever lo180's edge came a picosecond early or late.

Each window now opens an eighth of a period before an lo0 rising edge and
closes an eighth before the next, so no gate's nominal edge lies within 45 deg
of a boundary, and the first partial period is dropped.
