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

========================  ===================================  =================================================
Setting                   Value                                Reason
========================  ===================================  =================================================
``CORNERS``               slow, fast                           the flow repairs timing at both corners
``SLOW_LIB_FILES``        ``ss_100C_1v60``                     slowest Liberty of the PDK at 1.60 V
``FAST_LIB_FILES``        ``ff_n40C_1v95``                     fastest Liberty near 1.98 V, for hold
``DIE_AREA``              70 um by 70 um                       62 pins on the edge, about 30 registers
``PLACE_DENSITY``         0.45                                 the core is about 25 % used
``SETUP_SLACK_MARGIN``    0 ns                                 the latch path to ``rb_l`` has only 0.08 ns
``HOLD_SLACK_MARGIN``     0.02 ns                              repair just beyond zero
``DONT_BUFFER_PORTS``     1                                    a port buffer costs 0.2 ns on the address path
``SKIP_BUFFER_REMOVAL``   1                                    keeps the input delay cells
``PRE_CTS_TCL``           ``flow/pre_cts.tcl``                 places the input delay cells
========================  ===================================  =================================================

The port budgets are taken at the macro pins against the clock at ``clk``,
not at the registers' mean clock arrival, so the SDC does not change once
the clock tree is built. The flow's own timing repair after the tree is
therefore kept. The netlist holds no tie cell, so the placement padding for
``conb_1`` is not needed.

Every input passes a kit cell before its register, listed once in
``flow/input_delay.tcl``: ``buf_1`` on ``ra``, ``rb`` and ``fen``,
``buf_2`` on ``rst_n`` ahead of its fanout, and ``clkdlybuf4s15_1`` on
``wa``, ``wd`` and ``we``. The clock reaches the registers through a tree
of 0.20 ns at the fast corner and 0.52 to 0.57 ns at the slow one, and the
cells take the hold at the pins below that of a kit flip-flop. The flow's
hold repair does not act on a latch's D pin nor, within the recovery time
that the setup leaves, on ``rst_n``, so the cells are placed by
``flow/pre_cts.tcl`` before the clock tree is built. ``make ctrl`` places
the same cells in the netlist that the transistor benches simulate.

2. Constraints
==============

The SDC is ``flow/diereg_ctrl.sdc``. Its constraints are listed in the
following table. Every time is relative to the rising edge of ``clk`` at
its pin unless the falling edge is named.

=============================  =============  ==============================================================
Constraint                     Value          Reason
=============================  =============  ==============================================================
Clock period                   10 ns          100 MHz, high for the first 5 ns
Input delay, maximum           8.65 ns        input setup time of 1.35 ns at the pin, ``rst_n`` recovery too
Input delay, minimum           0.42 ns slow,  input hold time at the pin, ``rst_n`` removal too, 80 % of
                               0.13 ns fast   a ``dfxtp_1``'s fastest clock to output in that Liberty
``ra_l``, ``rb_l``, maximum    0.185 ns       the predecoded lines must settle by the port enable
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
0.423 ns at 70 C. The decoded lines need to settle only before the port
enable rises, which follows the ``clk`` pin by 0.2998 ns at ss (the enable
block of the model bench, schematic). That delay is counted with the early
derate, so the latched addresses are due 0.47 - 0.95 x 0.2998 = 0.185 ns
before the edge.

The input hold is given per corner. ``flow/run.sh`` times each Liberty
corner with its own figure from ``meas/pins.tcl`` (``FLOW_HOLD``), 0.42 ns
at ``ss_100C_1v60`` and 0.13 ns at ``ff_n40C_1v95``. The flow itself
repairs against the slow figure, since the input delay cells meet the fast
one.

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
Logic cells, no fill, tap or diode    75
Cell area, taps and diodes included   1112 um²
Router violations                     0
Antenna violations                    0
Worst setup or recovery slack         0.000 ns          0.000 ns
Setup slack of the latched addresses  0.076 ns          0.822 ns
Worst hold or removal slack           0.051 ns          0.032 ns
====================================  ================  ================

The 75 cells are 21 ``dfrtp_1``, six ``dlrtn_2`` and three ``dlrtn_1``,
one ``and2_1``, five ``clkbuf_8`` and three clock load cells of the tree,
the 31 input delay cells, one ``clkdlybuf4s15_1``, three ``buf_2`` and one
``dlygate4sd3_1`` that the flow's repair placed on ``rst_n`` and the data
inputs. The figures were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml flow

which ran for 1.3 minutes. It printed ``route_violations = 0``,
``setup_slack_ns = 0.0000`` and ``hold_slack_ns = 0.0323``.

A latch whose data arrives while it is open lends the time to its output,
and OpenSTA reports a slack of exactly zero at its D pin. The worst setup
slack at both corners is such a pin, and the margin of that path is
counted at the latch's output (``rb_l[0]``, 0.076 ns at the slow corner).

The binding paths at the slow corner are the latched address (the setup
above) and the removal of ``rst_n`` at the flip-flops, whose Liberty
removal time is 0.76 to 0.91 ns there. At the fast corner the latch inputs
bind the hold, with 0.04 to 0.05 ns to spare.

4. Open items
=============

The kit has no Liberty at the specification's slow end (ss, 1.62 V, 0 C to
70 C). The flow's corners are ``ss_100C_1v60`` and ``ff_n40C_1v95``, and
the transistor benches hold the macro's own corners.

The block has not been through DRC and LVS, its routed netlist has not been
simulated, and the sign-off's own timing check has not been run on it,
because the logic has no configuration of kind block. The transistor
benches simulate the netlist that ``make ctrl`` builds from the same RTL
with the same input delay cells, not the routed netlist, so the flow's
clock tree and its own repair cells are not in them.
