// nyq_seq: the macro's sequencer (architecture, section 5; design review R2, R3, R5, R6), first cut.
//
// One cycle, started by clk rise with cs = 1 (we captured there: 0 read, 1 write):
//   pre falls at clk rise (clock-to-q of act), kick follows T_KICK later, wle T_WLE after kick.
//   Read:  wle ends at the first of sae rising or clk falling (clk fall is the timeout when sae never comes);
//          pre rises at clk fall; kick falls T_KICK after pre. wen stays 0.
//   Write: wen rises with kick. wle ends at the first of T_WR after it rose or clk fall; pre rises T_PRE after
//          wle fell (the flip completes only after the row line falls, R2); kick and wen fall T_KICK later.
//          sae is ignored. A write that clk fall times out drops wen at clk fall, before pre rises.
//   While clk is low wle and wen are 0. rst (asynchronous) forces pre = 1, kick = wle = wen = 0 and clears
//   the flops; hold it at least 5 ns (the longest chain, T_WR, is 3.7 ns at ss 1.62 V -40 C) so the chains
//   are empty when it falls.
// The cycle flop act is cleared by its own end signal fin, which removes itself once kick has fallen, so every
// chain is back at 0 long before the next clk rise. Each output is a single AND (or an inverter) of signals that
// change one at a time and monotonically within a cycle, so none of them glitches.
//
// Delays come from kit delay cells instantiated by name and kept (yosys must not remove or merge them); the
// output drivers are instantiated too, so each output is one kit gate of the signals named in its comment.
// Delays per cell at tt, 1.8 V, 27 C with a fanout of one (ngspice on the kit cells, rise/fall):
//   dlymetal6s2s_1 0.09/0.12 ns, clkdlybuf4s15_1 0.15/0.13 ns, clkdlybuf4s25_1 0.21/0.18 ns,
//   clkdlybuf4s50_1 0.42/0.34 ns.
// Not dlygate4sd3_1: its pfet_01v8_hvt w=0.42 l=0.5 fails the kit's BSIM4 parameter check at the ss corner
// (negative Dsub and Pclm in bin 46), so the netlist would not simulate there.
// Output drivers (x4) are sized for about 50 fF of line each (the precharge, kick and write-driver gates of
// 8 columns and the replica; on wle, 16 NAND3 inputs of nyq_dec).
module nyq_seq #(
  parameter int N_KICK = 1,  // dlymetal6s2s_1:  kick (and wen) about 0.2 ns after pre, both edges
  parameter int N_WLE  = 1,  // clkdlybuf4s15_1: wle rises about 0.3 ns after kick
  parameter int N_WR   = 2,  // clkdlybuf4s50_1: T_WR, the self-timed write row pulse, about 0.85 ns at tt (1.5 ns at ss,
                             // -40 C); column decks wrote with a 1.0 ns row pulse at fs and ss, 1.62 V, -40 C, and
                             // 2.1 ns cost twice the half-select current of the supply row (doc/failures.md)
  parameter int N_PRE  = 1   // clkdlybuf4s25_1: with act's reset path, T_PRE (wle fall to pre rise) about 0.5 ns
) (
  input  logic clk,
  input  logic rst,
  input  logic cs,
  input  logic we,
  input  logic sae,
  output logic pre,
  output logic kick,
  output logic wle,
  output logic wen
);

  logic act;    // a cycle is running: set at clk rise with cs, cleared by fin
  logic wr;     // this cycle is a write (we at clk rise)
  logic sdone;  // sae has come in this cycle
  logic fin;    // end of the cycle: clears act
  logic kick_d; // act delayed by T_KICK
  logic wgo;    // kick_d delayed by T_WLE: the row pulse may start
  logic wtmo;   // wgo delayed by T_WR: the write row pulse is over
  logic wended; // the write row pulse has ended (T_WR or clk fall)
  logic pdone;  // wended delayed by T_PRE: the write may precharge
  logic wstop;  // the row pulse ends (other than by clk fall)

  always_ff @(posedge clk or posedge rst) begin
    if (rst) wr <= 1'b0;
    else     wr <= we;
  end

  logic act_clr, sd_clr;
  assign act_clr = rst | fin;
  assign sd_clr  = rst | ~act;

  always_ff @(posedge clk or posedge act_clr) begin
    if (act_clr) act <= 1'b0;
    else         act <= cs;
  end

  // sae is a short pulse (it lasts until it ends wle): remember it until the cycle ends.
  always_ff @(posedge sae or posedge sd_clr) begin
    if (sd_clr) sdone <= 1'b0;
    else        sdone <= 1'b1;
  end

  // Delay chains.
  logic [N_KICK:0] c_kick;
  logic [N_WLE:0]  c_wle;
  logic [N_WR:0]   c_wr;
  logic [N_PRE:0]  c_pre;
  assign c_kick[0] = act;
  assign c_wle[0]  = c_kick[N_KICK];
  assign c_wr[0]   = c_wle[N_WLE];
  assign c_pre[0]  = wended;
  for (genvar i = 0; i < N_KICK; i++) begin : g_kick
    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 u_dly (.A(c_kick[i]), .X(c_kick[i+1]));
  end
  for (genvar i = 0; i < N_WLE; i++) begin : g_wle
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s15_1 u_dly (.A(c_wle[i]), .X(c_wle[i+1]));
  end
  for (genvar i = 0; i < N_WR; i++) begin : g_wr
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dly (.A(c_wr[i]), .X(c_wr[i+1]));
  end
  for (genvar i = 0; i < N_PRE; i++) begin : g_pre
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 u_dly (.A(c_pre[i]), .X(c_pre[i+1]));
  end
  assign kick_d = c_kick[N_KICK];
  assign wgo    = c_wle[N_WLE];
  assign wtmo   = c_wr[N_WR];
  assign pdone  = c_pre[N_PRE];

  assign wstop  = wr ? wtmo : sdone;
  assign wended = wgo & (wtmo | ~clk);
  // Read: end at clk fall. Write: end T_PRE after the row pulse. Both wait for kick_d, so fin removes itself
  // once act's 0 has run through the kick chain.
  assign fin    = kick_d & (wr ? pdone : ~clk);

  // Output drivers: pre = ~act, kick = kick_d & ~rst, wen = kick_d & wr & clk & ~rst,
  // wle = wgo & clk & ~wstop & ~rst.
  (* keep *) sky130_fd_sc_hd__inv_4    u_pre  (.A(act), .Y(pre));
  (* keep *) sky130_fd_sc_hd__and2b_4  u_kick (.A_N(rst), .B(kick_d), .X(kick));
  (* keep *) sky130_fd_sc_hd__and4b_4  u_wen  (.A_N(rst), .B(kick_d), .C(wr), .D(clk), .X(wen));
  (* keep *) sky130_fd_sc_hd__and4bb_4 u_wle  (.A_N(rst), .B_N(wstop), .C(wgo), .D(clk), .X(wle));

endmodule
