..
   ============================================================================
   control.rst : control logic of the diereg register file
   ============================================================================

=============
Control logic
=============

1. Design
=========

The control logic ``diereg_ctrl`` holds the inputs of the register file for
one clock cycle. The two read addresses and the footer enable pass through
latches that are transparent while ``clk`` is low and closed while it is
high, so they are stable for the whole evaluation phase. The write address,
the write data and the write enable are flip-flops on the rising edge of
``clk``. Every storage element is cleared while ``rst_n`` is low.

The block holds storage only. Port enables, word line gating and the output
latches are custom transistor circuits outside it. The logic is written in
SystemVerilog and synthesised onto cells of the kit library
``sky130_fd_sc_hd``, as described in section 5.

2. Ports
========

The subcircuit ports are listed below in the order of the ``.subckt`` line.
Buses are split into single bits numbered from 0, so ``ra`` appears as
``ra0`` to ``ra3``. The supplies ``vdd`` and ``vss`` come last.

==========  =========  =====  ================================================
Port        Direction  Width  Function
==========  =========  =====  ================================================
``clk``     input      1      Clock, latches open while low
``rst_n``   input      1      Asynchronous reset, active low
``fen``     input      1      Footer enable
``ra``      input      4      Read address, port A
``rb``      input      4      Read address, port B
``wa``      input      4      Write address
``wd``      input      16     Write data
``we``      input      1      Write enable
``ra_l``    output     4      Latched read address, port A
``rb_l``    output     4      Latched read address, port B
``fen_l``   output     1      Latched footer enable
``wa_q``    output     4      Registered write address
``wd_q``    output     16     Registered write data
``we_q``    output     1      Armed write, registered ``we`` and ``fen``
``vdd``     supply     1      1.8 V supply
``vss``     supply     1      Ground
==========  =========  =====  ================================================

3. Registers and latches
========================

Each output is driven by its own storage element, as the following table
shows. All reset values are zero.

==========  ==========  =======================  ==============  ============
Output      Element     Loads while              Stores          Kit cell
==========  ==========  =======================  ==============  ============
``ra_l``    latch       ``clk`` low              ``ra``          ``dlrtn_1``
``rb_l``    latch       ``clk`` low              ``rb``          ``dlrtn_1``
``fen_l``   latch       ``clk`` low              ``fen``         ``dlrtn_1``
``wa_q``    flip-flop   rising edge of ``clk``   ``wa``          ``dfrtp_1``
``wd_q``    flip-flop   rising edge of ``clk``   ``wd``          ``dfrtp_1``
``we_q``    flip-flop   rising edge of ``clk``   ``we & fen``    ``dfrtp_1``
==========  ==========  =======================  ==============  ============

3.1 Read addresses
------------------

The read addresses and the footer enable follow their inputs while ``clk``
is low and hold the value present at the rising edge while ``clk`` is high.
An address that changes during the high phase reaches ``ra_l`` and ``rb_l``
only after the next falling edge.

3.2 Write arming
----------------

A write is armed only if ``we`` and ``fen`` were both high at its rising
edge. The flip-flop ``we_q`` stores the AND of the two inputs, so a change of
``fen`` after the edge neither arms nor cancels the write of that cycle. The
table below gives ``we_q`` after a rising edge.

======  =======  ========================
``we``  ``fen``  ``we_q`` after the edge
======  =======  ========================
0       0        0
0       1        0
1       0        0
1       1        1
======  =======  ========================

4. Reset
========

Driving ``rst_n`` low clears all 30 storage elements at once, whatever the
state of ``clk``. The latches stay cleared and closed while ``rst_n`` is low
even during the low phase of ``clk``, so ``fen_l`` and ``we_q`` are low and no
write is armed. After ``rst_n`` rises the latches follow their inputs at the
next low phase and the flip-flops load at the next rising edge.

5. Implementation
=================

The netlist is built from source with ``make ctrl``, which writes
``build/ctrl/diereg_ctrl.spice``. The steps are listed below.

====  ==========================================================================
Step  Action
====  ==========================================================================
1     Yosys reads the RTL with ``read_verilog -sv`` and synthesises it flat
2     ``dfflibmap`` maps the latches and flip-flops to kit cells with reset
3     ABC maps the write arming gate to a kit cell
4     ``hilomap`` would map any constant to ``conb_1`` tie cells
5     The converter writes the SPICE subcircuit in the kit's pin order
6     The converter places the input delay cells of ``flow/input_delay.tcl``
7     The converter adds buffers to any net with more than 16 loads
====  ==========================================================================

Low-power cells whose names hold ``lpflow`` and the probe cells are excluded
from mapping, because they carry extra supply pins. Yosys reads the RTL with
``read_verilog`` rather than ``read_slang`` because only the former infers
latches with an asynchronous reset, which map straight onto ``dlrtn_1``.

The converter, ``scripts/kit_netlist.tcl``, reads the Yosys netlist in JSON
form and the ``.subckt`` lines of the kit's SPICE library. It connects
``VPWR`` and ``VPB`` to ``vdd`` and ``VGND`` and ``VNB`` to ``vss``. It stops
with an error on a constant net, a cell outside the kit or an unconnected
input pin. The file holds no cell definitions, since the simulator supplies
the kit cells.

5.1 Clock and reset buffers
---------------------------

The clock and the reset each reach 30 storage elements. The converter splits
each of these nets into two branches of 15 loads. The clock drives two
``clkbuf_4`` cells, and the reset, after its delay cell, drives two
``buf_4`` cells. No net in the netlist drives more than 15 inputs.

5.2 Input delay cells
---------------------

Every input passes one kit cell before its register, the same cells that
the OpenROAD flow places (layout flow document, section 1): ``buf_1`` on
``ra``, ``rb`` and ``fen``, ``buf_2`` on ``rst_n`` and ``clkdlybuf4s15_1``
on ``wa``, ``wd`` and ``we``. They hold the data at the registers past the
clock buffer's delay, so that the input hold at the pins stays below a kit
flip-flop's clock to output at every corner. The ctrlhold testbench moves
the fall of each input bit after the edge in steps and shows which bits
the registers still capture. The following table gives the least hold at
the testbench's sources that every bit of a group met (``signoff sim
signoff/diereg.toml ctrlhold --corner tt,ss,ff,sf,fs --samples 0``,
schematic ports, kit cells from their extracted layout), against the
datasheet's hold of each corner.

======  ==============  ==============  ==============
Corner  Flip-flops      Latches         Datasheet hold
======  ==============  ==============  ==============
tt      0.06 ns         0.10 ns         0.21 ns
ss      0.06 ns         0.15 ns         0.31 ns
ff      0.10 ns         0.10 ns         0.13 ns
sf      -0.02 ns        0.10 ns         0.31 ns
fs      0.10 ns         0.10 ns         0.13 ns
======  ==============  ==============  ==============

The steps are 0.04 ns for the flip-flops and 0.05 ns for the latches, so
each figure is within one step above the least hold. Without the cells the
same testbench gave 0.22 to 0.34 ns for the flip-flops and 0.15 to
0.25 ns for the latches.

5.2 Cell count
--------------

The cell count below is from ``make ctrl`` on the schematic-level netlist.
The transistor count per cell is the number of devices in the cell's
subcircuit in the kit's SPICE library. No layout exists.

==============================  =====  ======================  ===========
Kit cell                        Cells  Transistors per cell    Transistors
==============================  =====  ======================  ===========
``sky130_fd_sc_hd__dfrtp_1``    21     28                      588
``sky130_fd_sc_hd__dlrtn_1``    9      20                      180
``sky130_fd_sc_hd__clkbuf_4``   2      10                      20
``sky130_fd_sc_hd__buf_4``      2      10                      20
``sky130_fd_sc_hd__and2_0``     1      6                       6
Total                           35                             814
==============================  =====  ======================  ===========

6. Verification
===============

The checks below were run on the RTL and on the synthesised netlist.

=========================================  ====================================
Run                                        Result
=========================================  ====================================
``make ctrl-test``                         25 passed, 0 failed
Icarus, RTL bench outside the repository   15 checks, 0 failed
ngspice, netlist at tt, 1.8 V, 25 °C       271 bit checks, 0 failed
ngspice, netlist at ss, 1.62 V, 0 °C       271 bit checks, 0 failed
=========================================  ====================================

The cases of ``make ctrl-test`` cover the converter and the built netlist,
including the port order, the cell mix and the fan-out. The Icarus bench
covered reset, latch transparency and write arming with ``fen`` low and
high. Neither bench deck is kept in the repository.

The ngspice runs (``ngspice -b`` on a deck that includes the kit models, the
kit's SPICE cells and ``build/ctrl/diereg_ctrl.spice``) clocked the netlist
at 100 MHz for seven cycles with 5 fF on each output. They checked every
output bit at 271 points across reset, latch transparency, latch hold and
the four cases of write arming. The timing figures below come from the same
runs, on the schematic-level netlist without wiring.

=============================================  ========  ========
Figure                                         tt        ss
=============================================  ========  ========
Clock to ``wd_q0`` rising, from the clk port   0.353 ns  0.561 ns
Clock fall to ``ra_l0`` rising, from clk port  0.450 ns  0.731 ns
Mean supply current over five cycles           70.8 µA   60.8 µA
=============================================  ========  ========

The other corners, the setup and hold margins, an extracted layout and the
project's sign-off benches were not run on this block.
