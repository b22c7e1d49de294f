..
   ============================================================================
   datasheet.rst : diereg register file macro datasheet
   ============================================================================

=================
diereg datasheet
=================

1. Description
==============

diereg is a 16-word by 16-bit register file with two read ports (A and B)
and one write port, for SKY130 at 1.8 V. Reads evaluate while the clock is
high on wide-domino local bit lines of eight cells. The local bit lines of a
column merge in a NAND2 onto a global bit line, which drives an output latch.
The write takes place while the clock is low. A read of the word being
written in the same cycle returns the old data, and the next cycle returns
the new data.

Every read stack of a slice shares one footer per port. The footers are
driven by the latched footer enable, so lowering ``fen`` puts the macro in
standby with every bit held.

2. Pins
=======

The macro has the following pins. ``ra``, ``rb``, ``wa``, ``wd`` and ``we``
are sampled at the rising edge of ``clk``.

=========  =========  =====  ====================================================
Pin        Direction  Width  Function
=========  =========  =====  ====================================================
clk        input      1      Reads evaluate while high, the write takes place
                             while low
rst_n      input      1      Asynchronous reset, active low, clears every control
                             register and holds every word line low
fen        input      1      Footer enable, low for standby, latched while clk is
                             low
ra, rb     input      4      Read addresses of ports A and B
wa         input      4      Write address
wd         input      16     Write data
we         input      1      Write enable
qa, qb     output     16     Read data of ports A and B
vdd, vss   supply            1.62 V to 1.98 V, 0 C to 70 C
=========  =========  =====  ====================================================

A write takes place only if ``we`` and ``fen`` are both high at its rising
edge. Once armed, it completes in the low phase whatever ``fen`` does after
the edge. While ``fen`` is latched low no word line rises and the output
latches stay closed, so ``qa`` and ``qb`` hold the last word read. During
reset the output latches are open and the global bit lines precharged, so
``qa`` and ``qb`` read 0 one cycle after reset.

3. Timing
=========

The input setup and hold times are taken at the macro pins. The setup time
covers the address latch, the predecoder and the NAND2 of the final decoder,
so that the decoder has settled before the port enable rises. ``qa`` and
``qb`` are valid from the clock to output time after a rising edge until the
output hold time after the next one. Between the two they may return to 0,
because a precharged global bit line reads 0 until it evaluates.

The following table gives the timing of the macro. The setup and hold times
are the limits at which every march input is applied, with the complement
of the next value between windows, at every corner. The march applies them
ahead of the bench's kit buffers, whose delays from source to pin differ by
0.09 ns between clk (0.29 ns) and a data input (0.20 ns) at ss.

=====================  =========  =================================================
Parameter              Value      Condition
=====================  =========  =================================================
Clock period           10 ns      100 MHz, 50 % duty cycle
Input setup            1.0 ns     ra, rb, wa, wd, we, fen before the rising edge
Input hold             1.0 ns     after the rising edge, covers the clock buffer
                                  of the control logic (0.35 ns at ss)
Clock to output        3.5 ns     at most, ss, 1.62 V, 0 C and 70 C (specification)
Clock to output        2.16 ns    ss, 1.62 V, 0 C (2.07 ns at 70 C), access bench
Output hold            0.91 ns    ss, 1.62 V, 0 C (0.88 ns at 70 C), access bench
Wake, fen to output    1.85 ns    tt, earliest clock edge that reads correctly,
                                  42 ps after fen (wake bench)
=====================  =========  =================================================

4. Power
========

The following table gives the supply figures of the macro on its own supply.
The test conditions are those of the benches named.

=======================  ==========  ===========  ==========================================
Parameter                Limit       Value        Condition
=======================  ==========  ===========  ==========================================
Standby current          1000 nA     69.7 nA      ff, 1.98 V, 70 C, clk low, fen low, the
                                                  largest of the three entries below
                                                  (standby)
Supply power             2.5 mW      1.27 mW      tt, 1.8 V, 25 C, 100 MHz, two reads and a
                                                  write of alternating data (power)
=======================  ==========  ===========  ==========================================

5. Standby
==========

Standby is the clock stopped low with ``fen`` low. Every bit is retained,
and ``qa`` and ``qb`` hold the last word read, or 0 under reset. Standby may
be entered after a read, right after a write whose ``fen`` fell within the
hold time after its edge, or with ``rst_n`` held low. In the second case the
write completes and its word line and the write drivers stay on until the
next rising edge. The following table gives the standby current in each
case, and the bits lost over all three, at ff, 1.98 V and 70 C.

=============================  ===========  =================================================
Parameter                      Value        Condition
=============================  ===========  =================================================
Standby current, under reset   32.4 nA      mean over 120 ns of a 300 ns gap
Standby current, after a read  57.8 nA      mean over 120 ns of a 300 ns gap
Standby current, after an      69.7 nA      mean over 120 ns of a 300 ns gap
armed write
Bits lost                      0            every word read back after each of the three
=============================  ===========  =================================================

The currents after a read and after a write still fall at the end of the
gap, as nodes left floating by the last cycle settle, so they are upper
bounds. The sum of the blocks, each in its settled state, is 31.1, 31.5 and
32.3 nA for the three cases (blockleak). The standby figures come from
``signoff sim signoff/diereg.toml standby --corner ff --samples 0`` and
``signoff sim signoff/diereg.toml blockleak --corner ff --samples 0``.

6. Area
=======

The drawn half-column slice (eight cells and both ports' local bit lines)
is 3.30 um by 45.20 um, 149.2 um2, at a column pitch of 3.30 um, and the
bit cell 3.30 um by 4.69 um, 15.5 um2. The rest of the macro is not drawn.

7. Sources
==========

The timing, power and standby values come from the array benches with the
extracted slice in every place and the other blocks from their schematics
with estimated wire loads: ``signoff sim signoff/diereg.toml access
--corner ss``, ``power --corner tt``, ``standby --corner ff`` and ``wake
--corner tt``, each with ``--samples 0``. The block sums come from the
schematic (blockleak). None comes from the model.
