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
single device and as a two-high stack. Section 5 gives the standby current
of every block of the macro against the standby budget.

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

5. Standby budget
=================

In standby the clock is low, the footers are off (fen_l low), rst_n is high
and every word line is low. Every bit holds its data, the bit lines float at
the last written data and the local and global bit lines are precharged.
Every pfet that is off in this state is hvt, and every pfet_01v8 is on, so
the standby current flows through off nfets and hvt pfets.

The blockleak bench places one instance of each block in this state, each
on its own supply source, and averages that source's current over the last
150 ns of a 300 ns transient. Inputs that come from another block are held at
their standby level on the block's own rails. The latched addresses are 0 on
every port, so the decoder is placed with both predecoded lines low, the
state of 9 of the 16 decoders of a port. The last write left 1 on the bit
lines, and the cell figure is the mean of a cell that stores 0 and one that
stores 1 (0.0281 and 0.0554 nA at ff). The local bit lines are held at the
cell's supply, so the read stacks are counted with the cells.

The following table gives the current of each block at the standby corner
(ff, 1.98 V, 70 C). The counts are those of the macro netlist.

=============  =====  ==============================================  ===========  ===========
Block          Count  Off in standby                                  One (nA)     All (nA)
=============  =====  ==============================================  ===========  ===========
diereg_cell    256    pull-down nfet, hvt pull-up, read stack nfets,  0.0418       10.7
                      access nfet of the side opposite the bit line
diereg_lbl     64     hvt inverter pfet, footer                       0.0113       0.726
diereg_gbl     32     hvt NAND pfets, pull-down nfet, latch devices   0.101        3.23
diereg_wldrv   32     input nfet (5 um), hvt output pfet              0.240        7.68
diereg_wldrvw  16     input nfet (5 um), hvt output pfet              0.240        3.84
diereg_dec     48     NAND nfet stack, hvt pfet stack                 0.00703      0.337
diereg_predec  6      inverter nfets, NOR nfets and hvt pfets         0.0548       0.329
diereg_wrdrv   16     tristate stacks, hvt inverter pfet              0.0179       0.286
diereg_rden    2      hvt driver pfets, en_b and le_b nfets           0.210        0.421
diereg_wren    1      hvt wen pfet, enw_b and wen_b nfets             0.144        0.144
diereg_ctrl    1      kit cells (21 flip-flops, 9 latches, 5 gates)   3.14         3.14
Total                                                                              30.8
=============  =====  ==============================================  ===========  ===========

The following table sets these figures beside the standby budget. The macro
uses 30.8 nA of the 900 nA budget, against a limit of 1000 nA and a stretch
goal of 400 nA.

======================================  ===================================================  =======  ===========
Budget line                             Blocks                                               ff (nA)  Budget (nA)
======================================  ===================================================  =======  ===========
Read word line drivers                  diereg_wldrv                                         7.68     250
Write word line drivers                 diereg_wldrvw                                        3.84     150
Bit cells                               diereg_cell                                          10.7     200
Decoders and port enables               diereg_dec, diereg_predec, diereg_rden, diereg_wren  1.23     60
Local and global bit lines and latches  diereg_lbl, diereg_gbl                               3.96     80
Write drivers                           diereg_wrdrv                                         0.286    10
Control logic and buffers               diereg_ctrl                                          3.14     150
Total                                                                                        30.8     900
======================================  ===================================================  =======  ===========

The bit cells (35 %) and the read and write word line drivers (37 %) carry
most of the current, followed by the global bit lines and the control logic
(10 % each). Every pfet among them is already hvt, so the remaining levers
are length and stacking on the nfets, which have no hvt flavour in the kit.

* **Word line drivers.** The hvt output pfet at 0.25 um leaks at most about
  0.002 nA (section 2), so nearly all of the 0.24 nA is the 5 um input nfet
  at 0.15 um, which is off with the full supply across it. A longer channel
  or a two-high stack acts on it directly.
* **Bit cells.** A cell that stores 1 leaks twice as much as one that stores
  0, because each read port then has a single off nfet (the 0.99 um word
  line device) between the precharged local bit line and the virtual ground.
  A longer word line device would lower it, at a cost in read current.
* **Global bit lines and control logic.** These are spread over many small
  devices and kit cells, and no one lever dominates.

The virtual grounds start the run at 0 V, where the footers left them, and
rise by less than a millivolt in the run. The read stacks therefore see the
full supply, which overstates the cell figure, because in a long standby the
virtual grounds rise until the footer current balances them. Current that
leaves a floating bit line through an off access device comes from the bit
line's charge, not from a supply, and is not in the figures. It is below
0.01 nA a cell (section 2).

At the typical corner (tt, 1.8 V, 25 C) the macro draws 1.84 nA. The bit
cells give 0.639 nA, the global bit lines 0.344 nA, the control logic
0.285 nA and the read word line drivers 0.168 nA.

6. What was run
===============

The device bench ran at ff and tt. It did not run at the other corners, and it does
not cover pfet_01v8_hvt or nfet_01v8 at lengths other than 0.15 and 0.25 um.
The currents are read at the end of a 2 ns transient from the operating
point, and neither run's log shows a fallback to a transient operating
point.

The standby budget comes from the schematic of the diereg cells. The kit
cells of the control logic are simulated from their extracted netlists, as
the sign-off configuration sets for every kit cell. The figures were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml blockleak --corner ff --samples 0
   signoff sim signoff/diereg.toml blockleak --corner tt --samples 0

and each is printed as idd_BLOCK_na for one instance (idd_cell_zero_na and
idd_cell_one_na for the two cells) and total_na for the macro, in nA. The
bench ran at ff and tt only, with the gmin of 1 fS used for the device
bench, and neither log shows gmin or source stepping. The whole-macro
standby bench was not run for this section.
