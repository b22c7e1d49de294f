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
--corner CORNER --samples 0`). Every one comes from the schematic with
estimated wire loads; no layout is drawn yet, so no figure comes from an
extracted layout and none from the model, which is not built. The rows still
open, with their reasons, are in `signoff/pending`.

| Row | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| march_tt (bit errors) | 0 | 0 (95 reads scored) | tt | march | schematic |
| march, slowest clock to output | | 1.28 ns | tt | march | schematic |
| march (bit errors) | 0 | 0 at ss, ff, sf, fs; slowest clock to output 2.08 ns at ss | ss, ff, sf, fs | march | schematic |
| march_mismatch (bit errors) | 0 | 0 in both samples at sf (1.95 ns slowest) | sf | march | schematic |
| standby current | at most 1000 nA (stretch 400) | 43.9 nA | ff, 70 C | standby | schematic |
| standby retention | 0 bits | 0 | ff, 70 C | standby | schematic |
| wake (stretch) | at most 5 ns | 2.38 ns | tt | wake | schematic |
| supply power | at most 2.5 mW | 1.10 mW | tt | power | schematic |
| clock to data out | at most 3.5 ns at ss | 1.29 ns (0 C and 70 C) | tt | access | schematic, row open until the slice is drawn |
| output hold | | 0.52 ns | tt | access | schematic |
| read path, port A, bit 15 | 2.90 ns budget | 2.06 ns (0 C), 1.96 ns (70 C) | ss | readpath | schematic |
| dynamic-node margin | at least 300 mV | 1011 mV | ff | dynmargin | schematic, row open until the slice is drawn |
| write margin, mean less 4 sigma | at least 150 mV | 351 mV (mean 512, sigma 40, 50 samples) | ss | wmargin | schematic |
| block standby sum | 900 nA budget | 30.8 nA | ff, 70 C | blockleak | schematic |

The march at ss, sf and fs and the sf samples ran with the input hold of
1.0 ns, and the ff march with the earlier hold of 0.3 ns. The fs mismatch
samples were not run outside CI. Every row is run by the CI command below
and printed with its verdict.

## Documents

The design is described in doc/: the control logic (control.rst), the
wide-domino stack width (wide_domino.rst), device leakage and the standby
budget (leakage.rst), the read path timing (timing.rst), simulation times
(simulation_time.rst), the datasheet (datasheet.rst), the review findings
(design_review.rst) and the design failures met on the way (failures.rst).

## Running

The project needs the sign-off tool `signoff`, with xschem, Yosys, ngspice,
Magic and Netgen, and the SKY130 kit under `$PDK_ROOT`. `signoff` judges what
the project builds. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Build everything and run the main job, the march at the typical corner:

```sh
make all && signoff sim signoff/diereg.toml march --corner tt --samples 0
```

Run the tests of the Tcl measurements and scripts:

```sh
make test
```

CI runs `.ci/run`, which installs its packages, builds from source, runs
`signoff run signoff/diereg.toml` whole, prints `signoff/pending` and runs
`make test`.
