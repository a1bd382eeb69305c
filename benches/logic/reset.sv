// Reset test of the sequencer's gate-level netlist: no unknown or floating output from reset on
`timescale 1ns / 1ps
module reset;
  logic clk = 1'b0, rst = 1'b1, cs = 1'b0, we = 1'b0, sae = 1'b0;
  wire  pre, kick, wle, wen;
  int   failures = 0;

  nyq_seq dut (.clk, .rst, .cs, .we, .sae, .pre, .kick, .wle, .wen);
  initial $sdf_annotate(`SDF_FILE, dut);

  // 50 MHz: rises at 10, 30, 50 ns ...
  always #10 clk = ~clk;

  // cs and we each cycle, set while clk is low: idle, read, write, write-enable alone, back-to-back reads
  // and writes, and every change between them
  localparam int N = 12;
  localparam logic [2*N-1:0] CYCLES = {2'b00, 2'b10, 2'b11, 2'b01, 2'b10, 2'b10, 2'b11, 2'b11,
                                       2'b10, 2'b11, 2'b00, 2'b00};

  // pre, kick, wle, wen: 0 or 1 from 5 ns on, in every 100 ps and at every change
  task automatic check(string when);
    if ((^{pre, kick, wle, wen}) === 1'bx) begin
      failures++;
      if (failures <= 10)
        $display("reset: %s at %0.1f ns: pre %b kick %b wle %b wen %b", when, $realtime, pre, kick, wle, wen);
    end
  endtask
  initial begin
    #5;
    forever begin
      check("unknown output");
      #0.1;
    end
  end
  always @(pre, kick, wle, wen) if ($realtime >= 5.0) check("unknown output");

  // a row pulse in every cycle with cs: the netlist is not stuck in reset
  int rows = 0;
  always @(posedge wle) if (!rst) rows++;

  // the replica's sae in reads: 3 ns after clk rise, 1 ns wide
  always @(posedge clk) if (!rst && cs && !we) begin
    #3 sae = 1'b1;
    #1 sae = 1'b0;
  end

  initial begin
    // in reset: idle outputs (architecture, section 5)
    repeat (2) @(posedge clk);
    #5;
    if ({pre, kick, wle, wen} !== 4'b1000) begin
      failures++;
      $display("reset: in reset pre %b kick %b wle %b wen %b, not 1 0 0 0", pre, kick, wle, wen);
    end
    // released while clk is low
    @(negedge clk) #2 rst = 1'b0;
    for (int i = 0; i < N; i++) begin
      @(negedge clk) #1 {cs, we} = CYCLES[2*(N-1-i) +: 2];
    end
    @(negedge clk) #1 {cs, we} = 2'b00;
    repeat (2) @(posedge clk);
    if (rows != 8) begin
      failures++;
      $display("reset: %0d row pulses in the 8 cycles with cs", rows);
    end
    // asserted again while clk is high: idle outputs once more
    #2 rst = 1'b1;
    #5;
    if ({pre, kick, wle, wen} !== 4'b1000) begin
      failures++;
      $display("reset: reset asserted, pre %b kick %b wle %b wen %b, not 1 0 0 0", pre, kick, wle, wen);
    end
    repeat (2) @(posedge clk);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
