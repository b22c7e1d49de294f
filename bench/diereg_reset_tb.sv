// ============================================================================
// diereg_reset_tb.sv : unknown outputs in and after reset, clock running
// ============================================================================
`timescale 1ns/1ps

module diereg_reset_tb;

  localparam int  CORNERS = 5;
  localparam real PERIOD  = 10.0;
  localparam real HIGH    = 5.0;

  // rst_n is low from time zero, so no event announces the reset.
  logic        rst_n = 1'b0;
  logic        clk, fen, we;
  logic [3:0]  ra, rb, wa;
  logic [15:0] wd;
  logic [15:0] qa [CORNERS];
  logic [15:0] qb [CORNERS];

  diereg #(.CORNER("tt")) u_tt (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[0]), .qb(qb[0]));
  diereg #(.CORNER("ss")) u_ss (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[1]), .qb(qb[1]));
  diereg #(.CORNER("ff")) u_ff (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[2]), .qb(qb[2]));
  diereg #(.CORNER("sf")) u_sf (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[3]), .qb(qb[3]));
  diereg #(.CORNER("fs")) u_fs (.clk, .rst_n, .fen, .ra, .rb, .wa, .wd, .we, .qa(qa[4]), .qb(qb[4]));

  // A second set of models has its clock high from time zero and its reset
  // released in that first high phase, before any rising edge. No event
  // announces either level.
  localparam real RELEASE = 3.0;

  logic        early_clk   = 1'b1;
  logic        early_rst_n = 1'b0;
  logic        early_fen   = 1'b1;
  logic        early_we    = 1'b0;
  logic [3:0]  early_ra    = 4'd1;
  logic [3:0]  early_rb    = 4'd2;
  logic [3:0]  early_wa    = 4'd0;
  logic [15:0] early_wd    = 16'h0000;
  logic [15:0] early_qa [CORNERS];
  logic [15:0] early_qb [CORNERS];

  diereg #(.CORNER("tt")) e_tt (.clk(early_clk), .rst_n(early_rst_n), .fen(early_fen), .ra(early_ra),
    .rb(early_rb), .wa(early_wa), .wd(early_wd), .we(early_we), .qa(early_qa[0]), .qb(early_qb[0]));
  diereg #(.CORNER("ss")) e_ss (.clk(early_clk), .rst_n(early_rst_n), .fen(early_fen), .ra(early_ra),
    .rb(early_rb), .wa(early_wa), .wd(early_wd), .we(early_we), .qa(early_qa[1]), .qb(early_qb[1]));
  diereg #(.CORNER("ff")) e_ff (.clk(early_clk), .rst_n(early_rst_n), .fen(early_fen), .ra(early_ra),
    .rb(early_rb), .wa(early_wa), .wd(early_wd), .we(early_we), .qa(early_qa[2]), .qb(early_qb[2]));
  diereg #(.CORNER("sf")) e_sf (.clk(early_clk), .rst_n(early_rst_n), .fen(early_fen), .ra(early_ra),
    .rb(early_rb), .wa(early_wa), .wd(early_wd), .we(early_we), .qa(early_qa[3]), .qb(early_qb[3]));
  diereg #(.CORNER("fs")) e_fs (.clk(early_clk), .rst_n(early_rst_n), .fen(early_fen), .ra(early_ra),
    .rb(early_rb), .wa(early_wa), .wd(early_wd), .we(early_we), .qa(early_qa[4]), .qb(early_qb[4]));

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================
  // Watching starts one period after reset is asserted, which covers the
  // slowest corner's clock to output, and at the release for the models
  // released before their first edge. An output pin counts once, at the
  // first corner or set where any of its bits is unknown.

  bit watching = 0;
  bit early_watching = 0;
  bit unknown_a [16];
  bit unknown_b [16];
  int samples = 0;

  task automatic mark(input logic [15:0] a, input logic [15:0] b, input string set);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (a[bit_index] !== 1'b0 && a[bit_index] !== 1'b1) begin
        if (!unknown_a[bit_index])
          $display("unknown qa%0d at %0.3f ns%s", bit_index, $realtime, set);
        unknown_a[bit_index] = 1;
      end
      if (b[bit_index] !== 1'b0 && b[bit_index] !== 1'b1) begin
        if (!unknown_b[bit_index])
          $display("unknown qb%0d at %0.3f ns%s", bit_index, $realtime, set);
        unknown_b[bit_index] = 1;
      end
    end
  endtask

  task automatic look();
    for (int corner = 0; corner < CORNERS; corner++) begin
      if (watching)
        mark(qa[corner], qb[corner], "");
      if (early_watching)
        mark(early_qa[corner], early_qb[corner], ", released before the first edge");
    end
  endtask

  always @(qa[0] or qa[1] or qa[2] or qa[3] or qa[4] or qb[0] or qb[1] or qb[2] or qb[3] or qb[4])
    look();

  always @(early_qa[0] or early_qa[1] or early_qa[2] or early_qa[3] or early_qa[4]
           or early_qb[0] or early_qb[1] or early_qb[2] or early_qb[3] or early_qb[4])
    look();

  // Samples every 0.25 ns as well, so that an output that never moves is seen
  always begin
    #(0.25);
    if (watching || early_watching) begin
      samples++;
      look();
    end
  end

  // ==========================================================================
  // Clock and sequence
  // ==========================================================================

  bit running = 1;

  initial begin
    clk = 1'b0;
    while (running) begin
      #(PERIOD - HIGH) clk = 1'b1;
      #(HIGH)          clk = 1'b0;
    end
  end

  // The early clock falls at HIGH and runs on the main clock's period
  initial begin
    while (running) begin
      #(HIGH)          early_clk = 1'b0;
      #(PERIOD - HIGH) early_clk = 1'b1;
    end
  end

  // Release before the first edge, a write of word 1 at the edge at PERIOD,
  // then reads of word 1 and of word 2, which is never written
  initial begin
    #(RELEASE);
    early_rst_n    = 1'b1;
    early_watching = 1;
    @(negedge early_clk);
    early_we = 1'b1;
    early_wa = 4'd1;
    early_wd = 16'h1234;
    @(negedge early_clk);
    early_we = 1'b0;
  end

  // The other inputs stay unknown through the first reset, as from a
  // controller that is itself still in reset.
  initial begin
    int count;
    {fen, we, ra, rb, wa, wd} = 'x;
    #(PERIOD);
    watching = 1;
    #(3 * PERIOD);

    #(2.0);
    {fen, we, ra, rb, wa, wd} = '0;
    fen = 1'b1;
    #(PERIOD);
    rst_n = 1'b1;

    // Reads of every word, which hold their power-up levels
    for (int word = 0; word < 16; word++) begin
      ra = word;
      rb = 15 - word;
      #(PERIOD);
    end

    // Writes and reads, then standby and a second reset with unknown inputs
    for (int word = 0; word < 16; word++) begin
      we = 1'b1;
      wa = word;
      wd = 16'h0F0F ^ word;
      ra = (word + 3) % 16;
      #(PERIOD);
    end
    we  = 1'b0;
    fen = 1'b0;
    #(4 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    {fen, we, ra, rb, wa, wd} = 'x;
    #(3 * PERIOD);
    {fen, we, ra, rb, wa, wd} = '0;
    fen = 1'b1;
    #(PERIOD);
    rst_n = 1'b1;
    for (int word = 0; word < 16; word++) begin
      ra = word;
      rb = word;
      #(PERIOD);
    end

    count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      count += unknown_a[bit_index] + unknown_b[bit_index];
    running = 0;
    $display("logic: reset samples = %0d", samples);
    $display("logic: unknown_outputs = %0d", count);
    $display("logic: done");
    $finish;
  end

endmodule
