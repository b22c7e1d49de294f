# diereg

diereg is a register file macro of 16 words by 16 bits with two read ports
and one write port, in SKY130 at 1.8 V (1.62 V to 1.98 V, 0 C to 70 C). It is
built for the sensor-fusion core of a wearable patch, where its standby
current must stay below 1 uA at 70 C with every bit held. Reads use
wide-domino local bit lines of eight cells, whose read stacks share a footer
that is off in standby. Every analog block is a transistor circuit on the
kit's devices, and the control logic is SystemVerilog synthesised onto the
kit's standard cells.

## Block diagram

```
 ra rb           wa wd we            clk rst_n fen
   |               |                      |
 +-v---------------v----------------------v-------------------+
 | diereg_ctrl (kit cells): ra, rb, fen latches (open while   |
 | clk is low), wa, wd, we&fen flip-flops, reset of all        |
 +---+----------------+---------------+--------------+---------+
     | ra_l, rb_l     | wa_q          | wd_q         | fen_l, we_q
 +---v-----------+ +--v------------+  |      +-------v--------+
 | 2 read ports  | | write port    |  |      | port enables   |
 | predec, dec,  | | predec, dec,  |  |      | diereg_rden x2 |
 | WL drivers    | | WL drivers    |  |      | diereg_wren    |
 +---+-----------+ +--+------------+  |      +-------+--------+
     | rwla, rwlb     | wlw           |              | pch_b, le, ftr, wen
 +---v----------------v---------------v--------------v---------+
 | diereg_array: 16 columns                                    |
 |   2 slices of 8 cells, a local bit line per port and slice  |
 |   NAND2 -> global bit line -> output latch -> qa, qb        |
 |   differential write driver -> bl, blb                      |
 +-------------------------------------------------------------+
```

## Results

Each figure below was printed by the sign-off tool's simulation of the
named bench at the named corner (`signoff sim signoff/diereg.toml BENCH
--corner CORNER --samples 0`, or the configuration named). Every array bench
simulates the extracted slice (Magic, capacitance only) in all 32 of its
places, with the other blocks from their schematics and estimated wire
loads, so a figure from the array names both. The wmargin and blockleak
benches use no slice and come from the schematic. No figure comes from the
model, which is not built. The rows still open, with their reasons, are in
`signoff/pending`.

| Row | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| march_tt (bit errors) | 0 | 0 (95 reads scored), slowest clock to output 1.351 ns | tt | march | extracted slice in the array |
| march (bit errors) | 0 | 0 at every corner; slowest clock to output 1.351 (tt), 2.183 (ss), 1.019 (ff), 1.980 (sf), 1.102 ns (fs) | tt, ss, ff, sf, fs | march | extracted slice in the array, CI |
| march_mismatch (bit errors) | 0 | 0 in each of 2 samples at sf (2.034 and 2.031 ns) and 2 at fs (1.120 and 1.123 ns) | sf, fs | march | extracted slice in the array, CI |
| clock to data out | at most 3.5 ns | 2.160 ns at 0 C, 2.075 ns at 70 C | ss, 1.62 V | access | extracted slice in the array |
| output hold | | 0.910 ns at 0 C, 0.876 ns at 70 C | ss, 1.62 V | access | extracted slice in the array |
| standby current | at most 1000 nA (stretch 400) | 69.7 nA, the largest of 32.4 (reset), 57.8 (after a read) and 69.7 (after an armed write) | ff, 1.98 V, 70 C | standby | extracted slice in the array |
| standby retention | 0 bits | 0 | ff, 1.98 V, 70 C | standby | extracted slice in the array |
| wake (stretch) | at most 5 ns | 1.850 ns at tt, 3.019 ns at ss (slowest of the five corners) | every corner | wake | extracted slice in the one-column level, ss from CI |
| supply power | at most 2.5 mW | 1.272 mW | tt | power | extracted slice in the array |
| dynamic-node margin | at least 300 mV | 766.8 mV (macro configuration), 774.2 mV (slice configuration) | ff, 1.98 V, 70 C | dynmargin | extracted slice |
| dynamic-node margin over mismatch | at least 300 mV | 740.7 mV, the least of 20 samples | ff, 1.98 V, 70 C | dynmargin | extracted slice, CI |
| write margin, mean less 4 sigma | at least 150 mV | 370.0 mV (mean 513.4, sigma 35.8, 50 samples) | ss, 1.62 V, 0 C | wmargin | schematic, CI |
| block standby sum | 900 nA budget | 31.1, 31.5 and 32.3 nA (read, write, reset) | ff, 1.98 V, 70 C | blockleak | schematic |

Rows marked CI come from the clean-clone run of `.ci/run` on commit
76256fe, the others from `signoff sim` of the same circuits. That run took
197 CPU minutes of simulation against the 160 planned, which stays open
in `signoff/pending`; the simulation time document gives the minutes of
each run.

## Layout

The half-column slice is drawn in Magic Tcl (`layout/diereg_slice.tcl`):
eight bit cells, drawn once and placed eight times, and for each read port a
local bit line with its precharge pfet, keeper, output inverter and footer.
The two ports' local bit lines are mirror images. Word lines cross the
slice on metal, so that slices tile into a column and columns into the
array.

| Figure | Value |
|---|---|
| Column pitch | 3.30 um |
| Bit cell | 3.30 um x 4.69 um = 15.5 um2 |
| Slice | 3.30 um x 45.20 um = 149.2 um2 (160.78 um2 as the sign-off tool counts it, with implants) |
| Devices | 90 (LVS), 34 ports |
| Wiring capacitance | 84.49 fF (extraction) |

![drawn slice](doc/diereg_slice.png)

`make layout` draws it into build/layout/, `make layout-tile` checks two
columns of two slices each under Magic's rules, and `make layout-png`
writes the picture above with KLayout. The slice has its own sign-off
configuration, `signoff/diereg_slice.toml` (DRC in Magic and KLayout, LVS,
extraction and the dynamic-node margin at ff).

## Documents

The design is described in doc/: the control logic (control.rst), the
wide-domino stack width (wide_domino.rst), device leakage and the standby
budget (leakage.rst), the read path timing (timing.rst), the block benches
at the crossings of supply, temperature and wire load (crossings.rst),
the timed model's parameters and their agreement with the macro (model.rst),
simulation times (simulation_time.rst), the datasheet (datasheet.rst), the
review findings (design_review.rst) and the design failures met on the way
(failures.rst).

## Running

The project needs the sign-off tool `signoff`, with xschem, Yosys, ngspice,
Magic, Netgen and KLayout, and the SKY130 kit under `$PDK_ROOT`. `signoff`
judges what the project builds. Only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

Build everything and run the main job, the march at the typical corner:

```sh
make all && signoff sim signoff/diereg.toml march --corner tt --samples 0
```

Run the tests of the Tcl measurements and scripts, and the tiling check of
the drawn slice:

```sh
make test
```

CI runs `.ci/run`, which installs its packages, builds from source, runs
`signoff run signoff/diereg_slice.toml` and `signoff run
signoff/diereg.toml` whole, prints the minutes of each simulation and
`signoff/pending`, and runs `make test`.
