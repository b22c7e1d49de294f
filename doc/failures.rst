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

2. Standard pfets in the global bit line latch
==============================================

The latch pair of ``diereg_gbl`` was drawn with pfet_01v8. One device of the
pair is off with its full supply across it in standby, and the device
leakage table gives about 29 nA per um for a 0.15 um pfet_01v8 at ff, 1.98 V
and 70 C, so the 32 latches alone would have taken about 0.8 uA of the
1 uA limit. Both pfets are now pfet_01v8_hvt at the same width, which leaks
about 0.03 nA per um at that corner.

3. Measured parameters in the dynamic margin deck
==================================================

The first dynmargin deck computed its margin with ``.meas tran ... param``
from two other measurements. ngspice failed that measurement, so the run
printed no margin and the run was void. The deck now measures in its ``.control`` block and computes the margin with
``let``, which sees the measured vectors.

4. Whole-macro operating point with Sparse 1.3
==============================================

A 20 ns march run of the whole macro (about 6300 devices) was still in
dynamic gmin stepping of its operating point after 5 CPU minutes with the
default Sparse 1.3 solver. The same deck with KLU finished its operating
point in about a minute and its 20 ns in 96 s. The sign-off configuration
now sets the KLU solver for every run.
