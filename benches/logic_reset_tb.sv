// ============================================================================
// logic_reset_tb.sv  Icarus reset test: no unknown output after a CLR edge
// ============================================================================
`timescale 1ns / 1ps

module logic_reset_tb;

  logic [3:1] raw = 3'b000;
  logic       CLR = 1'b0;
  wire        FLAG, EVENT;

  lerset_logic dut (.RAW1(raw[1]), .RAW2(raw[2]), .RAW3(raw[3]), .CLR, .FLAG, .EVENT);

  bit after_edge   = 1'b0;
  bit flag_unknown = 1'b0;
  bit event_unknown = 1'b0;
  int samples      = 0;

  always @(posedge CLR) after_edge = 1'b1;

  // ---- sampling
  // Outputs are read every 0.25 ns and at each of their own changes, once CLR has risen.
  task automatic sample();
    if (after_edge) begin
      samples++;
      if ($isunknown(FLAG) && !flag_unknown) begin
        flag_unknown = 1'b1;
        $display("UNKNOWN %0.3f ns: FLAG is %b", $realtime, FLAG);
      end
      if ($isunknown(EVENT) && !event_unknown) begin
        event_unknown = 1'b1;
        $display("UNKNOWN %0.3f ns: EVENT is %b", $realtime, EVENT);
      end
    end
  endtask

  always #0.25 sample();
  always @(FLAG or EVENT) #0 sample();

  // ---- sequence
  // Power-up with every raw flag low, one CLR pulse, then every raw pattern with CLR low,
  // held high and pulsing.
  initial begin
    #5  CLR = 1'b1;
    #5  CLR = 1'b0;
    for (int pattern = 0; pattern < 8; pattern++) begin
      #5 raw = pattern[2:0];
      #5 raw = 3'b000;
    end
    #5 CLR = 1'b1;
    for (int pattern = 0; pattern < 8; pattern++) begin
      #5 raw = pattern[2:0];
      #5 raw = 3'b000;
    end
    #5 CLR = 1'b0;
    for (int pattern = 0; pattern < 8; pattern++) begin
      #5 raw = pattern[2:0];
      #2 CLR = 1'b1;
      #3 CLR = 1'b0;
      #5 raw = 3'b000;
    end
    #10;
    $display("logic_reset: samples = %0d unknowns = %0d", samples,
             int'(flag_unknown) + int'(event_unknown));
    $finish;
  end

endmodule
