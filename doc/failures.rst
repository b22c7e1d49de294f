..
   ============================================================================
   failures.rst : design failures met while building diereg
   ============================================================================

=======================
diereg design failures
=======================

Each note gives what failed, its cause and the fix now in the design or its
benches. They are kept in the order in which they were met.

1. Top cell without its array
=============================

The first whole-macro run stopped in the ngspice parser with an unknown
subcircuit. The array instance in the top cell ``diereg`` had its port list
but no subcircuit name, so ngspice took the last port as the name. The
instance line now ends in ``diereg_array``.

2. Unpowered array
==================

The first access run read 0000 where word 15 holds FFFF, and every high node
of the array sagged to about 1.1 V within three cycles while the supply
source stayed at 1.8 V. The node list of the run held an extra node
``xdut.{vdd}``, which fed the whole array. ngspice renames a node that bears
the name of a parameter (here the supply parameter ``vdd``) to that
parameter in braces once it stands past the 99th node of an instance. The
array has 108 ports with the supplies last, so its ``vdd`` became a floating
node, held up only by the initial conditions of the cells. A 106-port test
deck repeats the effect, and the same deck with the supplies first does not.
The array now takes ``vdd`` and ``vss`` as its first two ports, and a test of
the levels fails if any instance or subcircuit has ``vdd`` past its 99th
node.

3. Standard pfets in the global bit line latch
==============================================

The latch pair of ``diereg_gbl`` was drawn with pfet_01v8. One device of the
pair is off with its full supply across it in standby, and the device
leakage table gives about 29 nA per um for a 0.15 um pfet_01v8 at ff, 1.98 V
and 70 C, so the 32 latches alone would have taken about 0.8 uA of the
1 uA limit. Both pfets are now pfet_01v8_hvt at the same width, which leaks
about 0.03 nA per um at that corner.

4. Measured parameters in the dynamic margin deck
==================================================

The first dynmargin deck computed its margin with ``.meas tran ... param``
from two other measurements. ngspice failed that measurement, so the run
printed no margin and the run was void. The deck now measures in its ``.control`` block and computes the margin with
``let``, which sees the measured vectors.

5. Whole-macro operating point with Sparse 1.3
==============================================

A 20 ns march run of the whole macro (about 6300 devices) was still in
dynamic gmin stepping of its operating point after 5 CPU minutes with the
default Sparse 1.3 solver. The same deck with KLU finished its operating
point in about a minute and its 20 ns in 96 s. The sign-off configuration
now sets the KLU solver for every run. The operating point trouble may also
have come from the unpowered array of note 2, and Sparse was not tried
again after that fix.

6. Supply power measure
=======================

The first power run was void, because ngspice could not evaluate
``par('-i(vdd) * v(vdd) * 1e3')`` in a ``.meas`` line. The power and standby
decks now average ``i(vdd)`` with ``meas`` in their control blocks and scale
it with ``let``. The standby window comes to the control block as vectors
written by the stimulus generator, since a control block cannot read a
``.param``.

7. Input hold at the slow corner
================================

The first march at ss and at sf gave 952 and 736 bit errors, while tt and ff
gave none. The write data and write address registers had taken the value
that follows the hold window. In the march every input holds its value for
0.3 ns after the edge and then changes to the complement of the next one.
At ss the data pin changed 0.21 ns after the clk pin, but the register clock
comes through the clock buffer of the control logic and arrived 0.35 ns
after the clk pin. The registered write enable held, because its input
passes an AND gate first. The input hold time is now 1.0 ns at the pins,
which the datasheet gives, and the march applies it at every corner.

8. Operating point held by the cell contents
============================================

Every whole-macro run spent 2.5 to 5 minutes in its operating point before
the first time point, more than the transient of the access bench. ngspice
applies each ``.ic`` by clearing the row of that node in every iteration of
the operating point, which takes a pass over every node of the circuit, and
the 512 cell nodes made each gmin-stepping iteration cost about 1.5 s
instead of 30 ms. Without the ``.ic`` lines the same operating point took
2.4 s but left every cell at 0.78 V on both nodes. The march, access and
power benches now start the transient from the cell contents (``uic``) and
power up under reset before the first edge. The one-column wake bench keeps
an operating point for each trial and forces only ``q`` of its 46 cells.

9. Wake check at the last time point
====================================

The first wake search was void: its ``find ... at=`` measures were taken at
the stop time of the trial, which the last time point can miss by rounding,
and ngspice reported them out of interval. Each trial now runs 0.2 ns past
the time at which the outputs are read.
