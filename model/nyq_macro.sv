// nyq_macro: behavioural model of the Nyaqore macro (16 words x 8 bits), with its timing and critical charge
//
// The sequencer is written here as its timing: a cycle starts at clk rise with cs, pre falls and the kick comes,
// and wle rises T_SEQ later in a read (T_WSEQ in a write). A read's row pulse ends at sae, a write's T_WR after it
// began, and either ends at clk fall. pre rises at clk fall in a read and T_PRE after wle falls in a write. The
// array (nyq_array) turns these into row lines, sae and dout, so that read access is
//   t_access = T_SEQ + T_DEC + T_BL + T_SA.
// Every time is in ns and every charge in fC; the figures come from the block runs of the model bench at one
// corner. LET = Q / (10.4 fC/um x L_UM).
`timescale 1ns / 1ps

module nyq_macro #(
  // read access, by part
  parameter real T_SEQ    = 0.86,  // clk rise to wle: sequencer
  parameter real T_DEC    = 0.48,  // wle to row line: decoder and row driver
  parameter real T_BL     = 1.89,  // row line to sae: kick, bitlines and replica
  parameter real T_SA     = 1.39,  // sae to dout: SA, latch and output
  // the rest of the sequencer
  parameter real T_PREF   = 0.20,  // clk rise to pre fall
  parameter real T_KICK   = 0.30,  // pre fall to kick; pre rise to kick release
  parameter real T_END    = 0.30,  // sae to wle fall
  parameter real T_WSEQ   = 1.10,  // clk rise to wle in a write
  parameter real T_WR     = 1.60,  // write row pulse
  parameter real T_PRE    = 0.90,  // wle fall to pre rise in a write
  // cell
  parameter real T_FLIP   = 0.50,  // row line high with wen until the cell has flipped
  parameter real T_SETTLE = 0.20,  // row line fall until the flipped cell is latched
  parameter real QCRIT_Q_0   = 50.0,
  parameter real QCRIT_Q_1   = 50.0,
  parameter real QCRIT_QB_0  = 50.0,
  parameter real QCRIT_QB_1  = 50.0,
  parameter real QCRIT_Q2_0  = 500.0,
  parameter real QCRIT_Q2_1  = 500.0,
  parameter real QCRIT_Q2B_0 = 500.0,
  parameter real QCRIT_Q2B_1 = 500.0,
  parameter real L_UM        = 1.0   // collection depth for LET
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       cs,
  input  logic       we,
  input  logic [3:0] a,
  input  logic [7:0] din,
  output logic [7:0] dout,

  // strike (nyq_array): node 0 Q, 1 Qb, 2 Q2, 3 Q2b
  input  logic       strike,
  input  logic [3:0] strike_row,
  input  logic [2:0] strike_bit,
  input  logic [1:0] strike_node,
  input  real        strike_fc
);

  localparam real FC_PER_LET_UM = 10.4;

  logic pre, kick, wle, wen, sae;

  nyq_array #(
    .T_DEC(T_DEC), .T_BL(T_BL), .T_SA(T_SA), .T_FLIP(T_FLIP), .T_SETTLE(T_SETTLE),
    .QCRIT_Q_0(QCRIT_Q_0), .QCRIT_Q_1(QCRIT_Q_1), .QCRIT_QB_0(QCRIT_QB_0), .QCRIT_QB_1(QCRIT_QB_1),
    .QCRIT_Q2_0(QCRIT_Q2_0), .QCRIT_Q2_1(QCRIT_Q2_1), .QCRIT_Q2B_0(QCRIT_Q2B_0), .QCRIT_Q2B_1(QCRIT_Q2B_1)
  ) u_array (
    .pre, .kick, .wle, .wen, .a, .din, .sae, .dout,
    .strike, .strike_row, .strike_bit, .strike_node, .strike_fc
  );

  function automatic real t_access();
    return T_SEQ + T_DEC + T_BL + T_SA;
  endfunction

  function automatic real let_of(input real q_fc);
    return q_fc / (FC_PER_LET_UM * L_UM);
  endfunction

  // reset and idle: bitlines precharged, no row line
  initial begin
    pre  = 1'b1;
    kick = 1'b0;
    wle  = 1'b0;
    wen  = 1'b0;
  end
  always @(posedge rst) begin
    disable cycle;
    pre  = 1'b1;
    kick = 1'b0;
    wle  = 1'b0;
    wen  = 1'b0;
  end

  always @(posedge clk) if (rst === 1'b0 && cs === 1'b1) begin : cycle
    logic write;
    write = (we === 1'b1);

    pre  <= #(T_PREF) 1'b0;
    kick <= #(T_PREF + T_KICK) 1'b1;
    wen  = write;

    // row pulse: ends itself (sae, or T_WR in a write) or at clk fall
    fork : pulse
      begin
        #(write ? T_WSEQ : T_SEQ);
        if (clk) begin
          wle = 1'b1;
          if (write) #(T_WR);
          else begin
            @(posedge sae);
            #(T_END);
          end
        end
        disable pulse;
      end
      begin
        @(negedge clk);
        disable pulse;
      end
    join
    wle = 1'b0;

    // precharge: a read's at clk fall, a write's T_PRE after the row pulse
    if (write) #(T_PRE);
    else if (clk) @(negedge clk);
    pre  = 1'b1;
    kick <= #(T_KICK) 1'b0;
    wen  <= #(T_KICK) 1'b0;
  end

endmodule
