..
   ============================================================================
   flow.rst : control logic through the stock OpenROAD flow
   ============================================================================

==========================
Control logic layout flow
==========================

1. Flow
=======

The control logic ``diereg_ctrl`` is taken from its RTL to a routed GDS by
the PDK's stock OpenROAD flow for ``sky130hd``. ``make flow`` runs
``flow/run.sh``, which calls the flow's own Makefile with
``flow/config.mk`` and keeps every output under ``build/flow``. The flow's
synthesis maps the nine latches with asynchronous reset onto
``dlrtn`` cells and the 21 flip-flops onto ``dfrtp_1`` with no change to the
flow's scripts or to the RTL.

After the flow, the routed database (``6_final.odb``) is timed again in
OpenROAD, once for each corner in a session of its own with only that
corner's Liberty loaded. Each session reads the project's SDC, propagates
the clock and reads the SPEF of the flow's OpenRCX extraction.
``meas/flow.tcl`` then reads the router's log and DRC report and both timing
reports, and prints the figures. A missing report, an unread line, a count
on which the router's log and report disagree, or an infinite slack stops
the script with an error.

The following table gives the flow settings that differ from the
platform's.

======================  ===================================  =================================================
Setting                 Value                                Reason
======================  ===================================  =================================================
``CORNERS``             slow, fast                           the flow repairs timing at both corners
``SLOW_LIB_FILES``      ``ss_100C_1v60``                     slowest Liberty of the PDK at 1.60 V
``FAST_LIB_FILES``      ``ff_n40C_1v95``                     fastest Liberty near 1.98 V, for hold
``DIE_AREA``            70 um by 70 um                       62 pins on the edge, about 30 registers
``PLACE_DENSITY``       0.45                                 the core is about 25 % used
``SETUP_SLACK_MARGIN``  0.05 ns                              repair beyond zero
``HOLD_SLACK_MARGIN``   0.10 ns                              repair beyond zero at the fast corner
``DONT_BUFFER_PORTS``   1                                    a port buffer costs 0.2 ns on the address path
======================  ===================================  =================================================

The port budgets are taken at the macro pins against the clock at ``clk``,
not at the registers' mean clock arrival, so the SDC does not change once
the clock tree is built. The flow's own timing repair after the tree is
therefore kept, and the SDC is not read again after it
(``SKIP_CTS_REPAIR_TIMING`` and ``POST_CTS_TCL`` are not set). The netlist
holds no tie cell, so the placement padding for ``conb_1`` is not needed.

2. Constraints
==============

The SDC is ``flow/diereg_ctrl.sdc``. Its constraints are listed in the
following table. Every time is relative to the rising edge of ``clk`` at
its pin unless the falling edge is named.

=============================  =============  ==============================================================
Constraint                     Value          Reason
=============================  =============  ==============================================================
Clock period                   10 ns          100 MHz, high for the first 5 ns
Input delay, maximum           9.0 ns         input setup time of 1.0 ns at the pin, ``rst_n`` release too
Input delay, minimum           1.0 ns         input hold time of 1.0 ns at the pin
``ra_l``, ``rb_l``, maximum    0.47 ns        the predecoded lines must settle by the rising edge
``fen_l``, maximum             0 ns           enters the port enable's NAND3 beside ``clk``
Latch outputs, minimum         0 ns, falling  no change before the latches open
``wa_q``, ``wd_q``, ``we_q``   0.47 ns,       the write port decodes through the same predecoder and
maximum                        falling        writes in the low phase
Register outputs, minimum      0 ns           no change before the rising edge
Output load                    15 fF          estimated wire of 6 to 10 fF and the gates
Drivers                        ``buf_2``,     as in the testbench harness
                               ``clkbuf_8``
Maximum fanout                 16             buffers ``rst_n``, which the unbuffered port gives to all 30
                                              registers
Derate                         0.95, 1.05     early and late, cells and wires, at both corners
=============================  =============  ==============================================================

The predecoder budget is the slowest predecoded line into its four final
decoders and 8.1 fF of wire, driven by a kit buffer. It was measured on the
schematic by the predec bench at 0.466 ns at ss, 1.62 V and 0 C, and at
0.423 ns at 70 C.

.. code-block:: sh

   signoff sim signoff/diereg.toml predec --corner ss --at temp=0 --samples 0 -j 2
   signoff sim signoff/diereg.toml predec --corner ss --at temp=70 --samples 0 -j 2

Each run took less than 0.1 CPU minutes.

3. Results
==========

The following table gives the routed block, from the OpenROAD flow, with
the slack from OpenSTA on the routed database and its OpenRCX parasitics.

====================================  ================  ================
Figure                                slow              fast
====================================  ================  ================
Logic cells, no fill, tap or diode    41
Cell area, taps and diodes included   853 um\ :sup:`2`
Router violations                     0
Antenna violations                    0
Worst setup or recovery slack         -0.395 ns         0.000 ns
Worst hold or removal slack           0.453 ns          0.386 ns
====================================  ================  ================

The 41 cells are 21 ``dfrtp_1``, nine ``dlrtn_2``, one ``and2_1``, five
``clkbuf_8`` and three clock load cells of the tree, and two
``clkdlybuf4s15_1`` that split ``rst_n``. Two antenna diodes, 46 tap cells
and the fill are placed as well. The figures were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml flow

which ran for 0.8 minutes and took 1.0 CPU minutes on 2 threads. It printed
``route_violations = 0``, ``setup_slack_ns = -0.3951`` and
``hold_slack_ns = 0.3855``.

A latch whose data arrives while it is open lends the time to its output,
and OpenSTA reports a slack of exactly zero at its D pin. The fast corner's
setup slack is such a pin, and the margin of that path is counted at the
latch's output.

4. Open items
=============

The setup slack at the slow corner is negative, so the row on the worst
setup slack is not met. The worst path runs from ``rb[0]`` at the pin
through its open latch to ``rb_l[0]``. The data arrives at 9.04 ns, the
latch takes 0.885 ns from D to Q at the slow corner with its late derate,
and the output is due 0.47 ns before the edge. The path is 0.92 ns long
against the 0.53 ns that the datasheet's 1.0 ns setup leaves once the
predecoder has its time. The latch is the only cell on it. The
``dlrtn_1``, ``dlrtn_4``, ``dlxtn_1`` and ``dlxtn_4`` cells were tried in
its place on an earlier routing of the same block, timed in OpenROAD at the
slow corner, and each gave 0.03 to 0.05 ns less slack than ``dlrtn_2``. The flow cannot close this path. Only a longer input
setup time (about 1.4 ns at this corner) or a faster read address latch
can.

The kit has no Liberty at the specification's slow end (ss, 1.62 V, 0 C to
70 C). ``ss_n40C_1v60`` was also timed on the same routed database, one
session with ``flow/slack.tcl``, and gave a worst setup slack of -0.466 ns on
the same path, a hold slack of 0.345 ns, and a recovery slack of ``rst_n``
of only 0.019 ns. That session took less than 0.1 CPU minutes. It is not one of the flow's corners.

The block has not been through DRC and LVS, its routed netlist has not been
simulated, and the sign-off's own timing check has not been run on it,
because the logic has no configuration of kind block.
