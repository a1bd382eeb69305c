// nyq_model_tb: the model bench's Icarus run of nyq_macro (access, read-back, strikes)
//
// Default: writes word 0 all ones and word 1 all zeros, reads them (every bit toggles: the access bench's
// slowest read), measures clk rise to the last dout edge, writes and reads back a checkerboard and its inverse
// over all 16 words, then finds each node's flip threshold by a log bisection of the strike charge.
// +let=X: strikes every node and stored value once at the charge of LET X (MeV cm2/mg) and prints the flips.
`timescale 1ns / 1ps

module nyq_model_tb;
  parameter real T_SEQ = 0.86, T_DEC = 0.48, T_BL = 1.89, T_SA = 1.41;
  parameter real T_PREF = 0.20, T_KICK = 0.30, T_END = 0.30, T_WSEQ = 1.10, T_WR = 1.60, T_PRE = 0.90;
  parameter real T_FLIP = 0.50, T_SETTLE = 0.20;
  parameter real QCRIT_Q_0 = 50.0, QCRIT_Q_1 = 50.0, QCRIT_QB_0 = 50.0, QCRIT_QB_1 = 50.0;
  parameter real QCRIT_Q2_0 = 500.0, QCRIT_Q2_1 = 500.0, QCRIT_Q2B_0 = 500.0, QCRIT_Q2B_1 = 500.0;
  parameter real L_UM = 1.0;
  parameter real T_CLK = 20.0;        // clock period
  parameter real T_HIGH = 8.0;        // clk high, as the access bench's

  localparam real FC_PER_LET_UM = 10.4;
  localparam int  STEPS = 40;         // bisection steps: 1e-3 .. 1e5 fC to 1e-6 relative

  logic       clk = 1'b0, rst = 1'b1, cs = 1'b0, we = 1'b0;
  logic [3:0] a = '0;
  logic [7:0] din = '0;
  wire  [7:0] dout;
  logic       strike = 1'b0;
  logic [3:0] strike_row = '0;
  logic [2:0] strike_bit = '0;
  logic [1:0] strike_node = '0;
  real        strike_fc = 0.0;

  nyq_macro #(
    .T_SEQ(T_SEQ), .T_DEC(T_DEC), .T_BL(T_BL), .T_SA(T_SA), .T_PREF(T_PREF), .T_KICK(T_KICK), .T_END(T_END),
    .T_WSEQ(T_WSEQ), .T_WR(T_WR), .T_PRE(T_PRE), .T_FLIP(T_FLIP), .T_SETTLE(T_SETTLE),
    .QCRIT_Q_0(QCRIT_Q_0), .QCRIT_Q_1(QCRIT_Q_1), .QCRIT_QB_0(QCRIT_QB_0), .QCRIT_QB_1(QCRIT_QB_1),
    .QCRIT_Q2_0(QCRIT_Q2_0), .QCRIT_Q2_1(QCRIT_Q2_1), .QCRIT_Q2B_0(QCRIT_Q2B_0), .QCRIT_Q2B_1(QCRIT_Q2B_1),
    .L_UM(L_UM)
  ) dut (
    .clk, .rst, .cs, .we, .a, .din, .dout,
    .strike, .strike_row, .strike_bit, .strike_node, .strike_fc
  );

  int      errors = 0;
  realtime t_clk, t_dout;

  // last dout edge of the cycle
  always @(dout) t_dout = $realtime;

  task automatic cycle(input logic w, input logic [3:0] addr, input logic [7:0] data);
    a   = addr;
    din = data;
    we  = w;
    cs  = 1'b1;
    #(T_CLK - T_HIGH);
    clk = 1'b1;
    t_clk = $realtime;
    #(T_HIGH);
    clk = 1'b0;
  endtask

  task automatic write(input logic [3:0] addr, input logic [7:0] data);
    cycle(1'b1, addr, data);
  endtask

  task automatic read(input logic [3:0] addr, input logic [7:0] expect_, output logic [7:0] got);
    cycle(1'b0, addr, 8'h00);
    got = dout;
    if (got !== expect_) begin
      errors++;
      $display("# read of word %0d gave %b, not %b", addr, got, expect_);
    end
  endtask

  // one strike of q fC on a node of bit 3 of word 5 storing value; returns 1 when the read-back differs
  task automatic strike_once(input int node, input logic value, input real q, output logic flipped);
    logic [7:0] w, got;
    w = {8{value}};
    write(4'd5, w);
    strike_row  = 4'd5;
    strike_bit  = 3'd3;
    strike_node = node[1:0];
    strike_fc   = q;
    #1 strike = 1'b1;
    #1 strike = 1'b0;
    cycle(1'b0, 4'd5, 8'h00);
    got = dout;
    flipped = (got[3] !== value);
    if (got[7:4] !== w[7:4] || got[2:0] !== w[2:0]) begin
      errors++;
      $display("# a strike on bit 3 changed another bit of word 5: %b", got);
    end
  endtask

  function automatic string node_name(input int node);
    case (node)
      0: return "q";
      1: return "qb";
      2: return "q2";
      default: return "q2b";
    endcase
  endfunction

  real        let_x, q, lo, hi, lowest, t_acc;
  logic [7:0] got;
  logic       f;

  initial begin
    #5 rst = 1'b0;
    if ($value$plusargs("let=%f", let_x)) begin
      // upset map: one charge, every node and stored value
      q = let_x * FC_PER_LET_UM * L_UM;
      $display("let = %0.6g", let_x);
      $display("charge_fc = %0.6g", q);
      for (int node = 0; node < 4; node++)
        for (int v = 0; v < 2; v++) begin
          strike_once(node, v[0], q, f);
          $display("flip_%s_%0d = %0d", node_name(node), v, f);
        end
    end else begin
      // access: word 0 all ones, word 1 all zeros, read 0 then 1
      write(4'd0, 8'hff);
      write(4'd1, 8'h00);
      read(4'd0, 8'hff, got);
      read(4'd1, 8'h00, got);
      if (t_dout <= t_clk) begin
        errors++;
        $display("# dout did not move in the read of word 1");
      end
      t_acc = t_dout - t_clk;
      $display("t_access_model_ns = %0.6g", t_acc);
      $display("t_access_sum_ns = %0.6g", dut.t_access());
      // read-back: checkerboard and its inverse
      for (int inv = 0; inv < 2; inv++) begin
        for (int r = 0; r < 16; r++) write(r[3:0], (r % 2 == inv) ? 8'h55 : 8'haa);
        for (int r = 0; r < 16; r++) read(r[3:0], (r % 2 == inv) ? 8'h55 : 8'haa, got);
      end
      // flip thresholds: log bisection, lo survived, hi flipped
      lowest = 1e30;
      for (int node = 0; node < 4; node++)
        for (int v = 0; v < 2; v++) begin
          lo = 1e-3;
          hi = 1e5;
          strike_once(node, v[0], hi, f);
          if (!f) begin
            errors++;
            $display("# node %s storing %0d never flipped up to %g fC", node_name(node), v, hi);
          end
          for (int s = 0; s < STEPS; s++) begin
            q = $sqrt(lo * hi);
            strike_once(node, v[0], q, f);
            if (f) hi = q;
            else lo = q;
          end
          $display("model_qcrit_%s_%0d_fc = %0.6g", node_name(node), v, hi);
          if (hi < lowest) lowest = hi;
        end
      $display("model_qcrit_min_fc = %0.6g", lowest);
    end
    $display("model_errors = %0d", errors);
    if (errors != 0) $fatal(1, "nyq_model_tb: %0d errors", errors);
    $finish;
  end

endmodule
