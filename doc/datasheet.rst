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
and one write port, for SKY130 at 1.8 V. Its standby current at 70 C is
below 1 uA with every bit held. Reads evaluate while the clock is high on
wide-domino local bit lines of eight cells. The local bit lines of a column
merge in a NAND2 onto a global bit line, which drives an output latch. The
write takes place while the clock is low.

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

3. Functional description
=========================

A cycle starts at the rising edge of ``clk``. The read addresses and
``fen`` pass latches that are transparent while the clock is low, so the
decoders have settled before the edge. At the edge the selected read word
lines rise, and the local bit line, the NAND2, the global bit line and the
output latch evaluate while the clock is high. ``qa`` and ``qb`` are valid
from the clock to output time after the edge until the output hold time
after the next one. Between the two they may return to 0, because a
precharged global bit line reads 0 until it evaluates.

The write registers take ``wa``, ``wd`` and ``we`` at the rising edge. After
the falling edge the write drivers drive the bit lines and the write word
line rises, so the word is written in the low phase. A read of the word
being written in the same cycle returns the old data, and the next cycle
returns the new data.

The following diagram shows one cycle at the slow corner (ss, 1.62 V, 0 C).
The inputs are ``ra``, ``rb``, ``wa``, ``wd``, ``we`` and ``fen``. The time
axis is not to scale.

.. code-block:: text

   time (ns)             -1.0    0   0.91 1.0     2.16           5.0                10.0
                           :     :     :   :        :             :                   :
   clk             ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~
                           :     :     :   :        :             :                   :
   inputs          XXXXXXXX=================XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX======
                           |setup|--hold---|        :             :                   :
                           :     :     :   :        :             :                   :
   qa qb           ==== previous word =0000000000000===== new word ========================
                           :     |-hold|   :        :             :                   :
                           :     |-------tcq--------|             :                   :
                           :     :     :   :        :             :                   :
   write word line __________________________________________________/~~~~~~~~~~~~~~\______

A write takes place only if ``we`` and ``fen`` are both high at its rising
edge. Once armed, it completes in the low phase whatever ``fen`` does after
the edge. While ``fen`` is latched low no word line rises and the output
latches stay closed, so ``qa`` and ``qb`` hold the last word read. During
reset the output latches are open and the global bit lines precharged, so
``qa`` and ``qb`` read 0 one cycle after reset.

4. Operating conditions
=======================

The macro is specified over the following conditions. Every figure of this
datasheet names the corner at which it was simulated.

==================  ==========================================================
Condition           Value
==================  ==========================================================
Supply              1.62 V to 1.98 V
Temperature         0 C to 70 C
Clock               100 MHz, 50 % duty cycle
Corner tt           typical process, 1.80 V, 25 C
Corner ss           slow process, 1.62 V, 0 C, high wire resistance and
                    capacitance
Corner ff           fast process, 1.98 V, 70 C, low wire resistance and
                    capacitance
Corner sf           slow nfet, fast pfet, 1.62 V, 0 C (the write corner)
Corner fs           fast nfet, slow pfet, 1.98 V, 70 C (the keeper corner)
Models              the kit's combined device models
==================  ==========================================================

5. Timing
=========

The input setup and hold times are taken at the macro pins. The setup time
covers the address latch, the predecoder and the NAND2 of the final decoder,
so that the decoder has settled before the port enable rises. They are the
limits at which every march input is applied, with the complement of the
next value between windows, at every corner. The march applies them ahead
of the testbench's kit buffers, whose delays from source to pin differ by
0.09 ns between clk (0.29 ns) and a data input (0.20 ns) at ss.

The following table gives the timing of the macro.

=====================  =========  ======================================================
Parameter              Value      Condition
=====================  =========  ======================================================
Clock period           10 ns      100 MHz, 50 % duty cycle
Input setup            1.0 ns     ra, rb, wa, wd, we, fen before the rising edge
Input hold             1.0 ns     after the rising edge, covers the clock buffer of
                                  the control logic (0.35 ns at ss)
Clock to output        3.5 ns     at most, ss, 1.62 V, 0 C and 70 C (specification)
Clock to output        2.160 ns   ss, 1.62 V, 0 C (2.075 ns at 70 C), access bench
Output hold            0.910 ns   ss, 1.62 V, 0 C (0.876 ns at 70 C), access bench
Wake, fen to output    3.246 ns   ss, 1.62 V, 0 C, slowest of the five corners, fen
                                  one input setup before the edge (section 10)
=====================  =========  ======================================================

The march starts with 5555 in every word, which stands for its first
element's write of 0, and scores each read at the next rising edge over the
capture window of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1). The window
runs from 0.919 ns before the edge at the clk pin to 0.211 ns after it,
the largest setup and hold time of the kit's Liberty at the transition
times of the testbench, and each output must stay above 80 % of the supply
for a 1 and below 20 % for a 0 over the whole of it. The testbench loads
each output with 10 fF and a kit buffer input in place of the flip-flop.
The march also prints the slowest clock to output of its reads.

The march has 36 cycles and scores 68 reads. Every read stack of both
ports is read at both stored values, and out of reset the two ports read
different words at every edge. The following table gives the slowest clock
to output of its reads at each corner from the two-core clean-clone CI run
of commit df918df.

======================  ==================  ==========================================
Corner                  Clock to output     Bit errors
======================  ==================  ==========================================
tt, 1.80 V, 25 C        1.355 ns            0 of 68 reads scored
ss, 1.62 V, 0 C         2.197 ns            0
ff, 1.98 V, 70 C        1.017 ns            0
sf, 1.62 V, 0 C         1.989 ns            0
fs, 1.98 V, 70 C        1.104 ns            0
sf, mismatch            2.025, 2.046 ns     0 in each of 2 samples
fs, mismatch            1.119, 1.118 ns     0 in each of 2 samples
======================  ==================  ==========================================

The timed model (model/diereg.sv) has the macro's pins and follows the same
window. After a rising edge with ``fen`` latched high, ``qa`` and ``qb`` keep
the last word until the latch opens (TCQ_FALL), read 0 from then, and the
bits that read 1 rise at TCQ_RISE, the sum of the seven stages of the read
path. A change of an input inside its 1.0 ns setup or hold window makes the
word that the edge captures unknown, and the model counts it as a timing
violation. The following table gives the model's clock to data out against
the whole-macro read on the extracted slice, from the model bench at each
corner (``make model-params``).

======================  =========  =========  =========  =========  =========
Figure                  tt         ss         ff         sf         fs
======================  =========  =========  =========  =========  =========
Model TCQ_RISE          1.331 ns   2.152 ns   0.984 ns   1.931 ns   1.088 ns
Model TCQ_FALL          0.637 ns   1.025 ns   0.460 ns   0.865 ns   0.554 ns
Transistor reference    1.306 ns   2.088 ns   0.977 ns   1.872 ns   1.075 ns
Error                   1.92 %     3.06 %     0.80 %     3.16 %     1.24 %
======================  =========  =========  =========  =========  =========

6. Results
==========

.. include:: results.rst

7. Standby current
==================

Standby is the clock stopped low with ``fen`` low. Every bit is retained,
and ``qa`` and ``qb`` hold the last word read, or 0 under reset. Standby may
be entered after a read, right after a write whose ``fen`` fell within the
hold time after its edge, or with ``rst_n`` held low. In the second case the
write completes and its word line and the write drivers stay on until the
next rising edge.

The following table gives the whole-macro standby current for each entry
at ff, 1.98 V and 70 C, beside the block sum of the same state, and the bits
lost over all three. Each current is the mean over 100 ns, centred 1 us
after the entry edge (the last rising edge of ``clk`` before standby), or
ending at the end of a 10 us standby, where it moves by less than 2 % per
microsecond.

===============  ============  =============  ==============  ===========================
Entry            At 1 us       After 10 us    Block sum       Condition
===============  ============  =============  ==============  ===========================
After a read     41.48 nA      30.10 nA       31.00 nA        clk low, fen low
After a write    38.02 nA      29.78 nA       31.35 nA        clk low, fen low, write armed
Under reset      41.53 nA      29.88 nA       32.16 nA        clk low, fen low, rst_n low
Bits lost        0                                            every word read back after
                                                              all three
===============  ============  =============  ==============  ===========================

The current falls after each entry, because the falling clock and footer
enable couple the nodes that float in standby below ground and the nfets
beside them conduct until those nodes recharge (the leakage document,
section 8.3). Over a standby of a millisecond or more the mean current is
the settled one. Every standby figure is taken at a simulator gmin of 1 fS
with the kit's combined models.

The following table gives the current of each block in each state, from the
blockleak testbench, which places one instance of each block in each state
on its own supply and multiplies it by the count in the macro. Each block
starts with its floating nodes at 0 V and has no entry tail, so the sums
lie below the whole-macro figures 1 us after entry. They lie 0.9 to 2.3 nA
above those after 10 us, by which time the virtual grounds of the read
stacks have risen above ground.

=============  =====  ===========  ===========  ===========
Block          Count  Read (nA)    Write (nA)   Reset (nA)
=============  =====  ===========  ===========  ===========
diereg_cell    256    10.57        10.57        10.57
diereg_lbl     64     0.726        0.726        0.726
diereg_gbl     32     3.229        3.229        3.474
diereg_wldrv   32     7.677        7.677        7.677
diereg_wldrvw  16     3.837        3.626        3.837
diereg_dec     48     0.651        0.744        0.651
diereg_predec  6      0.329        0.329        0.329
diereg_wrdrv   16     0.286        0.683        0.532
diereg_rden    2      0.421        0.421        0.396
diereg_wren    1      0.144        0.179        0.122
diereg_ctrl    1      3.139        3.176        3.855
Total                 31.00        31.35        32.16
=============  =====  ===========  ===========  ===========

The block currents come from the schematic with the kit's extracted
standard cells in the control logic. An earlier blockleak run, recorded in
the leakage document (section 6), gave 31.1, 31.5 and 32.3 nA for the three
states.

8. Supply power and read energy
===============================

The following table gives the active supply figures of the macro.

=======================  ==========  ============  ==========================================
Parameter                Limit       Value         Condition
=======================  ==========  ============  ==========================================
Supply power             2.5 mW      1.272 mW      tt, 1.8 V, 25 C, 100 MHz, two reads and a
                                                   write of alternating data each cycle
Read energy              none        5.477 pJ      tt, 1.8 V, 25 C, one read of one port, a
                                                   word of all 1s after all 0s (model bench)
=======================  ==========  ============  ==========================================

The read energy is a parameter of the timed model. The model bench takes
it from the charge that each block bench's own supply delivers over one
read cycle, counted as often as a read of one port switches that block.
The predecoders, the address latches and the clock pin's load outside the
port enable are left out. The following table gives it at each corner.

======================  =========  =========  =========  =========  =========
Figure                  tt         ss         ff         sf         fs
======================  =========  =========  =========  =========  =========
Read energy, one port   5.477 pJ   4.440 pJ   6.729 pJ   4.235 pJ   6.981 pJ
Standby, block sum      1.855 nA   0.467 nA   32.16 nA   0.624 nA   16.32 nA
======================  =========  =========  =========  =========  =========

The standby figure of the model is the sum of the blocks in the worst of
the three standby entries, from the same block benches as section 7.

9. Area
=======

The drawn half-column slice (eight cells and both ports' local bit lines)
is 3.30 um by 45.20 um, 149.2 um2 (160.78 um2 as the sign-off tool counts
it, with implants), at a column pitch of 3.30 um. The bit cell is 3.30 um
by 4.69 um, 15.5 um2. The slice holds 90 devices and 84.49 fF of extracted
wiring capacitance. The rest of the macro is not drawn, so no macro area is
given.

10. Wake
========

Wake is the time from ``fen`` rising at its pin, with the macro in standby
under reset, to the later of ``qa15`` and ``qb15`` crossing half the supply
on the first read. ``fen`` rises one input setup time (1.0 ns) before the
clock edge, the setup that section 5 gives every input. The first edge reads
word 15 (FFFF) on port A and word 14 (AAAA) on port B, and the testbench
fails unless every bit of both ports holds that data once the output latch
has closed. The following table gives the wake at each corner, with the lead
of ``fen`` over the clock edge at the pins.

======================  ==========  ===============
Corner                  Wake        fen lead
======================  ==========  ===============
tt, 1.80 V, 25 C        2.402 ns    1.091 ns
ss, 1.62 V, 0 C         3.246 ns    1.137 ns
ff, 1.98 V, 70 C        2.061 ns    1.081 ns
sf, 1.62 V, 0 C         3.040 ns    1.132 ns
fs, 1.98 V, 70 C        2.157 ns    1.076 ns
======================  ==========  ===============

The setup is applied at the testbench's sources, as in the march, and the
kit buffer on ``clk`` is slower than the one on ``fen``, so the lead at the
pins exceeds 1.0 ns. The stretch goal is 5 ns. The wake testbench simulates
the extracted slice in the one-column level, with the full footer enable
buffer load.

11. Plots
=========

.. figure:: plots/readpath.png

   Port A read of bit 15 (word 15, FFFF) at ss, 1.62 V and 0 C, from the
   extracted slice in the array, with each stage end at its half-supply
   crossing. Made by ``make plot-readpath``, which runs ``signoff sim
   signoff/diereg.toml readpath --corner ss --at temp=0 --samples 0 -j 1
   --out build/plots/readpath``, with a kit flip-flop on ``qa15`` as the
   testbench had it then.

The following table gives the stages of the plot above, each from the end
of the one before, in the same run. It was not run again with the buffer
input that now loads the output, which moves the output stage by at most
1.4 ps in the outload bench.

==========================================  ==========
Stage                                       Delay
==========================================  ==========
Clock through the port enable buffer        0.308 ns
NOR2 into the word line driver              0.327 ns
Word line driver, 16 stacks and the wire    0.322 ns
Local bit line to half supply               0.229 ns
NAND2                                       0.297 ns
Global bit line                             0.096 ns
Output latch into the flip-flop and 10 fF   0.584 ns
Path                                        2.163 ns
==========================================  ==========

.. figure:: plots/wmargin.png

   Write margin of the 50 fixed-seed mismatch samples at ss, 1.62 V and
   0 C, from the schematic, with the limit of the mean less four sigma
   (150 mV). Made by ``make plot-wmargin RUN=FOLDER`` from the wmargin runs
   of the clean-clone CI run of commit 2b86629.

.. figure:: plots/standby.png

   Standby current at ff, 1.98 V and 70 C. Left, each block in each state
   from the schematic (blockleak, ``signoff sim signoff/diereg.toml
   blockleak --corner ff --samples 0 -j 1 --out build/plots/blockleak``).
   Right, the whole macro for each entry 1 us after entry and after 10 us
   from the extracted slice in the array (``signoff sim
   signoff/diereg.toml standby --corner ff --samples 0 -j 1``) beside the
   sum of the blocks. Made by ``make plot-standby RUN=FOLDER`` with the
   folder of that standby run.

.. figure:: plots/model.png

   Clock to data out of the timed model (the sum of the block benches'
   stages) against the whole-macro read on the extracted slice at each
   corner, with the model's error. Made by ``make plot-model RUN=FOLDER``
   from the model runs of the sign-off run named in section 12.

12. Sources
===========

The following table names the run behind each figure and whether the
figure comes from the model, the schematic or an extracted layout. The
clean-clone CI run of commit 2b86629 is one ``signoff run
signoff/diereg.toml`` of the same circuits as this datasheet, with the
slice configuration ``signoff run signoff/diereg_slice.toml`` beside it.
Its testbench still held the 32 capture flip-flops and the march of 59
cycles. With the buffer loads and the capture window, the access bench at
ss gave 2.162 ns and 0.907 ns at 0 C (2.076 ns and 0.871 ns at 70 C) and
the power bench 1.272 mW at tt, each within 1 % of the figures below
(``signoff sim signoff/diereg.toml BENCH --corner C --samples 0 -j 1``).

=======================  ======================================================  ==================================
Figures                  Run                                                     Source
=======================  ======================================================  ==================================
March                    two-core clean-clone CI run of commit df918df (march)   extracted slice in the array
Clock to output, hold    clean-clone CI run of commit 2b86629 (access)           extracted slice in the array
Standby by entry         ``signoff sim signoff/diereg.toml standby``             extracted slice in the array
                         ``--corner ff --samples 0 -j 1``
Supply power             clean-clone CI run of commit 2b86629 (power)            extracted slice in the array
Wake                     ``signoff sim signoff/diereg.toml wake``                extracted slice in the one-column
                         ``--corner tt,ss,ff,sf,fs --samples 0``                 level
Dynamic-node margin      clean-clone CI run of commit 2b86629 (dynmargin,        extracted slice
                         766.8 mV) and its slice configuration (774.2 mV)
Write margin             clean-clone CI run of commit 2b86629 (wmargin)          schematic
Read path stages         ``signoff sim signoff/diereg.toml readpath``            extracted slice in the array
                         ``--corner ss --at temp=0 --samples 0``
Standby by block         ``signoff sim signoff/diereg.toml blockleak``           schematic, kit cells extracted
                         ``--corner ff --samples 0``
Input setup and hold     the march at every corner                               extracted slice in the array
Area                     the drawn slice, its LVS and extraction                 layout
Model clock to output,   ``make model-params`` (the model bench at every         model from block benches on the
read energy, standby     corner) and the sign-off run's model bench              schematic cells and the extracted
sum                                                                              slice; reference on the extracted
                                                                                 slice in the array
=======================  ======================================================  ==================================

The results table of section 6 comes from the two-core clean-clone CI run
of commit df918df, of the same circuits and testbenches as this datasheet.

Only the figures of the timed model in sections 5 and 8 come from the
model. The sign-off tool's own tables label every row of the
diereg configuration as schematic, including those whose testbenches
simulate the extracted slice. The sources above follow the netlists that
the testbenches simulate.
