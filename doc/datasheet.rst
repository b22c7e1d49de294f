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
                             register and holds every word line low; its release
                             has a recovery and a removal time (section 5)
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

The following diagram shows one cycle. The inputs are ``ra``, ``rb``,
``wa``, ``wd``, ``we`` and ``fen``. The times tsu and th are the input setup
and hold, toh the output hold and tcq the clock to data out, which section 5
gives at each corner. The time axis is not to scale.

.. code-block:: text

   time (ns)               -tsu  0    th    toh        tcq           5                   10
                           :     :    :     :          :             :                   :
   clk             ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________/~~~
                           :     :    :     :          :             :                   :
   inputs          XXXXXXXX===========XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX==========
                           |setup|hold|     :          :             :                   :
                           :     :    :     :          :             :                   :
   qa qb           ==== previous word ======00000000000===== new word =======================
                           :     |-out hold-|          :             :                   :
                           :     |--------tcq----------|             :                   :
                           :     :    :     :          :             :                   :
   write word line ____________________________________________________/~~~~~~~~~~~~~~\______

A write takes place only if ``we`` and ``fen`` are both high at its rising
edge. Once armed, it completes in the low phase whatever ``fen`` does after
the input hold time. While ``fen`` is latched low no word line rises and the output
latches stay closed, so ``qa`` and ``qb`` hold the last word read. During
reset the output latches are open and the global bit lines precharged, so
``qa`` and ``qb`` read 0 while ``rst_n`` is low, from power-up as well as
after an assertion with the clock running or stopped.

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

The clock runs at 100 MHz with a 50 % duty cycle. ``ra``, ``rb``, ``wa``,
``wd``, ``we`` and ``fen`` must be stable from the input setup time before
the rising edge of ``clk`` to the input hold time after it. The setup covers
the address latch, the predecoder and the NAND2 of the final decoder, so
that the decoder has settled before the port enable rises, and it is the
same at every corner. The hold grows with gate delay, as the clock path of
the control logic does, so it is given for each corner. It is at most 80 %
of the fastest clock to output of a kit flip-flop
(sky130_fd_sc_hd__dfxtp_1) at that corner's supply and temperature, so an
input launched by such a flip-flop on the same edge holds long enough. The
rising edge of ``rst_n`` must come at least the recovery time before a
rising edge of ``clk`` and at least the removal time after one. The recovery
time equals the input setup and the removal time equals the corner's input
hold.

.. include:: datasheet_tables.rst
   :start-after: .. begin pins
   :end-before: .. end pins

``qa`` and ``qb`` are valid from the clock to data out time after an edge
until the output hold time after the next one. The access testbench
measures both over reads that alternate words 0 and 15 on the two ports
from the first edge after reset, and the output hold of the macro is the
least over its runs.

.. include:: datasheet_tables.rst
   :start-after: .. begin access
   :end-before: .. end access

The march has 36 cycles. It starts with 5555 in every word, which stands
for its first element's write of 0. Every read stack of both ports is read
at both stored values, and out of reset the two ports read different words
at every edge. Each read is scored at the next rising edge over the capture
window of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1), and each output must
stay above 80 % of the supply for a 1 and below 20 % for a 0 over the whole
of it (simulation times document, section 3.13). Each output is loaded with
10 fF and a kit buffer input in place of the flip-flop. The march also
prints the slowest clock to output of its reads.

The march applies ``ra``, ``rb``, ``wa``, ``wd`` and ``we`` at exactly the
input setup before each edge and the corner's hold after it, with the
complement of the next value between windows, and raises ``fen`` one setup
before its edge. It releases ``rst_n`` in the middle of a low phase, so its
recovery and removal are not applied at their limits on transistors. They
are met at both Liberty corners of the OpenROAD flow and checked by the
timed model.

.. include:: datasheet_tables.rst
   :start-after: .. begin march
   :end-before: .. end march

The timed model (model/diereg.sv) has the macro's pins and follows the same
window. After a rising edge with ``fen`` latched high, ``qa`` and ``qb`` keep
the last word until OUTPUT_HOLD, the least output hold over all 32 outputs
of the model bench's whole-macro read at the same corner and, at ss and ff,
of the access runs at both temperature ends, read 0 from then, and the bits that
read 1 rise at TCQ_RISE, the sum of the seven stages of the read path. A
change of an input, ``fen`` included, inside its setup or hold window, or a
release of ``rst_n`` inside its recovery or removal window, makes what the
edge captures unknown, and the model counts it as a timing violation. The
assertion of ``rst_n`` has no window, and a reset held from time zero gives
``qa`` and ``qb`` of 0. ``make model-params`` runs the same model testbench at every
corner and writes the model's parameters.

.. include:: datasheet_tables.rst
   :start-after: .. begin model
   :end-before: .. end model

6. Results
==========

.. include:: results.rst

7. Standby current
==================

Standby is the clock stopped low with ``fen`` low. Every bit is retained,
and ``qa`` and ``qb`` hold the last word read, or 0 under reset. Standby may
be entered after a read, after an armed write whose ``fen`` falls no earlier
than the input hold time after its edge, or with ``rst_n`` held low. In the second case the
write completes and its word line and the write drivers stay on until the
next rising edge.

The standby testbench enters standby in each of the three ways, named read,
write and reset, and reads every word back after the last. Each current is
the mean over 100 ns, centred 1 us after the entry edge (the last rising
edge of ``clk`` before standby), or ending at the end of a 10 us standby
(settled). The drift is how far the current fell over the microsecond
before the settled one, in % of the settled current.

.. include:: datasheet_tables.rst
   :start-after: .. begin standby
   :end-before: .. end standby

The current falls after each entry, because the falling clock and footer
enable couple the nodes that float in standby below ground and the nfets
beside them conduct until those nodes recharge (the leakage document,
section 8.3). Over a standby of a millisecond or more the mean current is
the settled one.

The following table gives the current of each block in each state at ff,
1.98 V and 70 C on the schematic, from the blockleak run of commit 958f251
(``signoff sim signoff/diereg.toml blockleak --corner ff --samples 0
-j 1``, leakage document, section 6.1). The testbench places one instance of
each block in each state on its own supply and multiplies it by the count in
the macro. Each block starts with its
floating nodes at 0 V and has no entry tail, so the sums lie below the
whole-macro figures 1 us after entry. They lie 3.0 to 4.9 nA above the
settled figures of the clean-clone CI run of commit 958f251, by which time
the virtual grounds of the read stacks have risen above ground.

=============  =====  ===========  ===========  ===========
Block          Count  Read (nA)    Write (nA)   Reset (nA)
=============  =====  ===========  ===========  ===========
diereg_cell    256    15.73        15.73        15.73
diereg_lbl     64     0.726        0.726        0.726
diereg_gbl     32     3.229        3.229        3.474
diereg_wldrv   32     0.354        0.354        0.354
diereg_wldrvw  16     3.837        3.626        3.837
diereg_dec     48     0.651        0.744        0.651
diereg_predec  6      0.329        0.329        0.329
diereg_wrdrv   16     0.286        0.683        0.532
diereg_rden    2      0.421        0.421        0.396
diereg_wren    1      0.144        0.179        0.122
diereg_ctrl    1      4.864        4.900        5.600
Total                 30.57        30.92        31.75
=============  =====  ===========  ===========  ===========

The block currents come from the schematic with the kit's extracted
standard cells in the control logic. The cells leak more and the read word
line drivers less than with the first cut's 0.99 um read stacks (leakage
document, section 6.1).

8. Supply power and read energy
===============================

The supply power is that of the macro at 100 MHz with two reads and a write
of alternating data each cycle. Its testbench writes 5555 and AAAA in turn
and reads only words that hold 5555 or AAAA, so half of the bits read each
cycle are 1, and reads of words with more 1s discharge more bit lines and
draw more.

.. include:: datasheet_tables.rst
   :start-after: .. begin power
   :end-before: .. end power

The read energy is a parameter of the timed model, for one read of one
port of a word of all 1s after all 0s. The model testbench takes it from the
charge that each block testbench's own supply delivers over one read cycle,
counted as often as a read of one port switches that block. The
predecoders, the address latches and the clock pin's load outside the port
enable are left out. The standby figure of the model is the sum of the
blocks in the worst of the three standby entries, from the same block
testbenches as the block table of section 7.

.. include:: datasheet_tables.rst
   :start-after: .. begin energy
   :end-before: .. end energy

9. Area
=======

The drawn half-column slice (eight cells and both ports' local bit lines)
is 3.30 um by 53.28 um, 175.8 um2 (189.46 um2 as the sign-off tool counts
it, with implants), at a column pitch of 3.30 um. The bit cell is 3.30 um
by 5.50 um, 18.2 um2, with read stacks of 1.80 um and footers of 3.60 um.
The slice holds 90 devices and 92.91 fF of extracted wiring capacitance.
These figures come from the layout of commit 958f251 (drawn as in commit
53c8bfd), checked and extracted by the slice configuration's run in the
clean-clone CI run of that commit. The rest of the macro is not drawn, so
no macro area is given.

10. Wake
========

Wake is the time from ``fen`` rising at its pin, with the macro in standby
under reset, to the later of ``qa15`` and ``qb15`` crossing half the supply
on the first read. ``fen`` rises one input setup time before the clock edge
at the testbench's sources. The first edge reads word 15 (FFFF) on port A
and word 14 (AAAA) on port B, and the testbench fails unless every bit of
both ports holds that data once the output latch has closed. The fen lead
is the time from ``fen`` to ``clk`` crossing half the supply at the pins.
The results table of section 6 gives the stretch goal of the wake.

.. include:: datasheet_tables.rst
   :start-after: .. begin wake
   :end-before: .. end wake

11. Plots
=========

.. figure:: plots/readpath.png

   Port A read of bit 15 (word 15, FFFF) at ss, 1.62 V and 0 C, from the
   extracted slice in the array, with each stage end at its half-supply
   crossing. Made by ``make plot-readpath``, which runs ``signoff sim
   signoff/diereg.toml readpath --corner ss --at temp=0 --samples 0 -j 1
   --out build/plots/readpath``, with a kit buffer input and 10 fF on
   ``qa15``.

The following table gives the stages of the plot above, each from the end
of the one before, in the same run, made on commit 958f251.

==========================================  ==========
Stage                                       Delay
==========================================  ==========
Clock through the port enable buffer        0.308 ns
NOR2 into the word line driver              0.453 ns
Word line driver, 16 stacks and the wire    0.335 ns
Local bit line to half supply               0.172 ns
NAND2                                       0.260 ns
Global bit line                             0.093 ns
Output latch into the buffer and 10 fF      0.587 ns
Path                                        2.208 ns
==========================================  ==========

.. figure:: plots/wmargin.png

   Write margin of the 50 fixed-seed mismatch samples at ss, 1.62 V and
   0 C, from the schematic, with the limit of the mean less four sigma
   (150 mV). Made by ``make plot-wmargin RUN=FOLDER`` from the wmargin runs
   of the clean-clone CI run of commit 958f251.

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
   from the model runs of the clean-clone CI run of commit 958f251.

12. Sources
===========

The results table of section 6 and the tables of sections 5, 8 and 10 and
the entry table of section 7 are generated by ``make results`` from one
sign-off run, which each of them names, with the pin timing of the design.
The following table names the run behind every other figure and whether it
comes from the model, the schematic or an extracted layout. The clean-clone
CI run of commit 958f251 is one ``signoff run signoff/diereg.toml`` with the
slice configuration ``signoff run signoff/diereg_slice.toml`` beside it, on
8 cores.

=======================  ======================================================  ==================================
Figures                  Run                                                     Source
=======================  ======================================================  ==================================
Read path stages         ``signoff sim signoff/diereg.toml readpath``            extracted slice in the array
                         ``--corner ss --at temp=0 --samples 0`` on commit
                         958f251
Standby by block         ``signoff sim signoff/diereg.toml blockleak``           schematic, kit cells extracted
                         ``--corner ff --samples 0`` on commit 958f251
Area                     the layout of commit 958f251 and the slice              layout
                         configuration's run beside its clean-clone CI run
Dynamic-node margin of   the slice configuration's run beside the clean-clone    extracted slice
the slice alone          CI run of commit 958f251 (752.8 mV)
Write margin plot        clean-clone CI run of commit 958f251 (wmargin)          schematic
Model plot               clean-clone CI run of commit 958f251 (model)            model from block benches on the
                                                                                 schematic cells and the extracted
                                                                                 slice; reference on the extracted
                                                                                 slice in the array
=======================  ======================================================  ==================================

Only the figures of the timed model in sections 5 and 8 come from the
model. The sign-off tool's own tables label every row of the diereg
configuration as schematic, including those whose testbenches simulate the
extracted slice. The sources above and in the generated tables follow the
netlists that the testbenches simulate.
