// nyq_array: behavioural array, row decoder, replica and sense amplifiers of the Nyaqore macro
//
// The array follows the sequencer's pre, kick, wle and wen as the transistors do. The addressed row line follows
// wle by T_DEC. In a read the replica fires sae T_BL after the row line rises, and the SAs drive dout T_SA after
// sae; a row line that falls first (the clk-fall timeout) leaves dout as it was. In a write a cell takes din once
// its row line has been high with wen for T_FLIP (the first pair has crossed), and the flip completes T_SETTLE
// after the row line falls (the second pair, pulled through the row line). A pre that rises in between does not
// undo it: the model bench's write of 1 at fs_cold held with pre up 0.4 ns before its last node passed 50 %.
// A strike flips the bit when its charge exceeds the struck node's Qcrit for the value stored.
`timescale 1ns / 1ps

module nyq_array #(
  parameter real T_DEC    = 0.48,  // wle to row line
  parameter real T_BL     = 1.89,  // row line to sae: kick, bitlines and replica
  parameter real T_SA     = 1.39,  // sae to dout: SA, latch and output
  parameter real T_FLIP   = 0.50,  // row line high with wen until the cell has flipped
  parameter real T_SETTLE = 0.20,  // row line fall until the flipped cell is latched
  // Qcrit (fC) by struck node and stored value
  parameter real QCRIT_Q_0   = 50.0,
  parameter real QCRIT_Q_1   = 50.0,
  parameter real QCRIT_QB_0  = 50.0,
  parameter real QCRIT_QB_1  = 50.0,
  parameter real QCRIT_Q2_0  = 500.0,
  parameter real QCRIT_Q2_1  = 500.0,
  parameter real QCRIT_Q2B_0 = 500.0,
  parameter real QCRIT_Q2B_1 = 500.0
) (
  input  logic       pre,
  input  logic       kick,
  input  logic       wle,
  input  logic       wen,
  input  logic [3:0] a,
  input  logic [7:0] din,
  output logic       sae,
  output logic [7:0] dout,

  // strike: at each rising edge of strike, strike_fc lands on node strike_node (0 Q, 1 Qb, 2 Q2, 3 Q2b) of
  // bit strike_bit in row strike_row
  input  logic       strike,
  input  logic [3:0] strike_row,
  input  logic [2:0] strike_bit,
  input  logic [1:0] strike_node,
  input  real        strike_fc
);

  localparam int ROWS = 16;
  localparam int BITS = 8;

  logic [BITS-1:0] mem [ROWS];
  int unsigned     upsets;       // strikes that flipped a bit
  int unsigned     violations;   // address or data moved while the row line was high

  initial begin
    sae        = 1'b0;
    dout       = 'x;
    upsets     = 0;
    violations = 0;
    for (int r = 0; r < ROWS; r++) mem[r] = 'x;
  end

  // Qcrit of a node for the value the cell stores (the value of Q)
  function automatic real qcrit(input logic [1:0] node, input logic value);
    case ({node, value})
      3'b00_0: return QCRIT_Q_0;
      3'b00_1: return QCRIT_Q_1;
      3'b01_0: return QCRIT_QB_0;
      3'b01_1: return QCRIT_QB_1;
      3'b10_0: return QCRIT_Q2_0;
      3'b10_1: return QCRIT_Q2_1;
      3'b11_0: return QCRIT_Q2B_0;
      default: return QCRIT_Q2B_1;
    endcase
  endfunction

  // decoder: the row line of the address at wle's rise follows wle by T_DEC
  logic       row_up;
  logic [3:0] row;
  realtime    t_rise;
  initial row_up = 1'b0;
  always @(posedge wle) row <= a;
  always @(wle) row_up <= #(T_DEC) wle;
  always @(posedge row_up) t_rise = $realtime;

  // address and data must hold while a row line is high
  always @(a) if (row_up) begin
    violations++;
    $display("nyq_array: %0t ns: address changed while row line %0d was high", $realtime, row);
    mem[row] = 'x;
  end
  always @(din) if (row_up && wen) begin
    violations++;
    $display("nyq_array: %0t ns: din changed during a write of row %0d", $realtime, row);
  end

  // read: the replica fires sae T_BL after the row line rises, if the row line is still up
  always @(posedge row_up) if (!wen) begin
    realtime t0;
    t0 = $realtime;
    #(T_BL);
    if (row_up && !wen && t_rise == t0 && !pre) sae = 1'b1;
  end
  always @(posedge pre) sae = 1'b0;

  always @(posedge sae) begin
    logic [BITS-1:0] word;
    word = mem[row];
    #(T_SA);
    dout = word;
  end

  // write: din is taken once the row line has been up with wen for T_FLIP, and lands T_SETTLE after the row
  // line falls
  logic             w_flipped;
  logic [BITS-1:0]  w_new;
  logic [3:0]       w_row;
  always @(posedge row_up) w_flipped = 1'b0;
  always @(posedge row_up) if (wen) begin
    realtime t0;
    t0 = $realtime;
    #(T_FLIP);
    if (row_up && wen && t_rise == t0) begin
      w_row     = row;
      w_new     = din;
      w_flipped = 1'b1;
    end
  end
  always @(negedge row_up) if (w_flipped) begin
    logic [3:0] r;
    r = w_row;
    #(T_SETTLE);
    mem[r] = w_new;
    w_flipped = 1'b0;
  end

  // strike
  always @(posedge strike) begin
    logic v;
    v = mem[strike_row][strike_bit];
    if (v !== 1'bx && strike_fc > qcrit(strike_node, v)) begin
      mem[strike_row][strike_bit] = ~v;
      upsets++;
    end
  end

endmodule
