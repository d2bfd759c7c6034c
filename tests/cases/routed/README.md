# Routed-net case

`pins.spef` is written for `tests/routed.rs`, to stand for a net as a router and
an extractor leave it: its driver and two loads are instance pins (`*1:Y`,
`*3:A`, `*4:A`) under a `*NAME_MAP`, its names hold the hierarchy divider `/`,
the output port is the bus bit `d[3]`, the net and one instance carry the
escaped brackets of `col\[2\]`, and its units are NS, PF and KOHM. Its ten
nodes hold 20.8 fF and nine resistors of 21 to 61 ohm.

The test reads it, reduces it, plays the inv_1 twins back on it in ngspice at
tt_025C_1v80 at one grid point, and checks that each figure names its load by
the pin name that the file gives, with the escapes removed.
