=====================================
diereg device leakage
=====================================

1. Devices
==========

diereg's standby current is set by the choice of device flavour, length and
stacking on every path that is off in standby. This document gives the
off-state leakage of the two devices that carry most of that current,
nfet_01v8 and pfet_01v8_hvt, with pfet_01v8 beside them for comparison. Each
is taken at widths of 0.42, 1 and 10 um and lengths of 0.15 and 0.25 um, as a
single device and as a two-high stack. Sections 5 to 8 give the standby
current of every block and of the whole macro in each way that standby is
entered.

Every device is off with its drain across the full supply. An nfet has its
gate, source and body at ground. A pfet has its gate, source and body at the
supply and its drain at ground. A stack has both gates off and its middle
node free. Junction areas follow the rule used throughout the project
(ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um).

The figures come from the kit's device models (the combined model set that
the sign-off tool supplies), not from the diereg schematic or an extracted
layout. They were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml devleak --corner ff
   signoff sim signoff/diereg.toml devleak --corner tt

and each figure is printed as leak_KIND_wWWW_lLLL_single or _stack in nA,
with KIND n, p (pfet_01v8_hvt) or psvt (pfet_01v8), and W and L in
hundredths of a um.

2. Leakage at the standby corner
================================

The standby corner is ff, 1.98 V and 70 C. The following table gives the
drain current of each device, per device and per um of width. The junction
column is the body current of the single device, which holds the drain
junction and gate-induced drain leakage.

=============  ======  ======  ===========  ==============  ==========  =============  =============
Device         W (um)  L (um)  Single (nA)  Single (nA/um)  Stack (nA)  Stack (nA/um)  Junction (nA)
=============  ======  ======  ===========  ==============  ==========  =============  =============
nfet_01v8      0.42    0.15    0.00629      0.015           0.000598    0.00142        7.31e-5
nfet_01v8      0.42    0.25    0.0099       0.0236          0.00215     0.00512        0.000113
nfet_01v8      1       0.15    0.0229       0.0229          0.00215     0.00215        0.000176
nfet_01v8      1       0.25    0.00133      0.00133         0.000556    0.000556       0.000137
nfet_01v8      10      0.15    0.0124       0.00124         0.00317     0.000317       0.00111
nfet_01v8      10      0.25    0.0249       0.00249         0.00865     0.000865       0.00112
pfet_01v8_hvt  0.42    0.15    0.0113       0.027           0.00676     0.0161         0.00572
pfet_01v8_hvt  0.42    0.25    0.00486      0.0116          0.00484     0.0115         0.0048
pfet_01v8_hvt  1       0.15    0.0265       0.0265          0.00664     0.00664        0.00586
pfet_01v8_hvt  1       0.25    0.000215     0.000215        0.00021     0.00021        0.000182
pfet_01v8_hvt  10      0.15    0.0194       0.00194         0.00561     0.000561       0.00311
pfet_01v8_hvt  10      0.25    0.0016       0.00016         0.0016      0.00016        0.00157
pfet_01v8      0.42    0.15    1.95         4.65            0.235       0.561          0.00191
pfet_01v8      0.42    0.25    0.0227       0.0539          0.0112      0.0267         0.00665
pfet_01v8      1       0.15    29.4         29.4            0.513       0.513          0.00663
pfet_01v8      1       0.25    0.00103      0.00103         0.000479    0.000479       0.000213
pfet_01v8      10      0.15    242          24.2            2.32        0.232          0.0114
pfet_01v8      10      0.25    0.00199      0.000199        0.00164     0.000164       0.00111
=============  ======  ======  ===========  ==============  ==========  =============  =============

The bench lowers the simulator's gmin to 1 fS for this run. At the default
of 1 pS, gmin alone puts about 2 pA across each junction, which is as large
as most of the figures above.

3. What lowers leakage
======================

The kit's models give the following effects at the standby corner.

* **Threshold flavour.** A 1 um pfet_01v8_hvt at 0.15 um leaks 0.026 nA
  against 29.4 nA for pfet_01v8, about 1100 times less. Every pfet that is
  off in standby must be hvt or longer.
* **Length.** At 1 um, 0.25 um lowers the single device by 17 times for the
  nfet and by 120 times for the hvt pfet. The effect is not monotonic in the
  models. At 0.42 um and 10 um the nfet leaks more at 0.25 um than at
  0.15 um, because each width and length falls in its own model bin.
* **Stacking.** Two nfets in series leak 2.4 to 11 times less than one. The
  hvt pfet gains up to 4 times at 0.15 um and nothing at 0.25 um, where its
  current is already junction leakage, which stacking does not reduce.
* **Width.** Leakage per um changes by up to 70 times between widths of the
  same device, again from the model bins, so a standby budget must use the
  drawn widths and lengths, not a per-um figure.

The models carry no gate tunnelling (igcmod and igbmod are 0), so the gate
current is below 1e-7 nA everywhere and is left out of the table.

4. Typical corner
=================

For reference, the same bench at tt, 1.8 V and 25 C gives the following
drain currents, in pA.

=============  ======  ======  ===========  ==========
Device         W (um)  L (um)  Single (pA)  Stack (pA)
=============  ======  ======  ===========  ==========
nfet_01v8      0.42    0.15    0.0325       0.00537
nfet_01v8      0.42    0.25    0.216        0.0494
nfet_01v8      1       0.15    0.208        0.0209
nfet_01v8      1       0.25    0.0329       0.0117
nfet_01v8      10      0.15    0.699        0.0681
nfet_01v8      10      0.25    0.837        0.242
pfet_01v8_hvt  0.42    0.15    2.25         2.25
pfet_01v8_hvt  0.42    0.25    1.8          1.8
pfet_01v8_hvt  1       0.15    1.51         1.5
pfet_01v8_hvt  1       0.25    0.0235       0.0235
pfet_01v8_hvt  10      0.15    0.699        0.69
pfet_01v8_hvt  10      0.25    0.246        0.246
pfet_01v8      0.42    0.15    12.6         2.66
pfet_01v8      0.42    0.25    2.94         2.87
pfet_01v8      1       0.15    280          3.98
pfet_01v8      1       0.25    0.0243       0.0223
pfet_01v8      10      0.15    940          5.74
pfet_01v8      10      0.25    0.103        0.102
=============  ======  ======  ===========  ==========

5. Standby states
=================

In standby the clock is stopped low and fen is low, so the footers are off
and every read word line is low. Every bit holds its data and the local and
global bit lines are precharged. Standby is entered in three ways, which
leave the rest of the macro in different states, as the following table
shows.

============  ===================================  ====================================  ======================================
Node          After a read                         After an armed write                  Under reset
============  ===================================  ====================================  ======================================
rst_n         high                                 high                                  low
we_q          low                                  high                                  low
wlw           all low                              the written word high                 all low
wen, wen_b    low, high: drivers float             high, low: drivers drive bl and blb   low, high: drivers float
le, le_b      low, high: output latches closed     low, high: output latches closed      high, low: output latches open
============  ===================================  ====================================  ======================================

The armed write is the case where fen falls 1 ns after a write's rising
edge, once the input hold time has passed, and the clock then stops low. The write was armed at the
edge, so it completes, and nothing ends it until the next rising edge: the
write enable cell (diereg_wren) keeps enw_b, wen_b and wen active and the
selected write word line driver keeps its word line high.

6. Block currents
=================

The blockleak bench places one instance of each block in each of the three
states, each on its own supply source, and averages that source's current
over the last 150 ns of a 300 ns transient. Inputs that come from another
block are held at their standby level on the block's own rails. One
predecoded line of each pair is high, so of a port's 16 final decoders 9
see neither input high, 3 only one input and 1 both, and each state is
placed and counted. After an armed write the write port's enable is on, so
its selected decoder drives its word line high. The write registers hold
address 0 and data FFFF. The cell figure is the mean of a cell that stores
0 and one that stores 1 (0.0281 and 0.0554 nA at ff), with the bit lines
left at 1 by the last write, and the local bit lines are held at the cell's
supply, so the read stacks are counted with the cells. The 16 cells of the
written word, whose access devices are on after an armed write, are counted
as ordinary cells.

The following table gives the current of each block at the standby corner
(ff, 1.98 V, 70 C) in each state. The counts are those of the macro
netlist.

=============  =====  ===========  ===========  ===========
Block          Count  Read (nA)    Write (nA)   Reset (nA)
=============  =====  ===========  ===========  ===========
diereg_cell    256    10.7         10.7         10.7
diereg_lbl     64     0.726        0.726        0.726
diereg_gbl     32     3.23         3.23         3.48
diereg_wldrv   32     7.68         7.68         7.68
diereg_wldrvw  16     3.84         3.63         3.84
diereg_dec     48     0.651        0.744        0.651
diereg_predec  6      0.329        0.329        0.329
diereg_wrdrv   16     0.286        0.683        0.532
diereg_rden    2      0.421        0.421        0.396
diereg_wren    1      0.144        0.179        0.122
diereg_ctrl    1      3.14         3.18         3.85
Total                 31.1         31.5         32.3
=============  =====  ===========  ===========  ===========

The bench prints one instance as idd_BLOCK_na (with _write or _reset for a
state of its own, idd_dec_off_PQ_na and idd_dec_on_PQ_na for the decoders
by their two inputs) and the macro as total_read_na, total_write_na,
total_reset_na and total_na, the largest of the three.

The first cut had pfet_01v8 devices at 0.15 um off in two of these states,
and the same bench gave 321 nA after an armed write and 140 nA under reset.
The write word line driver of the written word took 132 nA (its first-stage
pull-up, 6 um), the write enable cell 158 nA (the enw_b and wen_b pull-ups,
4 and 3 um) and each read port enable 53.9 nA under reset (the le_b pull-up,
2 um). Each is now a pfet_01v8_hvt, 1.5 to 2 times as wide to keep its
drive, as the following table shows.

=============  ======  ==================  ====================  ===================================
Cell           Device  First cut           Now                   Off in standby
=============  ======  ==================  ====================  ===================================
diereg_wren    XM2P    pfet_01v8, 4 um     pfet_01v8_hvt, 6 um   after an armed write
diereg_wren    XM3P    pfet_01v8, 3 um     pfet_01v8_hvt, 6 um   after an armed write
diereg_wldrvw  XM1P    pfet_01v8, 6 um     pfet_01v8_hvt, 9 um   after an armed write, selected word
diereg_rden    XM5P    pfet_01v8, 2 um     pfet_01v8_hvt, 3 um   under reset
=============  ======  ==================  ====================  ===================================

XM3P, and the wen pull-down XM4N (now 2 um) behind it, release the write
drivers at the rising edge, before the data registers change. XM3P is
therefore twice its first-cut width, and the first stage of the cell (XMEAP
at 0.84 um, XM1N at 1.5 um) is widened so that the release comes no later
than in the first cut. The march, which writes and reads every word at
100 MHz, checks that ordering and gives 0 bit errors at ss and at ff with
the new sizes (section 9).

The bit cells (34 %) and the read and write word line drivers (37 %) carry
most of the current, followed by the global bit lines and the control logic
(10 % each). Nearly all of the 0.24 nA of a word line driver is its 5 um
input nfet at 0.15 um, which is off with the full supply across it, and a
cell that stores 1 leaks twice as much as one that stores 0, because each
read port then has a single off nfet between the precharged local bit line
and the virtual ground. The virtual grounds start the run at 0 V, where the
footers left them, so the read stacks see the full supply and the cell
figure is high for a long standby. Current that leaves a floating bit line
through an off access device comes from the line's charge, not from a
supply, and is not in the figures (below 0.01 nA a cell, section 2).

The following table sets the largest state beside the standby budget, with
the entry tail that the whole macro adds 1 us after entry (section 8.3),
taken as its largest entry less the block sum. The blocks use 32.3 nA of
the 900 nA budget. The plan gave the tail no line, so it is held against
the 100 nA between the block budgets and the limit. With it the macro
draws 41.5 nA against a limit of 1000 nA and a stretch goal of 400 nA.

======================================  ===================================================  =======  ===========
Budget line                             Blocks                                               ff (nA)  Budget (nA)
======================================  ===================================================  =======  ===========
Read word line drivers                  diereg_wldrv                                         7.68     250
Write word line drivers                 diereg_wldrvw                                        3.84     150
Bit cells                               diereg_cell                                          10.7     200
Decoders and port enables               diereg_dec, diereg_predec, diereg_rden, diereg_wren  1.50     60
Local and global bit lines and latches  diereg_lbl, diereg_gbl                               4.20     80
Write drivers                           diereg_wrdrv                                         0.532    10
Control logic and buffers               diereg_ctrl                                          3.85     150
Entry tail, 1 us after entry            floating stack nodes and virtual grounds             9.2      100
Total                                                                                        41.5     1000
======================================  ===================================================  =======  ===========

At the typical corner (tt, 1.8 V, 25 C) the same bench gives 1.86 nA after
a read, 1.84 nA after an armed write and 1.81 nA under reset.

6.1 Read stacks at 1.80 um
--------------------------

The figures above are those of the 0.99 um read stacks. With the stacks at
1.80 um, the footers at 3.60 um and the read word line driver resized for
their load, the same bench at ff (``signoff sim signoff/diereg.toml
blockleak --corner ff --samples 0 -j 1``) gives 28.85 nA after a read,
29.20 nA after an armed write and 30.01 nA under reset. The following table
gives the blocks that moved. The local bit lines and every other block are
unchanged.

=============  =====  ===========  ===========
Block          Count  0.99 um      1.80 um
=============  =====  ===========  ===========
diereg_cell    256    10.57 nA     15.73 nA
diereg_wldrv   32     7.677 nA     0.354 nA
=============  =====  ===========  ===========

The cells leak more through their wider read stacks. The read word line
driver leaks less although each device is 1.53 times as wide, because its
first-stage pull-down moved from 5.0 um to 7.66 um, out of the kit's
nfet_01v8 model bin at 5 um. At ff, 1.98 V and 70 C an off nfet_01v8 of
0.15 um length draws 0.258 nA at 5 um and 0.0087 nA at 7.66 um in a
single-device operating point, and 0.0073 nA at 7 um. The budget table
above and section 8 keep the figures of the 0.99 um stacks, and the
datasheet gives the standby current of the 1.80 um stacks.

With the input delay cells in the control logic (control logic document),
the same bench run on commit 958f251 (``--out build/sim/blockleak``) gives
30.57 nA after a read, 30.92 nA after an armed write and 31.75 nA under
reset. The control logic draws 4.864, 4.900 and 5.600 nA in the three
states, against 3.139, 3.176 and 3.855 nA in the run above, and every other
block is unchanged to the digits printed.

7. Devices off in standby
=========================

Every pfet that any of the three states leaves off is a pfet_01v8_hvt, and
the two word line drivers' output pfets are also 0.25 um long. The pfets of
the kit cells (the control logic) are all pfet_01v8_hvt. The following table
lists, cell by cell, every pfet that a state leaves off with more than
0.9 V across it. Which device is off in diereg_cell, diereg_dec,
diereg_predec, diereg_wrdrv and the output latch of diereg_gbl depends on
the data held and the latched addresses, so every pfet of those cells that
can be off is listed.

=============  ==================================================  ===========
Cell           Devices off (all pfet_01v8_hvt)                     States
=============  ==================================================  ===========
diereg_cell    XMPL or XMPR (0.42 um)                              all
diereg_lbl     XMIP (0.42 um)                                      all
diereg_gbl     XMNP0, XMNP1, XMI1P (0.42 um)                       all
diereg_gbl     XMS1P (0.42 um), XMOP (0.84 um), latch holding 0    all
diereg_gbl     XMT2P (0.84 um), XMF1P (0.42 um), latch holding 1   read, write
diereg_wldrv   XM2P (6 um, 0.25 um long)                           all
diereg_wldrvw  XM2P (5 um, 0.25 um long)                           all
diereg_wldrvw  XM1P (9 um), selected word                          write
diereg_dec     XMAP, XMBP (0.42 um), XMEP, XMDP (1.68 um)          all
diereg_predec  XMA0P, XMA1P (0.84 um), the eight NOR pull-ups      all
               (1.26 um)
diereg_wrdrv   XMIP (0.42 um), XMP1, XMP2, XMQ1, XMQ2 (1 um)        all
diereg_rden    XM1P (1.5 um), XMD1P, XMPAP, XMPBP (0.42 um),       all
               XM4P, XMF2P (3 um)
diereg_rden    XMLAP, XMLBP (0.42 um), XM6P (2 um)                 read, write
diereg_rden    XM5P (3 um)                                         reset
diereg_wren    XM1P (2 um), XM4P (3 um)                            read, reset
diereg_wren    XMEAP (0.84 um), XMEBP, XMECP (0.42 um), XM2P,      write
               XM3P (6 um)
=============  ==================================================  ===========

The remaining pfets are pfet_01v8 and conduct in all three states: the
precharge devices (XMPC of diereg_lbl and XMGP of diereg_gbl, gate pch_b
low), the first stage of the read word line driver (XM1P of diereg_wldrv,
input low), the clock inverters (XMCKP of diereg_rden and diereg_wren, clk
low) and XM2P, XMD2P, XM3P and XMF1P of diereg_rden, whose gates are low in
every state. The two keepers (XMKP of diereg_lbl and XMGK of diereg_gbl) are
pfet_01v8 at 1 um long and are on as well. No pfet of diereg_cell or
diereg_lbl, the drawn cells, breaks the rule.

The list was read from the cell netlists in each state. It was checked
against the node voltages at the end of the blockleak run at ff, once as the
bench stands and once with its output latch holding 1, in a copy run
outside the project: every pfet with less than 0.3 V of gate drive and more
than 0.9 V across it is among the devices above.

8. Whole-macro standby current
==============================

8.1 Testbench
-------------

The standby bench runs the whole macro, with its control logic and the
bench's drivers and output loads on their own supply, and enters
standby in all three ways in one run, each from operation. The run starts
from the cell contents under reset, which is released 2 ns before edge 0.
Edge 0 reads words 14 and 15, fen falls 1 ns after it and the clock stops
low for a 10 us gap. Edge 1 ends that gap with fen still latched low and a
write of FFFF to word 3 presented, which must neither write nor move the
outputs, and fen rises 2 ns after it. Edge 2 writes AAAA to word 5 with fen
falling 1 ns after the edge, so the write stays armed through the second
10 us gap. Edge 3 wakes and reads, rst_n and fen fall before edge 4, and
the third 10 us gap is under reset. After the third wake, eight cycles
read every word on the two ports. Every scored read is checked against
what was written, so retention_errors counts the bits lost over all three
entries. The read of edge 3 is not scored, because the reset clears the
outputs before edge 4 can capture it.

Each entry is timed from its entry edge, the last rising edge of the clock
before its gap. The post script prints three figures for each, each the
mean supply current over 100 ns:

* idd_read_na, idd_write_na and idd_reset_na, centred 1 us after the entry
  edge, and the largest of them as idd_na, which the standby row and its
  stretch row hold;
* idd_read_settled_na and the like, ending 50 ns before the edge that ends
  the gap, where fen rises 20 ns and rst_n 5 ns before that edge, and the
  largest of them as idd_settled_na;
* idd_read_drift_pct and the like, the fall of the current over the last
  microsecond of the gap in % of the settled figure. The gap is long
  enough when it is below 2 %.

Every leakage bench (devleak, blockleak and standby) runs at a gmin of
1 fS. The default of 1 pS adds about 2 pA at every node. Copies of the
decks at 1 pS, run outside the project, gave 35.8 nA after a read against
31.0 nA for the block sum, and 4.7 to 5.4 nA more for every figure of the
whole macro (46.2, 43.3 and 46.3 nA 1 us after the read, write and reset
entries). The whole macro converges at 1 fS: the run starts from the cell
contents and solves no operating point, and its transient took 442
rejected steps of 2443, against 443 of 2444 at 1 pS.

8.2 Figures
-----------

The following table gives each entry at the standby corner (ff, 1.98 V,
70 C) from the extracted slice in the array, beside the block sum of the
same state from the blockleak run of section 9.

==============  ==============  =============  ===============  ==============
Entry           At 1 us (nA)    Settled (nA)   Drift (%/us)     Block sum (nA)
==============  ==============  =============  ===============  ==============
After a read    41.48           30.10          1.15             31.00
After a write   38.02           29.78          0.68             31.35
Under reset     41.53           29.88          1.10             32.16
==============  ==============  =============  ===============  ==============

No bit was lost (retention_errors 0, 22 reads scored). The settled current
lies 0.9 to 2.3 nA below the block sum, because the virtual grounds rise
above ground in a long standby, which the block bench does not let them
do (section 6).

8.3 Entry tail
--------------

The current after each entry falls for microseconds. After a read it is
90.9 nA 100 ns after the entry edge, 55.2 nA at 300 ns, 41.5 nA at 1 us,
35.0 nA at 3 us, 32.7 nA at 5 us and 30.1 nA at 10 us. The falling edges
of the clock and of the footer enable couple the nodes beside them that
float in standby below ground. A copy of the deck that saved those nodes,
run outside the project with device bypass and a 200 ns step bound, showed
the following voltages 20 ns and 10 us after entry:

==================================================  ===============  ===============
Node                                                20 ns (V)        10 us (V)
==================================================  ===============  ===============
Stack node of a port enable (n1 of diereg_rden)     -0.169           0.049
Stack node of a final decoder (x of diereg_dec)     -0.168           0.042
Virtual ground of a read port (vga of a slice)      -0.032           0.014
Stack node of a decoder pull-up (m of diereg_dec)   2.168            1.980
==================================================  ===============  ===============

An nfet whose source is such a node conducts with its gate at ground, and
its current charges the node back until the devices above and below it
leak alike. A node of capacitance C charges so that its leakage falls as
C n Vt / t, with n Vt about 45 mV at 70 C, whatever the devices, so the
tail follows the capacitance of the nodes left floating. By that law the
11 nA above the settled current 1 us after entry is about 0.25 pF. The
macro's tail falls somewhat more slowly than 1 / t, as its nodes start
from different voltages. It costs about C n Vt ln(t) of charge, which is
negligible over any real standby. The budget of section 6 holds it as the
entry tail line.

8.4 Earlier figures
-------------------

The first bench entered standby under reset from an operating point, and
after a read and an armed write with a read of every word after each, and
averaged 120 ns near the end of 300 ns gaps at a gmin of 1 pS. The
following table gives its figures at the standby corner, on the schematic
with estimated wire loads and later on the extracted slice. The first-cut
figures were taken with trapezoidal integration, under which the supply
current rang by about 200 uA from one 1 ns step to the next, so they are
not exact.

=============================  ================  ===============  ================
Figure                         First cut (nA)    Schematic (nA)   Extracted (nA)
=============================  ================  ===============  ================
Under reset                    161               32.5             32.4
After a read                   121               58.4             57.8
After an armed write           256               74.6             69.7
Bits lost                      0                 0                0
=============================  ================  ===============  ================

Those read and write figures lie in the tail of section 8.3. The falling
part was found in the read ports (57 nA falling to 10 nA after a read,
against 4.6 nA under reset), in the array and in the control logic, by a
copy of the deck with each block on its own supply, run outside the
project.

9. What was run
===============

The device bench ran at ff and tt. It did not run at the other corners, and it does
not cover pfet_01v8_hvt or nfet_01v8 at lengths other than 0.15 and 0.25 um.
The currents are read at the end of a 2 ns transient from the operating
point, and neither run's log shows a fallback to a transient operating
point.

The block figures and those of the first cut and the schematic in section
8.4 come from the schematic of the diereg cells with estimated wire loads.
The whole-macro figures of sections 8.1 to 8.3 and the extracted column of
section 8.4 come from the extracted slice in all 32 of its places, with
the other blocks from their schematics. The kit cells of the control logic
are simulated from their extracted netlists, as the sign-off configuration
sets for every kit cell. No figure comes from the model. The figures were
made by the following runs, whose CPU time is that of the whole command.

=========================================================================================  ===========
Command                                                                                    CPU (min)
=========================================================================================  ===========
``signoff sim signoff/diereg.toml blockleak --corner ff --samples 0 -j 2`` (first cut)     0.2
``signoff sim signoff/diereg.toml blockleak --corner ff --samples 0 -j 2``                 0.3
``signoff sim signoff/diereg.toml blockleak --corner tt --samples 0 -j 2``                 0.3
``signoff sim signoff/diereg.toml standby --corner ff --samples 0 -j 2`` (first cut)       8.7
``signoff sim signoff/diereg.toml standby --corner ff --samples 0 -j 2``                   10.9
``signoff sim signoff/diereg.toml march --corner ss --samples 0 -j 2``                     28.0
``signoff sim signoff/diereg.toml march --corner ff --samples 0 -j 2``                     22.9
``signoff sim signoff/diereg.toml blockleak --corner ff --samples 0 -j 1`` (section 8.2)   0.6
``signoff sim signoff/diereg.toml standby --corner ff --samples 0 -j 1`` (section 8.4)     24.5
``signoff sim signoff/diereg.toml standby --corner ff --samples 0 -j 1`` (section 8)       8.8
=========================================================================================  ===========

The first-cut runs used the present benches on the cells before the fix of
section 6. The march gave 0 bit errors in 95 scored reads at both corners,
with the slowest clock to output at 2.10 ns at ss and 0.97 ns at ff. The
blockleak bench lowers gmin to 1 fS, and its logs show no gmin or source
stepping at ff and tt. The standby figures of section 8 come from the
bench with kit buffer inputs in place of the capture flip-flops
(simulation time document, section 3.13), run on the design as merged. The
same bench with the flip-flops gave the same currents within 0.02 nA in
8.2 to 9.6 CPU minutes, and this run took 8.8, over the 6 minutes planned
for it. Its 14 clock
edges cost about 30 s each, and its three 10 us gaps about 15 s each
(simulation time document, section 3.11). It stays one run, since three runs
would each repeat the minute of model reading. Its figures were not run at
the other corners, and no mismatch was applied. The runs at the crossings
of the supply and temperature ranges are in the crossings document.
