// ============================================================================
// diereg_ctrl.sv : address, data and write-enable registers of diereg
// ============================================================================

module diereg_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fen,
  input  logic [3:0]  ra,
  input  logic [3:0]  rb,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic        we,
  output logic [3:0]  ra_l,
  output logic [3:0]  rb_l,
  output logic        fen_l,
  output logic [3:0]  wa_q,
  output logic [15:0] wd_q,
  output logic        we_q
);

  // Read addresses and footer enable
  always_latch begin
    if (!rst_n) begin
      ra_l  <= '0;
      rb_l  <= '0;
      fen_l <= 1'b0;
    end else if (!clk) begin
      ra_l  <= ra;
      rb_l  <= rb;
      fen_l <= fen;
    end
  end

  // Write address, data and enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wa_q <= '0;
      wd_q <= '0;
      we_q <= 1'b0;
    end else begin
      wa_q <= wa;
      wd_q <= wd;
      we_q <= we & fen;
    end
  end

endmodule
