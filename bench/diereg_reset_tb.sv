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

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================
  // Watching starts one period after reset is asserted, which covers the
  // slowest corner's clock to output. An output pin counts once, at the
  // first corner where any of its bits is unknown.

  bit watching = 0;
  bit unknown_a [16];
  bit unknown_b [16];
  int samples = 0;

  task automatic look();
    for (int corner = 0; corner < CORNERS; corner++)
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        if (qa[corner][bit_index] !== 1'b0 && qa[corner][bit_index] !== 1'b1) begin
          if (!unknown_a[bit_index])
            $display("unknown qa%0d at %0.3f ns", bit_index, $realtime);
          unknown_a[bit_index] = 1;
        end
        if (qb[corner][bit_index] !== 1'b0 && qb[corner][bit_index] !== 1'b1) begin
          if (!unknown_b[bit_index])
            $display("unknown qb%0d at %0.3f ns", bit_index, $realtime);
          unknown_b[bit_index] = 1;
        end
      end
  endtask

  always @(qa[0] or qa[1] or qa[2] or qa[3] or qa[4] or qb[0] or qb[1] or qb[2] or qb[3] or qb[4])
    if (watching)
      look();

  // Samples every 0.25 ns as well, so that an output that never moves is seen
  always begin
    #(0.25);
    if (watching) begin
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
