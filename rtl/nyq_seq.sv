// nyq_seq: the macro's sequencer (architecture, section 5).
module nyq_seq #(
  parameter int N_KICK = 1,  // dlymetal6s2s_1: kick's fall after pre's rise
  parameter int N_WLE  = 1,  // dlymetal6s2s_1: kick to wle, for the equaliser and the write drive
  parameter int N_WR   = 5,  // clkdlybuf4s50_1: T_WR, the write row pulse (4 lost writes of 1 at ff_hot and fs_cold)
  parameter int N_PRE  = 1   // clkdlybuf4s25_1: T_PRE, write row pulse end to pre rise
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
  logic cs_l;   // cs, latched while clk is low
  logic we_l;   // we, latched while clk is low
  logic rdl;    // read request, stable while clk is high
  logic go_n;   // read start: clk gated by rdl, ahead of act's clock-to-q
  logic act_n;
  logic start;  // act or the read start
  logic kick_d; // start, its fall delayed by N_KICK
  logic rst_n;
  logic wgo;    // the row pulse may start
  logic wgo_w;  // wgo delayed once more: a write's row pulse starts here
  logic wtmo;   // the write row pulse is over
  logic wended; // the write row pulse has ended (T_WR or clk fall)
  logic pdone;  // the write may precharge
  logic wstop;  // the row pulse ends (other than by clk fall)

  always_ff @(posedge clk or posedge rst) begin
    if (rst) wr <= 1'b0;
    else     wr <= we;
  end

  logic act_clr, sd_clr;
  assign rst_n   = ~rst;
  assign act_clr = rst | fin;
  assign sd_clr  = rst | ~act;

  always_ff @(posedge clk or posedge act_clr) begin
    if (act_clr) act <= 1'b0;
    else         act <= cs;
  end

  // sae is a short pulse: kept until the cycle ends
  always_ff @(posedge sae or posedge sd_clr) begin
    if (sd_clr) sdone <= 1'b0;
    else        sdone <= 1'b1;
  end

  // read start
  // latches cleared by rst: a rst that falls while clk is high starts nothing before the next clk rise
  (* keep *) sky130_fd_sc_hd__dlrtn_1 u_csl (.D(cs), .GATE_N(clk), .RESET_B(rst_n), .Q(cs_l));
  (* keep *) sky130_fd_sc_hd__dlrtn_1 u_wel (.D(we), .GATE_N(clk), .RESET_B(rst_n), .Q(we_l));
  assign rdl   = cs_l & ~we_l & ~rst;
  assign act_n = ~(act & ~rst);
  (* keep *) sky130_fd_sc_hd__nand2_2 u_go    (.A(clk), .B(rdl), .Y(go_n));
  (* keep *) sky130_fd_sc_hd__nand2_2 u_start (.A(go_n), .B(act_n), .Y(start));

  // delay chains
  logic [N_KICK:0] c_kick;
  logic [N_WLE:0]  c_wle;
  logic [N_WR:0]   c_wr;
  logic [N_PRE:0]  c_pre;
  assign c_kick[0] = start;
  assign c_wle[0]  = start;
  assign c_wr[0]   = wgo_w;
  assign c_pre[0]  = wended;
  for (genvar i = 0; i < N_KICK; i++) begin : g_kick
    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 u_dly (.A(c_kick[i]), .X(c_kick[i+1]));
  end
  for (genvar i = 0; i < N_WLE; i++) begin : g_wle
    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 u_dly (.A(c_wle[i]), .X(c_wle[i+1]));
  end
  for (genvar i = 0; i < N_WR; i++) begin : g_wr
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dly (.A(c_wr[i]), .X(c_wr[i+1]));
  end
  for (genvar i = 0; i < N_PRE; i++) begin : g_pre
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 u_dly (.A(c_pre[i]), .X(c_pre[i+1]));
  end
  assign kick_d = start | c_kick[N_KICK];
  assign wgo    = c_wle[N_WLE];
  // writes keep the longer kick to row line of the earlier sequencer, for the write drive
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s15_1 u_wdly (.A(wgo), .X(wgo_w));
  assign wtmo   = c_wr[N_WR];
  assign pdone  = c_pre[N_PRE];

  // we_l, not wr: wr still holds the last cycle's we until act's clock-to-q, after the read start
  assign wstop  = we_l ? (wtmo | ~wgo_w) : sdone;
  assign wended = wgo_w & (wtmo | ~clk);
  assign fin    = kick_d & (wr ? pdone : ~clk);

  // output drivers
  (* keep *) sky130_fd_sc_hd__and2_4   u_pre  (.A(go_n), .B(act_n), .X(pre));
  (* keep *) sky130_fd_sc_hd__o21a_4   u_kick (.A1(start), .A2(c_kick[N_KICK]), .B1(rst_n), .X(kick));
  (* keep *) sky130_fd_sc_hd__o2111a_4 u_wen  (.A1(start), .A2(c_kick[N_KICK]), .B1(we_l), .C1(clk), .D1(rst_n), .X(wen));
  (* keep *) sky130_fd_sc_hd__and4bb_4 u_wle  (.A_N(rst), .B_N(wstop), .C(wgo), .D(clk), .X(wle));

endmodule
