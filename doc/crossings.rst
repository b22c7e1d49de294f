..
   ============================================================================
   crossings.rst : block benches at the crossings of supply and temperature
   ============================================================================

==========================
diereg corner crossings
==========================

1. Crossings
============

The sign-off corners pair each process corner with one end of the supply
and temperature ranges: ss and sf at 1.62 V and 0 C, ff and fs at 1.98 V and
70 C. A block can also fail where the ranges allow another pairing, so the
shortest bench of each block was run once at the crossings below, outside
CI. Each crossing keeps the corner's process and its own resistor and
capacitor models and changes the supply, the temperature or the wire loads
with ``--at``.

===========  =========  =======  ========  ==========  ===============================
Crossing     Process    Supply   Temp      Wire scale  Set with
===========  =========  =======  ========  ==========  ===============================
ss hot       ss         1.62 V   70 C      1           ``--corner ss --at temp=70``
ff low       ff         1.62 V   70 C      1           ``--corner ff --at vdd=1.62``
ff cold      ff         1.98 V   0 C       1           ``--corner ff --at temp=0``
sf hot       sf         1.62 V   70 C      1           ``--corner sf --at temp=70``
fs cold      fs         1.98 V   0 C       1           ``--corner fs --at temp=0``
ff wire      ff         1.98 V   70 C      1.3         ``--corner ff --at wire=1.3``
ss wire      ss         1.62 V   0 C       0.7         ``--corner ss --at wire=0.7``
===========  =========  =======  ========  ==========  ===============================

2. Wire-load scale
==================

The wire loads of the schematic are estimates at 0.15 fF/um of metal1, and
the kit's capacitor corners do not reach them, because they are ideal
capacitors. The parameter ``wire`` (default 1) multiplies the estimates of
the top level (diereg_top.spice, shared by the macro and the one-column
level), the read and write port levels (diereg_rport.spice,
diereg_wport.spice) and the blockleak and wmargin benches. The scale of 1.3
and 0.7 covers the kit's own spread of field-oxide capacitance, 19 % either
way in its high and low capacitor corners, and about 10 % more for an
estimate made before any layout. High wire load is
set against ff devices, where it slows the fastest paths and the hold
margins, and low wire load against ss devices.

The estimates of the column and array levels (the rest of the word lines,
bit lines, global bit lines and the clock and enable rows) are not scaled,
and the wires of the slice are its extracted capacitance, so the wire
crossings of the read path move only the port-level wires.

3. Results
==========

Every figure of sections 3.1 to 3.4 comes from the schematic of the
diereg cells with estimated wire loads, and the kit cells from their
extracted layout. None comes from an extracted layout of the diereg cells
or from the model. Each command is run from the project root as ``signoff
sim signoff/diereg.toml`` followed by the arguments given, and its CPU time
is that of the whole command. Sections 3.1 to 3.4 were run with the first
cut's 0.99 um read stacks and the read word line driver sized for them, and
were not run again at 1.80 um. Section 3.5, on the extracted slice, was.

3.1 Bit cell, write driver and write word line driver
------------------------------------------------------

The wmargin bench writes 0 over a stored 1 in a row of 16 cells, each with
its write driver, through one write word line driver, with 50 fixed-seed
mismatch samples. The row holds the mean less four sigma to at least 150 mV
at ss. The following table gives it at ss and at every crossing.

========  =========  ==========  ==========  ==============  =======================================================  =========
Crossing  Mean (mV)  Sigma (mV)  Least (mV)  Mean - 4 sigma  Arguments                                                CPU (min)
========  =========  ==========  ==========  ==============  =======================================================  =========
ss        512.8      35.6        398.4       370.6           ``wmargin --corner ss --samples 50 -j 2``                5.1
ss hot    538.0      51.0        389.7       333.8           ``wmargin --corner ss --samples 50 -j 2 --at temp=70``   5.3
ff low    600.8      52.4        450.9       391.1           ``wmargin --corner ff --samples 50 -j 2 --at vdd=1.62``  5.9
ff cold   825.8      53.8        671.9       610.6           ``wmargin --corner ff --samples 50 -j 2 --at temp=0``    7.4
sf hot    694.9      48.2        586.1       502.0           ``wmargin --corner sf --samples 50 -j 2 --at temp=70``   6.1
fs cold   611.8      54.8        455.7       392.7           ``wmargin --corner fs --samples 50 -j 2 --at temp=0``    6.3
ff wire   808.8      54.9        651.1       589.3           ``wmargin --corner ff --samples 50 -j 2 --at wire=1.3``  5.2
ss wire   514.8      35.5        398.4       372.8           ``wmargin --corner ss --samples 50 -j 2 --at wire=0.7``  5.8
========  =========  ==========  ==========  ==============  =======================================================  =========

The ss row is signoff's own mean and sigma. At the crossings the mean and
the sample sigma were taken from the 50 printed margins. The least margin is
at ss hot, which is still 240 mV above the limit.

3.2 Block leakage
-----------------

The blockleak bench places one instance of every block in each of the three
standby states (after a read, after an armed write, under reset) and counts
them as the macro does, as the leakage document describes. The following
table gives the three totals. None of the crossings has a limit of its own,
and the standby row is held at ff, 1.98 V and 70 C only.

========  =========  ==========  ==========  ========================================================  =========
Crossing  Read (nA)  Write (nA)  Reset (nA)  Arguments                                                 CPU (min)
========  =========  ==========  ==========  ========================================================  =========
ff        31.13      31.48       32.29       ``blockleak --corner ff --samples 0 -j 2``                0.3
ss hot    2.01       2.02        1.99        ``blockleak --corner ss --samples 0 -j 2 --at temp=70``   0.3
ff low    19.93      20.21       20.69       ``blockleak --corner ff --samples 0 -j 2 --at vdd=1.62``  0.3
ff cold   4.49       4.42        4.42        ``blockleak --corner ff --samples 0 -j 2 --at temp=0``    0.7
sf hot    14.85      15.01       16.20       ``blockleak --corner sf --samples 0 -j 2 --at temp=70``   0.3
fs cold   4.60       4.55        4.46        ``blockleak --corner fs --samples 0 -j 2 --at temp=0``    0.2
ff wire   31.28      31.63       32.44       ``blockleak --corner ff --samples 0 -j 2 --at wire=1.3``  0.2
ss wire   0.47       0.46        0.45        ``blockleak --corner ss --samples 0 -j 2 --at wire=0.7``  0.3
========  =========  ==========  ==========  ========================================================  =========

The ff cold run found its operating point only after gmin stepping, which
completed. The wire scale moves the ff totals by 0.15 nA, because the bench
averages from 150 ns and the larger capacitors are still settling there.

3.3 Read path
-------------

The readpath bench runs the whole macro and times a read of word 15 (FFFF)
on port A, bit 15, the column farthest from the decoders, stage by stage
from the clock pin to qa15. The path is budgeted at 2.90 ns and limited to
3.5 ns. The following table gives every stage in ns.

========  ======  ======  =========  =====  =====  ======  ======  =====  =======================================================  =========
Crossing  Enable  Decode  Word line  Local  NAND2  Global  Output  Path   Arguments                                                CPU (min)
========  ======  ======  =========  =====  =====  ======  ======  =====  =======================================================  =========
ss        0.308   0.327   0.297      0.177  0.272  0.095   0.588   2.063  ``readpath --corner ss --samples 0 -j 2 --at temp=0``    8.9
ss hot    0.300   0.303   0.265      0.179  0.265  0.098   0.554   1.963  ``readpath --corner ss --samples 0 -j 2 --at temp=70``   4.3
ff low    0.222   0.234   0.188      0.123  0.144  0.064   0.351   1.325  ``readpath --corner ff --samples 0 -j 2 --at vdd=1.62``  5.1
ff cold   0.158   0.176   0.100      0.079  0.105  0.043   0.262   0.923  ``readpath --corner ff --samples 0 -j 2 --at temp=0``    4.3
sf hot    0.249   0.302   0.225      0.132  0.227  0.072   0.493   1.700  ``readpath --corner sf --samples 0 -j 2 --at temp=70``   4.8
fs cold   0.176   0.164   0.129      0.102  0.116  0.051   0.289   1.026  ``readpath --corner fs --samples 0 -j 2 --at temp=0``    7.0
ff wire   0.169   0.174   0.119      0.085  0.108  0.044   0.271   0.970  ``readpath --corner ff --samples 0 -j 2 --at wire=1.3``  5.8
ss wire   0.301   0.330   0.297      0.177  0.270  0.094   0.593   2.063  ``readpath --corner ss --samples 0 -j 2 --at wire=0.7``  6.7
========  ======  ======  =========  =====  =====  ======  ======  =====  =======================================================  =========

The slow corner at 0 C stays the slowest case, at 2.063 ns against the
2.90 ns budget and the 3.5 ns limit, and ss hot and sf hot are faster. The
ss row and ss hot are the same figures as the first cut to 1 ps, as the
changed cells are not on the read path. The wire crossings move only the
port-level wires (section 2), so they change the path by less than 0.05 ns.
The sf and fs runs were first stopped by the system with exit code -9 while
memory was short, and the figures above are from their runs again. The
port B path, the near columns and a read of a 0 were not timed.

3.4 Standby current
-------------------

The standby bench enters standby under reset, after a read and right after
an armed write in one run of the whole macro, and reads every word back
after each wake. The following table gives it at the standby row's corner
and at 1.62 V, where the supply is low and the devices fast.

========  ==========  =========  ==========  =========  ======================================================  =========
Crossing  Reset (nA)  Read (nA)  Write (nA)  Bits lost  Arguments                                               CPU (min)
========  ==========  =========  ==========  =========  ======================================================  =========
ff        32.5        58.4       74.6        0          ``standby --corner ff --samples 0 -j 2``                10.9
ff low    21.5        44.0       58.4        0          ``standby --corner ff --samples 0 -j 2 --at vdd=1.62``  12.1
========  ==========  =========  ==========  =========  ======================================================  =========

These runs used the first standby bench, with 300 ns gaps at a gmin of
1 pS, so the read and write figures lie in the tail that follows each
entry. The present bench and its figures at ff are in the leakage
document (section 8). It was not run at 1.62 V.

3.5 Local bit line
------------------

The dynmargin bench of the slice configuration simulates the extracted
slice with kit cells as its neighbours: it holds port A's local bit line
through the full 5 ns after the word line crossing while port B's line
discharges beside it, and takes the thresholds of the output inverter and
the NAND2 on the node itself. Its margin is the lowest dynamic node less
the inverter's threshold, and the row holds it to at least 300 mV at ff.
The NAND2 passes the data, so the bench also prints the margin to the
higher of the two thresholds. The following table gives both in mV, with
the thresholds. These figures come from the extracted slice at the 1.80 um
stack width, and each command is ``signoff sim signoff/diereg_slice.toml``
followed by the arguments given and ``--out`` a folder of its own.

==========  ======  ======  ===========  ========  =====  ========================================================  =========
Crossing    Margin  Higher  Lowest node  Inverter  NAND2  Arguments                                                 CPU (min)
==========  ======  ======  ===========  ========  =====  ========================================================  =========
ff          752.8   752.8   1683.0       930.2     914.6  ``dynmargin --corner ff --samples 0 -j 1``                0.23
ss          704.9   683.3   1378.2       673.3     694.9  ``dynmargin --corner ss --samples 0 -j 1``                0.24
ss hot      680.8   653.7   1384.3       703.5     730.6  ``dynmargin --corner ss --samples 0 -j 1 --at temp=70``   0.31
ff low      614.9   614.9   1380.4       765.5     764.3  ``dynmargin --corner ff --samples 0 -j 1 --at vdd=1.62``  0.28
ff cold     785.2   785.2   1675.9       890.7     881.0  ``dynmargin --corner ff --samples 0 -j 1 --at temp=0``    0.23
sf hot      729.3   706.5   1371.6       642.3     665.0  ``dynmargin --corner sf --samples 0 -j 1 --at temp=70``   0.31
fs cold     728.7   728.7   1689.2       960.4     959.1  ``dynmargin --corner fs --samples 0 -j 1 --at temp=0``    0.22
ff wire     754.2   754.2   1684.4       930.2     914.6  ``dynmargin --corner ff --samples 0 -j 1 --at wire=1.3``  0.24
ss wire     703.9   682.3   1377.2       673.3     694.9  ``dynmargin --corner ss --samples 0 -j 1 --at wire=0.7``  0.23
==========  ======  ======  ===========  ========  =====  ========================================================  =========

The lowest margin is at ff low, 614.9 mV, where the node droops 240 mV
below the 1.62 V supply and the fast inverter's threshold sits at 47 % of
it; it is still 315 mV above the limit. At ss and sf the NAND2 switches
22 to 27 mV above the inverter, so the margin to the higher threshold is
653.7 mV at its lowest there (ss hot). The inverter was not resized, since
that margin is more than twice the limit. The redrawn slice lowered the
margins by 13 to 22 mV against the 0.99 um slice. The runs do not separate
the wider stacks' leakage from the longer line's coupling as the cause. The
wire scale reaches
only the bench's own wires outside the slice, so it moves the margin by
less than 2 mV. CPU minutes are those of the whole command, from
``/usr/bin/time``.

4. Outcome
==========

Every block works at every crossing it was run at, and no row or budget is
missed there, so nothing was mended and no case was added to the pending
list. The march, which checks the write ordering of the changed write port,
was run at ss and ff only, not at the crossings, and gave 0 bit errors at
both (``march --corner ss --samples 0 -j 2``, 28.0 CPU minutes, slowest clock
to output 2.10 ns, and ``march --corner ff --samples 0 -j 2``, 22.9 CPU
minutes, 0.97 ns).
