// ============================================================================
// diereg_cases_tb.sv : directed cases of the model at one corner's windows
// ============================================================================
// Each corner runs its own copy of the cases, with its own clock and inputs,
// because the windows differ by corner. Every time comes from the corner's
// figures in diereg_params.svh (the pin timing of meas/pins.tcl and the
// output hold of the whole-macro read), never from the model under test.
`timescale 1ns/1ps

module diereg_cases #(
  parameter string CORNER = "tt"
) ();

`include "diereg_params.svh"

  localparam real LOW    = 5.0;
  localparam real HIGH   = 5.0;
  localparam real GUARD  = 0.02;
  localparam real STEP   = 0.002;
  localparam real INSIDE = 0.01;
  localparam real STANDBY = 100.0;

  localparam real TCQ_RISE = ENABLE_NS + DECODE_NS + WORDLINE_NS + LOCAL_NS + NAND_NS
                           + GLOBAL_NS + OUTPUT_NS;
  localparam real TCQ_FALL = LATCH_ENABLE_NS + LATCH_NS;
  localparam real TCQ      = TCQ_RISE > TCQ_FALL ? TCQ_RISE : TCQ_FALL;

  // rst_n is low from time zero, so no event announces the reset, and the
  // other inputs start at their levels too.
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        fen   = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  ra    = 4'd0;
  logic [3:0]  rb    = 4'd0;
  logic [3:0]  wa    = 4'd0;
  logic [15:0] wd    = 16'h0000;
  logic [15:0] qa, qb;

  // Icarus passes no parameter on to the model's string parameter, so each
  // corner names its own.
  if (CORNER == "tt") begin : g_model
    diereg #(.CORNER("tt")) u_dut (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa, .qb);
  end else if (CORNER == "ss") begin : g_model
    diereg #(.CORNER("ss")) u_dut (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa, .qb);
  end else if (CORNER == "ff") begin : g_model
    diereg #(.CORNER("ff")) u_dut (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa, .qb);
  end else if (CORNER == "sf") begin : g_model
    diereg #(.CORNER("sf")) u_dut (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa, .qb);
  end else begin : g_model
    diereg #(.CORNER("fs")) u_dut (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa, .qb);
  end

  initial begin
    if (!CORNER_KNOWN)
      $fatal(1, "diereg_cases: no figures for corner %s", CORNER);
  end

  // ==========================================================================
  // Checks
  // ==========================================================================

  localparam int RESET  = 0;
  localparam int PINS   = 1;
  localparam int FEN    = 2;
  localparam int HOLD   = 3;
  localparam int CASES  = 4;

  string   case_name [CASES] = '{"reset_from_zero", "pin_windows", "fen_windows", "output_hold"};
  int      failures [CASES] = '{0, 0, 0, 0};
  int      checks = 0;
  int      expected_violations = 0;
  bit      done = 0;
  realtime edge_time = 0.0;

  task automatic fail(input int id, input string text);
    failures[id]++;
    $display("FAIL %s %s at %0.3f ns: %s", CORNER, case_name[id], $realtime, text);
  endtask

  // Both outputs against a word each, or against unknown bits for a word that
  // a violation spoils ('x)
  task automatic outputs(input int id, input logic [15:0] a, input logic [15:0] b, input string when);
    checks += 2;
    if (^a === 1'bx ? ^qa !== 1'bx : qa !== a)
      fail(id, $sformatf("qa %s read %h, expected %h", when, qa, a));
    if (^b === 1'bx ? ^qb !== 1'bx : qb !== b)
      fail(id, $sformatf("qb %s read %h, expected %h", when, qb, b));
  endtask

  // The model's count of violations against the count that the case caused.
  // A difference fails once, and the count is taken up so that the next
  // check starts afresh. The check waits one step, so that the model has
  // seen the change that the case has just made.
  task automatic violations(input int id, input int caused, input string when);
    #(STEP);
    expected_violations += caused;
    checks++;
    if (g_model.u_dut.violations != expected_violations) begin
      fail(id, $sformatf("%0d timing violations %s, expected %0d", g_model.u_dut.violations, when,
                         expected_violations));
      expected_violations = g_model.u_dut.violations;
    end
  endtask

  // ==========================================================================
  // Clock
  // ==========================================================================
  // The clock falls HIGH after each rising edge. A case waits for a time
  // before the next edge (before), makes the edge (rise) and waits for a
  // time after it (at), so that each input and each check lands exactly
  // where the case puts it. A stop lengthens the low phase before the next
  // edge, as standby does.

  realtime next_edge = LOW;

  always @(posedge clk) begin
    #(HIGH);
    clk = 1'b0;
  end

  task automatic wait_until(input realtime time_ns);
    if (time_ns < $realtime)
      $fatal(1, "diereg_cases %s: a case waits for %0.3f ns at %0.3f ns", CORNER, time_ns, $realtime);
    #(time_ns - $realtime);
  endtask

  task automatic ahead(input real lead);
    wait_until(next_edge - lead);
  endtask

  task automatic rise();
    wait_until(next_edge);
    clk = 1'b1;
    edge_time = $realtime;
    next_edge = edge_time + HIGH + LOW;
  endtask

  task automatic at(input real offset);
    wait_until(edge_time + offset);
  endtask

  task automatic stop(input real length);
    next_edge = next_edge + length;
  endtask

  // A cycle with its inputs set 3 ns before its edge, the edge, and a
  // check of the outputs once the read is valid
  task automatic cycle(input logic [3:0] a, input logic [3:0] b, input logic [3:0] w_address,
                       input logic [15:0] w_data, input logic w_enable);
    ahead(3.0);
    ra = a; rb = b; wa = w_address; wd = w_data; we = w_enable; fen = 1'b1;
    rise();
  endtask

  // ==========================================================================
  // 1. Reset held from time zero
  // ==========================================================================
  // The output latches are held open on the precharged global bit lines, so
  // the outputs read 0 before the first edge and through the whole reset,
  // clock running.

  task automatic case_reset();
    ahead(1.0);
    outputs(RESET, 16'h0000, 16'h0000, "in reset before the first edge");
    for (int k = 0; k < 3; k++) begin
      rise();
      at(TCQ + GUARD);
      outputs(RESET, 16'h0000, 16'h0000, $sformatf("in reset after edge %0d", k));
    end
    violations(RESET, 0, "in reset");
  endtask

  // ==========================================================================
  // 2. Input setup and hold, rst_n recovery and removal
  // ==========================================================================
  // rst_n has a recovery time equal to the setup and a removal time equal to
  // the hold, on its release alone.

  localparam real RECOVERY = SETUP_IN_NS;
  localparam real REMOVAL  = HOLD_IN_NS;

  task automatic case_pins();
    // Released exactly one removal time after an edge in reset, as a
    // synchroniser releases it
    rise();
    at(REMOVAL);
    rst_n = 1'b1;
    violations(PINS, 0, "after a release at the removal time");

    cycle(4'd0, 4'd0, 4'd3, 16'h3C3C, 1'b1);
    cycle(4'd0, 4'd0, 4'd12, 16'hC3C3, 1'b1);

    // Every input changes exactly one setup before the edge and again
    // exactly one hold after it: the edge reads and writes what stood
    // between.
    ahead(SETUP_IN_NS);
    ra = 4'd3; rb = 4'd12; wa = 4'd7; wd = 16'h7777; we = 1'b1; fen = 1'b1;
    rise();
    at(HOLD_IN_NS);
    ra = 4'd12; rb = 4'd3; wa = 4'd9; wd = 16'h9999; we = 1'b0;
    at(TCQ + GUARD);
    outputs(PINS, 16'h3C3C, 16'hC3C3, "after inputs at both window ends");
    violations(PINS, 0, "after inputs at both window ends");

    // ra inside the setup window spoils port A's read alone
    ahead(SETUP_IN_NS - INSIDE);
    ra = 4'd7;
    rise();
    at(TCQ + GUARD);
    outputs(PINS, 'x, 16'h3C3C, "after ra inside the setup window");
    violations(PINS, 1, "after ra inside the setup window");

    // wd inside the hold window spoils the word written, not the reads
    ahead(3.0);
    ra = 4'd7; rb = 4'd7; wa = 4'd9; wd = 16'h9999; we = 1'b1;
    rise();
    at(HOLD_IN_NS - INSIDE);
    wd = 16'h6666;
    violations(PINS, 1, "after wd inside the hold window");
    at(TCQ + GUARD);
    outputs(PINS, 16'h7777, 16'h7777, "after wd inside the hold window");
    cycle(4'd9, 4'd7, 4'd0, 16'h0000, 1'b0);
    at(TCQ + GUARD);
    outputs(PINS, 'x, 16'h7777, "reading the word written with wd inside the hold window");

    // rst_n falls inside an edge's hold window, and is released exactly one
    // recovery time before an edge, which reads at once
    ahead(3.0);
    ra = 4'd3; rb = 4'd7;
    rise();
    at(0.05);
    rst_n = 1'b0;
    at(0.05 + TCQ + GUARD);
    outputs(PINS, 16'h0000, 16'h0000, "in a reset asserted inside the hold window");
    ahead(RECOVERY);
    rst_n = 1'b1;
    rise();
    at(TCQ + GUARD);
    outputs(PINS, 16'h3C3C, 16'h7777, "after a release at the recovery time");
    violations(PINS, 0, "after rst_n falls inside the hold window and rises at the recovery time");

    // rst_n falls inside the setup window, then rises inside the removal
    // window of the edge, which reads 0 in reset
    ahead(0.05);
    rst_n = 1'b0;
    rise();
    violations(PINS, 0, "after rst_n falls inside the setup window");
    at(REMOVAL - INSIDE);
    rst_n = 1'b1;
    violations(PINS, 1, "after a release inside the removal window");
    at(TCQ + GUARD);
    outputs(PINS, 16'h0000, 16'h0000, "after a reset asserted inside the setup window");

    // A release inside the recovery window, whose edge reads unknown words
    ahead(3.0);
    rst_n = 1'b0;
    ahead(RECOVERY - INSIDE);
    rst_n = 1'b1;
    rise();
    at(TCQ + GUARD);
    outputs(PINS, 'x, 'x, "after a release inside the recovery window");
    violations(PINS, 1, "after a release inside the recovery window");
  endtask

  // ==========================================================================
  // 3. fen windows
  // ==========================================================================
  // fen has the setup and hold of every other input. An armed write
  // completes in the low phase however fen moves after the hold time, so
  // standby may start at once, and a wake with fen one setup before the edge
  // reads at that edge.

  task automatic case_fen();
    cycle(4'd3, 4'd7, 4'd0, 16'h0000, 1'b0);

    // Write of word 5, fen falling exactly one hold after the edge, then the
    // clock stopped low with the inputs moving
    ahead(3.0);
    ra = 4'd12; rb = 4'd3; wa = 4'd5; wd = 16'h1234; we = 1'b1;
    rise();
    at(HOLD_IN_NS);
    fen = 1'b0;
    at(TCQ + GUARD);
    outputs(FEN, 16'hC3C3, 16'h3C3C, "at the write edge whose fen falls at the hold time");
    stop(STANDBY);
    at(HIGH + 10.0);
    ra = 4'd5; rb = 4'd12; wa = 4'd0; wd = 16'hFFFF; we = 1'b1;
    at(HIGH + 50.0);
    outputs(FEN, 16'hC3C3, 16'h3C3C, "in standby after the write");
    violations(FEN, 0, "after fen falls at the hold time of a write");

    // Wake with fen rising exactly one setup before the edge
    ahead(SETUP_IN_NS);
    we = 1'b0;
    fen = 1'b1;
    rise();
    at(TCQ + GUARD);
    outputs(FEN, 16'h1234, 16'hC3C3, "at a wake with fen one setup before the edge");
    violations(FEN, 0, "after a wake with fen one setup before the edge");

    // fen falling inside the hold window of a write spoils the write and the
    // reads of that edge, from the read path's delay after the change
    ahead(3.0);
    ra = 4'd5; rb = 4'd12; wa = 4'd6; wd = 16'h6666; we = 1'b1;
    rise();
    at(HOLD_IN_NS - INSIDE);
    fen = 1'b0;
    violations(FEN, 1, "after fen falls inside the hold window of a write");
    at(HOLD_IN_NS - INSIDE + TCQ + GUARD);
    outputs(FEN, 'x, 'x, "at a write whose fen falls inside the hold window");
    stop(STANDBY);
    at(HIGH + 10.0);
    we = 1'b0;

    // Wake with fen rising inside the setup window
    ahead(SETUP_IN_NS - INSIDE);
    fen = 1'b1;
    rise();
    at(TCQ + GUARD);
    outputs(FEN, 'x, 'x, "at a wake with fen inside the setup window");
    violations(FEN, 1, "after a wake with fen inside the setup window");

    cycle(4'd6, 4'd5, 4'd0, 16'h0000, 1'b0);
    at(TCQ + GUARD);
    outputs(FEN, 'x, 16'h1234, "reading the write that fen spoilt and the one completed in standby");
  endtask

  // ==========================================================================
  // 4. Output hold
  // ==========================================================================
  // The outputs keep the old word until exactly OUTPUT_HOLD_NS after the
  // edge, then read 0, and the 1s rise at the read path's delay.

  task automatic case_hold();
    cycle(4'd0, 4'd0, 4'd15, 16'hFFFF, 1'b1);
    cycle(4'd0, 4'd0, 4'd0, 16'h0000, 1'b1);
    cycle(4'd15, 4'd15, 4'd0, 16'h0000, 1'b0);

    ahead(3.0);
    ra = 4'd0; rb = 4'd0;
    rise();
    at(OUTPUT_HOLD_NS - STEP);
    outputs(HOLD, 16'hFFFF, 16'hFFFF, "just before the output hold");
    at(OUTPUT_HOLD_NS + STEP);
    outputs(HOLD, 16'h0000, 16'h0000, "just after the output hold");

    ahead(3.0);
    ra = 4'd15; rb = 4'd15;
    rise();
    at(OUTPUT_HOLD_NS + STEP);
    outputs(HOLD, 16'h0000, 16'h0000, "just after the output hold of a read of 1s");
    at(TCQ_RISE - STEP);
    outputs(HOLD, 16'h0000, 16'h0000, "just before the 1s rise");
    at(TCQ_RISE + STEP);
    outputs(HOLD, 16'hFFFF, 16'hFFFF, "just after the 1s rise");
    violations(HOLD, 0, "over the reads of the output hold");
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    case_reset();
    case_pins();
    case_fen();
    case_hold();
    done = 1;
  end

endmodule

module diereg_cases_tb;

  localparam int CORNERS = 5;

  diereg_cases #(.CORNER("tt")) c_tt ();
  diereg_cases #(.CORNER("ss")) c_ss ();
  diereg_cases #(.CORNER("ff")) c_ff ();
  diereg_cases #(.CORNER("sf")) c_sf ();
  diereg_cases #(.CORNER("fs")) c_fs ();

  int failures [4];
  int checks;

  task automatic add(input string corner, input int corner_checks, input int f0, input int f1,
                     input int f2, input int f3);
    checks += corner_checks;
    failures[0] += f0;
    failures[1] += f1;
    failures[2] += f2;
    failures[3] += f3;
    $display("%s: %0d checks, failures reset_from_zero %0d, pin_windows %0d, fen_windows %0d, output_hold %0d",
             corner, corner_checks, f0, f1, f2, f3);
  endtask

  initial begin
    checks = 0;
    failures = '{0, 0, 0, 0};
    wait (c_tt.done && c_ss.done && c_ff.done && c_sf.done && c_fs.done);
    add("tt", c_tt.checks, c_tt.failures[0], c_tt.failures[1], c_tt.failures[2], c_tt.failures[3]);
    add("ss", c_ss.checks, c_ss.failures[0], c_ss.failures[1], c_ss.failures[2], c_ss.failures[3]);
    add("ff", c_ff.checks, c_ff.failures[0], c_ff.failures[1], c_ff.failures[2], c_ff.failures[3]);
    add("sf", c_sf.checks, c_sf.failures[0], c_sf.failures[1], c_sf.failures[2], c_sf.failures[3]);
    add("fs", c_fs.checks, c_fs.failures[0], c_fs.failures[1], c_fs.failures[2], c_fs.failures[3]);
    $display("logic: reset_from_zero = %0d", failures[0]);
    $display("logic: pin_windows = %0d", failures[1]);
    $display("logic: fen_windows = %0d", failures[2]);
    $display("logic: output_hold = %0d", failures[3]);
    $display("logic: checks = %0d", checks);
    $display("logic: failures = %0d", failures[0] + failures[1] + failures[2] + failures[3]);
    $display("logic: done");
    $finish;
  end

  // Watchdog
  initial begin
    #(10000.0);
    $display("logic: watchdog at %0.3f ns", $realtime);
    $fatal(1);
  end

endmodule
