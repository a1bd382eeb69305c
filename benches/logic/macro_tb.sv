// Read/write bench: the sequencer's gate-level netlist around the model's array, against a reference memory
// uses: model/nyq_array.sv
`timescale 1ns / 1ps

module macro_tb;

  // The array's timing at the SPICE corner nearest each Liberty corner: the model bench's five-corner run
  // (doc/model.md), ss_hot for the slow Liberty, tt for the typical, ff_hot for the fast
`ifdef LIB_SLOW
  parameter real T_DEC = 0.424, T_BL = 1.980, T_SA = 1.126, T_FLIP = 1.076, T_SETTLE = 0.477;
`elsif LIB_FAST
  parameter real T_DEC = 0.273, T_BL = 0.420, T_SA = 0.530, T_FLIP = 0.547, T_SETTLE = 0.232;
`else
  parameter real T_DEC = 0.325, T_BL = 0.983, T_SA = 0.803, T_FLIP = 0.494, T_SETTLE = 0.248;
`endif
  parameter real T_CYCLE  = 20.0;
  parameter real T_HIGH   = 10.0;  // clk high in the ordinary cycles
  parameter real T_HIGH_MIN = 2.8; // the datasheet's minimum clk high for a read
  parameter int  SEED     = 7;
  parameter int  RANDOM_OPS = 400;

  logic       clk = 1'b0, rst = 1'b1, cs = 1'b0, we = 1'b0;
  logic [3:0] a = '0;
  logic [7:0] din = '0;
  logic       pre, kick, wle, wen, sae;
  logic [7:0] dout;
  logic       strike = 1'b0;

  nyq_seq u_seq (.clk, .rst, .cs, .we, .sae, .pre, .kick, .wle, .wen);

  nyq_array #(.T_DEC(T_DEC), .T_BL(T_BL), .T_SA(T_SA), .T_FLIP(T_FLIP), .T_SETTLE(T_SETTLE)) u_array (
    .pre, .kick, .wle, .wen, .a, .din, .sae, .dout,
    .strike, .strike_row(4'd0), .strike_bit(3'd0), .strike_node(2'd0), .strike_fc(0.0)
  );

  logic [7:0] expect_mem [16];
  logic [15:0] known = '0;
  int failures = 0;
  int checks = 0;
  int seed = SEED;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns: %s", $realtime, what);
  endtask

  // one cycle: inputs set up at clk low, clk high for t_high, then low for the rest of the cycle
  task automatic cycle(input logic c, input logic w, input logic [3:0] addr, input logic [7:0] data,
                       input real t_high);
    cs  = c;
    we  = w;
    a   = addr;
    din = data;
    #(T_CYCLE - T_HIGH);
    clk = 1'b1;
    #(t_high);
    clk = 1'b0;
    #(T_HIGH - t_high);
  endtask

  task automatic write(input logic [3:0] addr, input logic [7:0] data, input real t_high = T_HIGH);
    cycle(1'b1, 1'b1, addr, data, t_high);
    expect_mem[addr] = data;
    known[addr] = 1'b1;
  endtask

  // dout is judged at the end of the cycle, after the SA's latch has settled
  task automatic read(input logic [3:0] addr, input real t_high = T_HIGH);
    cycle(1'b1, 1'b0, addr, $urandom(seed), t_high);
    checks++;
    if (known[addr] && dout !== expect_mem[addr])
      fail($sformatf("read of word %0d gave %h, expected %h", addr, dout, expect_mem[addr]));
  endtask

  task automatic idle();
    cycle(1'b0, 1'b0, $urandom(seed), $urandom(seed), T_HIGH);
  endtask

  // sequencer timing as the SDF gives it: clk to wle in the last read, and the last write's row pulse
  realtime t_clk, t_wle_rise, t_clk_wle, t_write_pulse;
  always @(posedge clk) t_clk = $realtime;
  always @(posedge wle) t_wle_rise = $realtime;
  always @(negedge wle) if (wen) t_write_pulse = $realtime - t_wle_rise;
  always @(posedge wle) if (!we) t_clk_wle = $realtime - t_clk;

  // a write's row line fall to pre rise (smallest over the run)
  realtime t_row_fall, row_to_pre = 1.0e9;
  logic    write_row = 1'b0;
  always @(posedge u_array.row_up) write_row = wen;
  always @(negedge u_array.row_up) t_row_fall = $realtime;
  always @(posedge pre) if (write_row && !rst) begin
    if ($realtime - t_row_fall < row_to_pre) row_to_pre = $realtime - t_row_fall;
    write_row = 1'b0;
  end

  // the sequencer's own rules, checked all the time
  always @(posedge wle) if (pre !== 1'b0) fail("wle rose while pre was not low");
  always @(posedge pre) if (u_array.row_up === 1'b1 && wen === 1'b1) fail("pre rose while the row line of a write was high");
  always @(posedge wen) if (pre !== 1'b0 && !rst) fail("wen rose while pre was high");
  always @(negedge clk) if (!rst) begin
    #1.0;
    if (wle !== 1'b0) fail("wle still high 1 ns after clk fall");
  end

  // a read whose sae never comes: the row pulse ends at clk fall, dout keeps its word, and the next read works
  task automatic read_without_sae(input logic [3:0] addr);
    logic [7:0] held;
    held = dout;
    force u_array.sae = 1'b0;
    cycle(1'b1, 1'b0, addr, 8'h00, T_HIGH);
    checks++;
    if (dout !== held) fail($sformatf("a read with no sae changed dout from %h to %h", held, dout));
    release u_array.sae;
  endtask

  initial begin
    $sdf_annotate(`SDF_FILE, u_seq);
    $display("macro_tb: seed %0d, %0d random operations, clk high %0.2f ns, minimum %0.2f ns",
             SEED, RANDOM_OPS, T_HIGH, T_HIGH_MIN);
    // reset over two cycles
    cycle(1'b0, 1'b0, 4'd0, 8'd0, T_HIGH);
    cycle(1'b1, 1'b1, 4'd0, 8'hFF, T_HIGH);
    rst = 1'b0;
    cycle(1'b0, 1'b0, 4'd0, 8'd0, T_HIGH);

    // every word, then read back
    for (int i = 0; i < 16; i++) write(i, 8'(i * 17) ^ 8'h5A);
    for (int i = 0; i < 16; i++) read(i);
    // checkerboard and its inverse
    for (int i = 0; i < 16; i++) write(i, (i % 2) ? 8'hAA : 8'h55);
    for (int i = 0; i < 16; i++) read(i);
    for (int i = 0; i < 16; i++) write(i, (i % 2) ? 8'h55 : 8'hAA);
    for (int i = 0; i < 16; i++) read(i);

    // back to back: read after write to the same word, then a write over it and a read again
    for (int i = 0; i < 16; i++) begin
      write(i, ~expect_mem[i]);
      read(i);
      write(i, 8'(i) << 4 | 8'(15 - i));
      read(i);
    end

    // seeded random reads, writes and idle cycles over all 16 words
    for (int n = 0; n < RANDOM_OPS; n++) begin
      case ($urandom(seed) % 5)
        0, 1: write($urandom(seed), $urandom(seed));
        2, 3: read($urandom(seed));
        default: idle();
      endcase
    end

    // sae never comes (the clk-fall timeout), then ordinary reads of two different words
    write(4'd3, 8'hC3);
    write(4'd9, 8'h3C);
    read(4'd3);
    read_without_sae(4'd9);
    read(4'd9);
    read(4'd3);

    // reads with clk high at the datasheet's minimum, between ordinary writes
    for (int i = 0; i < 16; i++) begin
      write(i, 8'(i) * 8'd29);
      read(i, T_HIGH_MIN);
      read(15 - i, T_HIGH_MIN);
    end

    // every word once more
    for (int i = 0; i < 16; i++) read(i);

    $display("t_clk_wle_ns = %0.3f", t_clk_wle);
    $display("t_write_pulse_ns = %0.3f", t_write_pulse);
    $display("t_row_pre_ns = %0.3f", row_to_pre);
    $display("checks = %0d", checks);
    $display("upsets = %0d", u_array.upsets);
    $display("violations = %0d", u_array.violations);
    $display("failures = %0d", failures + u_array.violations);
    $finish;
  end

  // a bench that that stops early is a failure: the runner needs the failures line
  initial begin
    #(T_CYCLE * (RANDOM_OPS + 300));
    $display("macro_tb: timed out");
    $fatal(1);
  end

endmodule
