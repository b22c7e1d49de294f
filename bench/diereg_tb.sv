// ============================================================================
// diereg_tb.sv : self-checking testbench of the diereg model
// ============================================================================
`timescale 1ns/1ps

module diereg_tb;

  localparam int    CORNERS = 5;
  localparam real   PERIOD  = 10.0;
  localparam real   HIGH    = 5.0;
  localparam real   GUARD   = 0.02;
  localparam int    RANDOM_CYCLES = 3000;

  // ==========================================================================
  // Models, one per corner
  // ==========================================================================

  logic        clk, rst_n, fen, we;
  logic [3:0]  ra, rb, wa;
  logic [15:0] wd;
  logic [15:0] qa [CORNERS];
  logic [15:0] qb [CORNERS];
  real         tcq [CORNERS];
  real         hold [CORNERS];
  real         setup_in [CORNERS];
  real         hold_in [CORNERS];

  // Input windows that every corner meets: the largest setup and hold, and
  // a change after the edge inside the least hold
  real         SETUP, HOLD, HOLD_INSIDE;
  int unsigned violations [CORNERS];

  diereg #(.CORNER("tt")) u_tt (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[0]), .qb(qb[0]));
  diereg #(.CORNER("ss")) u_ss (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[1]), .qb(qb[1]));
  diereg #(.CORNER("ff")) u_ff (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[2]), .qb(qb[2]));
  diereg #(.CORNER("sf")) u_sf (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[3]), .qb(qb[3]));
  diereg #(.CORNER("fs")) u_fs (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[4]), .qb(qb[4]));

  string corner_name [CORNERS] = '{"tt", "ss", "ff", "sf", "fs"};

  initial begin
    tcq[0] = u_tt.TCQ_NS;  hold[0] = u_tt.HOLD_NS;  setup_in[0] = u_tt.SETUP_IN_NS;  hold_in[0] = u_tt.HOLD_IN_NS;
    tcq[1] = u_ss.TCQ_NS;  hold[1] = u_ss.HOLD_NS;  setup_in[1] = u_ss.SETUP_IN_NS;  hold_in[1] = u_ss.HOLD_IN_NS;
    tcq[2] = u_ff.TCQ_NS;  hold[2] = u_ff.HOLD_NS;  setup_in[2] = u_ff.SETUP_IN_NS;  hold_in[2] = u_ff.HOLD_IN_NS;
    tcq[3] = u_sf.TCQ_NS;  hold[3] = u_sf.HOLD_NS;  setup_in[3] = u_sf.SETUP_IN_NS;  hold_in[3] = u_sf.HOLD_IN_NS;
    tcq[4] = u_fs.TCQ_NS;  hold[4] = u_fs.HOLD_NS;  setup_in[4] = u_fs.SETUP_IN_NS;  hold_in[4] = u_fs.HOLD_IN_NS;
    SETUP = setup_in[0];
    HOLD  = hold_in[0];
    HOLD_INSIDE = hold_in[0];
    for (int corner = 1; corner < CORNERS; corner++) begin
      if (setup_in[corner] > SETUP)      SETUP = setup_in[corner];
      if (hold_in[corner] > HOLD)        HOLD = hold_in[corner];
      if (hold_in[corner] < HOLD_INSIDE) HOLD_INSIDE = hold_in[corner];
    end
    HOLD_INSIDE = HOLD_INSIDE / 2.0;
  end

  always @* begin
    violations[0] = u_tt.violations;
    violations[1] = u_ss.violations;
    violations[2] = u_ff.violations;
    violations[3] = u_sf.violations;
    violations[4] = u_fs.violations;
  end

  // ==========================================================================
  // Reference register file
  // ==========================================================================
  // Words never written are not scored. A word or a read spoilt on purpose
  // by a timing violation must read with unknown bits.

  localparam int UNWRITTEN = 0;
  localparam int WRITTEN   = 1;
  localparam int SPOILT    = 2;

  logic [15:0] memory [16];
  int          written [16];
  logic [15:0] expect_a, expect_b;
  int          known_a, known_b;
  int          failures;
  int          checks;
  int          expected_violations;
  realtime     last_edge;

  task automatic fail(input string text);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0.3f ns: %s", $realtime, text);
  endtask

  // Each edge checks every model twice: the old word must still stand just
  // before the output hold time, and the new one must stand from tcq on.
  logic [15:0] check_old_a, check_old_b, check_new_a, check_new_b;
  int          check_old_known_a, check_old_known_b, check_new_known_a, check_new_known_b;
  event        edge_checks, reset_checks;

  task automatic check_port(input int corner, input string port, input logic [15:0] seen,
                            input logic [15:0] expected, input int known, input string when);
    checks++;
    if (known == WRITTEN && seen !== expected)
      fail($sformatf("%s q%s %s read %h, expected %h", corner_name[corner], port, when, seen, expected));
    if (known == SPOILT && ^seen !== 1'bx)
      fail($sformatf("%s q%s %s read %h after a timing violation, expected unknown bits",
                     corner_name[corner], port, when, seen));
  endtask

  task automatic check_edge(input logic [15:0] old_a, input logic [15:0] old_b, input int old_known_a,
                            input int old_known_b, input logic [15:0] new_a, input logic [15:0] new_b,
                            input int new_known_a, input int new_known_b);
    check_old_a = old_a; check_old_b = old_b;
    check_old_known_a = old_known_a; check_old_known_b = old_known_b;
    check_new_a = new_a; check_new_b = new_b;
    check_new_known_a = new_known_a; check_new_known_b = new_known_b;
    -> edge_checks;
  endtask

  // Icarus shares the automatic variables of forked loop bodies, so each
  // corner has its own checking processes.
  for (genvar corner = 0; corner < CORNERS; corner++) begin : g_check
    always @(edge_checks) begin
      logic [15:0] old_a, old_b, new_a, new_b;
      int          old_known_a, old_known_b, new_known_a, new_known_b;
      old_a = check_old_a; old_b = check_old_b; old_known_a = check_old_known_a; old_known_b = check_old_known_b;
      new_a = check_new_a; new_b = check_new_b; new_known_a = check_new_known_a; new_known_b = check_new_known_b;
      #(hold[corner] - GUARD);
      check_port(corner, "a", qa[corner], old_a, old_known_a, "before hold");
      check_port(corner, "b", qb[corner], old_b, old_known_b, "before hold");
      #(tcq[corner] - hold[corner] + 2 * GUARD);
      check_port(corner, "a", qa[corner], new_a, new_known_a, "after tcq");
      check_port(corner, "b", qb[corner], new_b, new_known_b, "after tcq");
    end

    always @(reset_checks) begin
      #(tcq[corner] + GUARD);
      check_port(corner, "a", qa[corner], 16'h0000, WRITTEN, "in reset");
      check_port(corner, "b", qb[corner], 16'h0000, WRITTEN, "in reset");
    end
  end

  // ==========================================================================
  // Cycles
  // ==========================================================================
  // The inputs of a cycle are driven at a time after the previous edge that
  // keeps them outside both windows, unless a test asks otherwise.

  task automatic drive(input logic [3:0] a, input logic [3:0] b, input logic [3:0] w_address,
                       input logic [15:0] w_data, input logic w_enable, input logic footer,
                       input logic reset_n);
    ra = a; rb = b; wa = w_address; wd = w_data; we = w_enable; fen = footer; rst_n = reset_n;
  endtask

  task automatic edge_now();
    logic [15:0] old_a, old_b;
    int          old_known_a, old_known_b;
    old_a = expect_a; old_b = expect_b;
    old_known_a = known_a; old_known_b = known_b;

    clk = 1'b1;
    last_edge = $realtime;

    // Reference: the read sees the store before this edge's write
    if (rst_n !== 1'b1) begin
      expect_a = '0; expect_b = '0; known_a = WRITTEN; known_b = WRITTEN;
    end else if (fen === 1'b1) begin
      expect_a = memory[ra]; known_a = written[ra];
      expect_b = memory[rb]; known_b = written[rb];
      if (we === 1'b1) begin
        memory[wa]  = wd;
        written[wa] = WRITTEN;
      end
    end
    check_edge(old_a, old_b, old_known_a, old_known_b, expect_a, expect_b, known_a, known_b);
  endtask

  // One clock cycle: inputs at offset after the previous edge, then the edge,
  // then the low phase.
  task automatic cycle(input logic [3:0] a, input logic [3:0] b, input logic [3:0] w_address,
                       input logic [15:0] w_data, input logic w_enable, input logic footer = 1'b1,
                       input real offset = 2.0);
    #(offset);
    drive(a, b, w_address, w_data, w_enable, footer, 1'b1);
    #(PERIOD - offset);
    edge_now();
    #(HIGH);
    clk = 1'b0;
  endtask

  task automatic read(input logic [3:0] a, input logic [3:0] b);
    cycle(a, b, 4'd0, 16'h0000, 1'b0);
  endtask

  task automatic write(input logic [3:0] w_address, input logic [15:0] w_data,
                       input logic [3:0] a = 0, input logic [3:0] b = 0);
    cycle(a, b, w_address, w_data, 1'b1);
  endtask

  // Clock stopped low for a time, with fen set 2 ns into the stop
  task automatic stop_low(input real length, input logic footer);
    #(2.0);
    fen = footer;
    #(length - 2.0);
  endtask

  // Reset asserted at offset after the previous edge, for a number of edges
  task automatic reset(input int edges, input real offset = 2.0);
    #(offset);
    rst_n = 1'b0;
    expect_a = '0; expect_b = '0; known_a = WRITTEN; known_b = WRITTEN;
    -> reset_checks;
    #(PERIOD - offset);
    for (int k = 0; k < edges; k++) begin
      edge_now();
      #(HIGH);
      clk = 1'b0;
      if (k < edges - 1)
        #(PERIOD - HIGH);
    end
    #(2.0);
    rst_n = 1'b1;
    #(PERIOD - HIGH - 2.0);
  endtask

  // ==========================================================================
  // Tests
  // ==========================================================================

  task automatic fill();
    for (int word = 0; word < 16; word++)
      write(word, 16'h1111 * word ^ 16'h8421, 15 - word, word);
  endtask

  task automatic read_all();
    for (int word = 0; word < 16; word++)
      read(word, 15 - word);
  endtask

  task automatic test_basic();
    fill();
    read_all();
    for (int word = 0; word < 16; word++)
      write(word, ~(16'h1111 * word), word, (word + 1) % 16);
    read_all();
  endtask

  // A read of the word written in the same cycle returns the old word, and
  // the next cycle the new one.
  task automatic test_same_cycle();
    for (int word = 0; word < 16; word++) begin
      write(word, 16'hA5A5 ^ word, word, word);
      read(word, word);
    end
  endtask

  // fen low with the clock running holds the outputs and blocks writes
  task automatic test_footer_running();
    read(3, 12);
    cycle(5, 6, 5, 16'hDEAD, 1'b1, 1'b0);
    cycle(7, 8, 7, 16'hBEEF, 1'b1, 1'b0);
    cycle(9, 10, 9, 16'h0F0F, 1'b0, 1'b0);
    read(5, 7);
    read(9, 10);
  endtask

  // Standby: clock stopped low with fen low, inputs moving, then a wake
  // edge that reads at once
  task automatic test_standby();
    read(1, 2);
    stop_low(300.0, 1'b0);
    drive(4'd6, 4'd9, 4'd6, 16'hFFFF, 1'b1, 1'b0, 1'b1);
    #(50.0);
    drive(4'd11, 4'd12, 4'd0, 16'h0000, 1'b0, 1'b0, 1'b1);
    #(50.0);
    fen = 1'b1;
    read(13, 14);
    read(6, 11);
  endtask

  // Clock stopped low with fen high, and stopped high
  task automatic test_clock_stopped();
    read(2, 3);
    stop_low(120.0, 1'b1);
    read(4, 5);
    write(4, 16'h1234, 4, 4);
    #(2.0);
    drive(4'd4, 4'd4, 4'd0, 16'h0000, 1'b0, 1'b1, 1'b1);
    #(PERIOD - 2.0);
    edge_now();
    #(80.0);
    clk = 1'b0;
    read(4, 4);
  endtask

  // An armed write completes when fen falls after its edge and the clock
  // stops low.
  task automatic test_armed_write();
    write(8, 16'h5A5A, 8, 8);
    stop_low(200.0, 1'b0);
    fen = 1'b1;
    read(8, 8);
  endtask

  // Reset clears the outputs and keeps the store
  task automatic test_reset();
    read(12, 13);
    reset(3);
    read(12, 13);
    read(0, 15);
  endtask

  // Inputs at the very edges of the setup and hold windows meet them
  task automatic test_window_edges();
    for (int word = 0; word < 4; word++) begin
      #(HOLD + 0.005);
      drive(word, word + 4, word + 8, 16'h3C3C ^ word, 1'b1, 1'b1, 1'b1);
      #(PERIOD - HOLD - 0.005 - SETUP - 0.005);
      #(SETUP + 0.005);
      edge_now();
      #(HIGH);
      clk = 1'b0;
    end
    read(8, 9);
    read(10, 11);
  endtask

  // A change inside the setup window spoils the read of that port, and a
  // change of wd inside the hold window spoils the written word.
  task automatic test_violations();
    logic [15:0] old_a, old_b;
    int          old_known_a, old_known_b;
    read(0, 1);

    #(2.0);
    drive(4'd2, 4'd3, 4'd0, 16'h0000, 1'b0, 1'b1, 1'b1);
    #(PERIOD - 2.0 - 0.5);
    ra = 4'd4;
    #(0.5);
    old_a = expect_a; old_b = expect_b; old_known_a = known_a; old_known_b = known_b;
    clk = 1'b1;
    last_edge = $realtime;
    expect_a = 'x; known_a = SPOILT;
    expect_b = memory[3]; known_b = written[3];
    check_edge(old_a, old_b, old_known_a, old_known_b, expect_a, expect_b, known_a, known_b);
    expected_violations++;
    #(HIGH);
    clk = 1'b0;

    #(2.0);
    drive(4'd5, 4'd6, 4'd7, 16'h7777, 1'b1, 1'b1, 1'b1);
    #(PERIOD - 2.0);
    edge_now();
    #(HOLD_INSIDE);
    wd = 16'h8888;
    expected_violations++;
    #(HIGH - HOLD_INSIDE);
    clk = 1'b0;
    written[7] = SPOILT;

    read(7, 7);
    read(5, 6);
    write(7, 16'h7777, 5, 6);
    read(7, 7);
  endtask

  task automatic test_random(input int seed);
    int unsigned state;
    logic [3:0]  a, b, w_address;
    logic [15:0] w_data;
    logic        w_enable, footer;
    real         offset;
    int unsigned random_span;
    // Inputs move after the falling edge and at least 0.05 ns outside the
    // setup window of the next rising edge
    random_span = int'((PERIOD - SETUP - 0.1 - HOLD) * 1000.0);
    state = $urandom(seed);
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      a         = $urandom;
      b         = $urandom;
      w_address = $urandom;
      w_data    = $urandom;
      w_enable  = $urandom % 2;
      footer    = $urandom % 8 != 0;
      offset    = HOLD + 0.05 + ($urandom % random_span) / 1000.0;
      case ($urandom % 100)
        0:       reset(1 + $urandom % 3, HOLD + 0.05 + ($urandom % 3000) / 1000.0);
        1:       stop_low(20.0 + $urandom % 200, footer);
        2:       begin
                   if (!footer) fen = 1'b1;
                   read(a, b);
                 end
        default: cycle(a, b, w_address, w_data, w_enable, footer, offset);
      endcase
    end
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  int seed;

  initial begin
    failures = 0;
    checks = 0;
    expected_violations = 0;
    expect_a = 'x; expect_b = 'x; known_a = UNWRITTEN; known_b = UNWRITTEN;
    for (int word = 0; word < 16; word++) begin
      memory[word]  = 'x;
      written[word] = UNWRITTEN;
    end
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    clk = 1'b0;
    drive(4'd0, 4'd0, 4'd0, 16'h0000, 1'b0, 1'b0, 1'b0);
    #(PERIOD - HIGH);
    reset(2);

    test_basic();
    test_same_cycle();
    test_footer_running();
    test_standby();
    test_clock_stopped();
    test_armed_write();
    test_reset();
    test_window_edges();
    test_violations();
    test_random(seed);
    read(0, 0);
    #(PERIOD);

    for (int corner = 0; corner < CORNERS; corner++)
      if (violations[corner] != expected_violations)
        fail($sformatf("%s model reports %0d timing violations, expected %0d",
                       corner_name[corner], violations[corner], expected_violations));

    $display("logic: checks = %0d", checks);
    $display("logic: failures = %0d", failures);
    $display("logic: done");
    $finish;
  end

  // Watchdog, by count of edges
  int edges = 0;
  always @(posedge clk) begin
    edges++;
    if (edges > 20 * RANDOM_CYCLES) begin
      $display("logic: watchdog after %0d edges", edges);
      $fatal(1);
    end
  end

endmodule
