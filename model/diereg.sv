// ============================================================================
// diereg.sv : timed model of the diereg register file
// ============================================================================
`timescale 1ns/1ps

module diereg #(
  parameter string CORNER = "tt"
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fen,
  input  logic [3:0]  ra,
  input  logic [3:0]  rb,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic        we,
  output logic [15:0] qa,
  output logic [15:0] qb
);

`include "diereg_params.svh"

  // ==========================================================================
  // Timing
  // ==========================================================================
  // The stage delays are those of the read path, from the clock pin to the
  // output. A read of 1 takes the whole path. A read of 0 leaves the output
  // at the 0 that the latch passes as it opens on the precharged global bit
  // line, so the opening is also the first movement of every output. The
  // outputs keep the old word for OUTPUT_HOLD_NS after the edge, the output
  // hold of the whole-macro read.

  localparam real TCQ_RISE_NS = ENABLE_NS + DECODE_NS + WORDLINE_NS + LOCAL_NS
                              + NAND_NS + GLOBAL_NS + OUTPUT_NS;
  localparam real TCQ_FALL_NS = LATCH_ENABLE_NS + LATCH_NS;
  localparam real TCQ_NS      = TCQ_RISE_NS > TCQ_FALL_NS ? TCQ_RISE_NS : TCQ_FALL_NS;
  localparam real HOLD_NS     = OUTPUT_HOLD_NS;
  localparam real SENSE_NS    = TCQ_RISE_NS - OUTPUT_NS;

  // Input setup and hold at the pins (SETUP_IN_NS, HOLD_IN_NS) come from the
  // include. rst_n has them as its recovery and removal times, on its rising
  // edge only.
  localparam real RECOVERY_NS = SETUP_IN_NS;
  localparam real REMOVAL_NS  = HOLD_IN_NS;

  initial begin
    if (!CORNER_KNOWN)
      $fatal(1, "diereg: no figures for corner %s", CORNER);
    if (HOLD_NS >= SENSE_NS)
      $fatal(1, "diereg: the output hold %0.4f ns at %s does not end before the sense word moves (%0.4f ns)",
             HOLD_NS, CORNER, SENSE_NS);
  end

  // ==========================================================================
  // Control logic
  // ==========================================================================

  logic [3:0]  ra_l, rb_l, wa_q;
  logic [15:0] wd_q;
  logic        fen_l, we_q;
  logic        ctrl_rst_n;

  // The flip-flops clear on an edge of rst_n in simulation and on its level
  // in the kit's cells. always_comb runs once at time zero, after every
  // other process has started, so a reset held low from time zero reaches
  // them as a falling edge and clears them before the first clock edge.
  always_comb ctrl_rst_n = rst_n;

  diereg_ctrl u_ctrl (
    .clk   (clk),
    .rst_n (ctrl_rst_n),
    .fen   (fen),
    .ra    (ra),
    .rb    (rb),
    .wa    (wa),
    .wd    (wd),
    .we    (we),
    .ra_l  (ra_l),
    .rb_l  (rb_l),
    .fen_l (fen_l),
    .wa_q  (wa_q),
    .wd_q  (wd_q),
    .we_q  (we_q)
  );

  // ==========================================================================
  // Input timing checks
  // ==========================================================================
  // A change inside the setup or hold window of a rising edge makes what
  // that edge captures unknown: the read word of its port, or the write. fen
  // has the same windows as every other input. A release of rst_n inside
  // its recovery or removal window makes every read and the write of that
  // edge unknown, since each control register may or may not leave reset at
  // it. The assertion of rst_n is asynchronous and has no window. Times are
  // compared in whole ps, the time precision, so that a change exactly at
  // the end of a window meets it.

  realtime     edge_time;
  realtime     change_ra, change_rb, change_wa, change_wd, change_we;
  realtime     change_fen, release_rst_n;
  logic        bad_ra, bad_rb, bad_wa, bad_wd, bad_we, bad_fen, bad_rst;
  logic        we_at_edge;
  int unsigned violations;

  initial begin
    edge_time     = -1.0e9;
    change_ra     = -1.0e9;
    change_rb     = -1.0e9;
    change_wa     = -1.0e9;
    change_wd     = -1.0e9;
    change_we     = -1.0e9;
    change_fen    = -1.0e9;
    release_rst_n = -1.0e9;
    {bad_ra, bad_rb, bad_wa, bad_wd, bad_we, bad_fen, bad_rst} = '0;
    we_at_edge    = 1'b0;
    violations    = 0;
  end

  function automatic longint ps(input real time_ns);
    return longint'(time_ns * 1000.0);
  endfunction

  function automatic logic late(input realtime change, input real window);
    return ps($realtime) - ps(change) < ps(window);
  endfunction

  function automatic logic early(input real window);
    return clk === 1'b1 && ps($realtime) - ps(edge_time) < ps(window);
  endfunction

  task automatic report(input string kind, input string pin);
    violations++;
    $display("diereg: %s violation on %s at %0.3f ns", kind, pin, $realtime);
  endtask

  // Setup and recovery
  always @(posedge clk) begin
    edge_time  = $realtime;
    we_at_edge = we;
    bad_ra     = late(change_ra, SETUP_IN_NS);
    bad_rb     = late(change_rb, SETUP_IN_NS);
    bad_wa     = late(change_wa, SETUP_IN_NS);
    bad_wd     = late(change_wd, SETUP_IN_NS);
    bad_we     = late(change_we, SETUP_IN_NS);
    bad_fen    = late(change_fen, SETUP_IN_NS);
    bad_rst    = late(release_rst_n, RECOVERY_NS);
    if (bad_ra)  report("setup", "ra");
    if (bad_rb)  report("setup", "rb");
    if (bad_wa)  report("setup", "wa");
    if (bad_wd)  report("setup", "wd");
    if (bad_we)  report("setup", "we");
    if (bad_fen) report("setup", "fen");
    if (bad_rst) report("recovery", "rst_n");
  end

  // Hold and removal
  always @(ra)  begin change_ra  = $realtime; if (early(HOLD_IN_NS)) begin bad_ra  = 1'b1; report("hold", "ra");  end end
  always @(rb)  begin change_rb  = $realtime; if (early(HOLD_IN_NS)) begin bad_rb  = 1'b1; report("hold", "rb");  end end
  always @(wa)  begin change_wa  = $realtime; if (early(HOLD_IN_NS)) begin bad_wa  = 1'b1; report("hold", "wa");  end end
  always @(wd)  begin change_wd  = $realtime; if (early(HOLD_IN_NS)) begin bad_wd  = 1'b1; report("hold", "wd");  end end
  always @(we)  begin change_we  = $realtime; if (early(HOLD_IN_NS)) begin bad_we  = 1'b1; report("hold", "we");  end end
  always @(fen) begin change_fen = $realtime; if (early(HOLD_IN_NS)) begin bad_fen = 1'b1; report("hold", "fen"); end end
  always @(posedge rst_n) begin
    release_rst_n = $realtime;
    if (early(REMOVAL_NS)) begin
      bad_rst = 1'b1;
      report("removal", "rst_n");
    end
  end

  // ==========================================================================
  // Store
  // ==========================================================================
  // Cells power up holding a level, never an unknown. The model starts them
  // at the parity of word and bit, as the benches do.

  logic [15:0] store [16];

  initial begin
    for (int word = 0; word < 16; word++)
      store[word] = word % 2 ? 16'h5555 : 16'hAAAA;
  end

  // The write word line is on in the low phase after an armed edge, so a
  // read at that edge still returns the old word. A write of unknown
  // address, or one at a release of rst_n inside its window, spoils every
  // word.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && (we_q !== 1'b0 || ((bad_we || bad_fen || bad_rst) && we_at_edge !== 1'b0))) begin
      if (bad_wa || bad_rst || ^wa_q === 1'bx) begin
        for (int word = 0; word < 16; word++)
          store[word] = 'x;
      end else if (bad_wd || bad_we || bad_fen || we_q !== 1'b1) begin
        store[wa_q] = 'x;
      end else begin
        store[wa_q] = wd_q;
      end
    end
  end

  // ==========================================================================
  // Read ports
  // ==========================================================================
  // Each port evaluates while clk and the latched fen are high. The global
  // bit line is domino, so within one evaluation a bit can only rise: the
  // sense word is the OR of every word that the port selects. Under reset
  // the output latches are held open on the precharged global bit lines, so
  // the outputs pass 0.
  //
  // Every process of the path acts on levels: it runs once at time zero and
  // again on each change of what it reads, so that a reset held from time
  // zero, which no event announces, still clears the outputs.

  logic [15:0] eval_a, eval_b, sense_a, sense_b;
  logic        open_a, open_b;
  logic        evaluating, opening;

  assign evaluating = rst_n & clk & fen_l;
  assign opening    = ~rst_n | (clk & fen_l);

  function automatic logic [15:0] selected(input logic [3:0] address, input logic bad);
    if (bad || ^address === 1'bx)
      return 'x;
    return store[address];
  endfunction

  always begin
    if (evaluating === 1'b0)
      eval_a = '0;
    else if (evaluating === 1'b1)
      eval_a = eval_a | selected(ra_l, bad_ra || bad_fen || bad_rst);
    else
      eval_a = 'x;
    @(evaluating or ra_l or bad_ra or bad_fen or bad_rst);
  end

  always begin
    if (evaluating === 1'b0)
      eval_b = '0;
    else if (evaluating === 1'b1)
      eval_b = eval_b | selected(rb_l, bad_rb || bad_fen || bad_rst);
    else
      eval_b = 'x;
    @(evaluating or rb_l or bad_rb or bad_fen or bad_rst);
  end

  // Transport delays: the sense word follows the clock edge by the read path
  // less the output stage, and the precharge reaches it only after the latch
  // has closed. The latch opens onto the output at the output hold time,
  // and closes as long after its enable falls.
  always begin
    sense_a <= #(SENSE_NS) eval_a;
    @(eval_a);
  end

  always begin
    sense_b <= #(SENSE_NS) eval_b;
    @(eval_b);
  end

  always begin
    open_a <= #(HOLD_NS) opening;
    open_b <= #(HOLD_NS) opening;
    @(opening);
  end

  // Output latches
  always begin
    if (open_a === 1'b1)
      qa <= sense_a;
    else if (open_a !== 1'b0)
      qa <= 'x;
    @(open_a);
  end

  always @(sense_a) begin
    if (open_a === 1'b1)
      qa <= #(OUTPUT_NS) sense_a;
  end

  always begin
    if (open_b === 1'b1)
      qb <= sense_b;
    else if (open_b !== 1'b0)
      qb <= 'x;
    @(open_b);
  end

  always @(sense_b) begin
    if (open_b === 1'b1)
      qb <= #(OUTPUT_NS) sense_b;
  end

  // ==========================================================================
  // Energy
  // ==========================================================================

  real read_energy_pj;

  initial read_energy_pj = 0.0;

  always @(posedge clk) begin
    if (rst_n === 1'b1 && fen_l === 1'b1)
      read_energy_pj = read_energy_pj + 2.0 * READ_ENERGY_PJ;
  end

endmodule
