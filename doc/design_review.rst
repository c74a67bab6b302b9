Design review cases
===================

Cases found by a second reading of the Revlo architecture (sections Blocks, and Benches and
rows) against the Revlo specification, which held for that plan. Each names what it asks of the
design and where the project stands on it; ``signoff/pending`` lists those still open.

1. Write traffic drains B in cells that hold 1
----------------------------------------------

In a stored 1, B floats: N5 is off under QB2 = 0, and only N5 and N7 leak it up, at Vgs = -B.
While other words are written with 0, WBL is low for half of each cycle, so N7 of every cell on
that column leaks B down at Vgs = 0, decades more than the leaks up. B then settles near 0 V,
N1 and N2 stop conducting, and a strike that lifts QB1 is not restored: N3 pulls Q down against
P4 and the read one cycle later returns 0. A strike bench that holds WBL at VDDM never sees it.

What the design must show: the strikes, and the long hold after them, also from the equilibrium
of A and B under continuous write-0 traffic to another word, at every corner, with the cell sized
to pass both starts.

State: still open; the case holds for the first-cut cell. A single-cell operating point (scratch
run, schematic, ff 1.2 V 70 C, stored 1, WWL low, gmin 1e-15) puts B at 0.24 V with WBL at VDDM and
at 0.04 V with WBL held at 0 V, the limit that continuous write-0 traffic approaches; QB1 and QB2
then float up to 0.11 V. The strike rows already fail from the WBL-high start (see the failures
log), so this start is worse again. The second start of the strike bench, and the
equilibrium it needs (A and B settle over tens of microseconds, far longer than a bench can clock
the macro), are not built yet; listed as ``strike-write-traffic``.

2. Once the column is drawn, no row runs the strike on the schematic
--------------------------------------------------------------------

The specification asks for the strike rows on schematic and extracted layout. Once the column has
its layout key, the macro strike bench simulates it extracted, and the column's own configuration
is extracted too; a cell that passes only because of wiring capacitance on QB1 or A would then pass
every row while its schematic fails.

What the design must show: the strike bench also runs a column built from the schematic leaves,
and adds its errors to the same four figures at every corner.

State: not built yet (no layout exists, so every strike run is on the schematic today). The rule is
in the description of the column (``spice/revlo_column.spice``); listed as
``strike-schematic-column``.
