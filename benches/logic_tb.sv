// ============================================================================
// logic_tb.sv  self-checking bench of the vote and sticky latch
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

  logic RAW1, RAW2, RAW3, FLAG, EVENT;
  logic CLR = 1'b0;

  logic_front_end front_end (.RAW1, .RAW2, .RAW3);
  lerset_logic    dut (.RAW1, .RAW2, .RAW3, .CLR, .FLAG, .EVENT);

  int checks   = 0;
  int failures = 0;
  bit defined  = 1'b0;

  task automatic expect_level(input string what, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0.3f ns: %s is %b, expected %b", $realtime, what, got, want);
    end
  endtask

  task automatic wait_until(input real t_ns);
    if (t_ns > $realtime) #(t_ns - $realtime);
  endtask

  task automatic clr_pulse(input real rise_ns, input real fall_ns);
    wait_until(rise_ns);
    CLR = 1'b1;
    wait_until(fall_ns);
    CLR = 1'b0;
  endtask

  // ---- monitors
  logic      vote;
  logic      event_before = 1'bx;
  realtime   last_clr_rise = -1.0;

  assign vote = (RAW1 & RAW2) | (RAW2 & RAW3) | (RAW1 & RAW3);

  always @(posedge CLR) begin
    last_clr_rise = $realtime;
    defined = 1'b1;
  end

  always @(RAW1 or RAW2 or RAW3) if (defined) #0.001 expect_level("FLAG (the vote)", FLAG, vote);

  always @(posedge FLAG) if (defined) #0.001 expect_level("EVENT after FLAG", EVENT, 1'b1);

  // EVENT may fall only at a CLR rising edge with FLAG low, and rise only with FLAG high.
  always @(EVENT) begin
    if (defined && event_before === 1'b1 && EVENT === 1'b0) begin
      checks++;
      if ($realtime != last_clr_rise || FLAG !== 1'b0) begin
        failures++;
        $display("FAIL %0.3f ns: EVENT fell away from a CLR edge (FLAG %b)", $realtime, FLAG);
      end
    end
    if (defined && event_before === 1'b0 && EVENT === 1'b1) begin
      checks++;
      if (FLAG !== 1'b1) begin
        failures++;
        $display("FAIL %0.3f ns: EVENT rose with FLAG low", $realtime);
      end
    end
    event_before = EVENT;
  end

  // ---- sequence
  initial begin
    // defined state
    clr_pulse(10, 20);
    wait_until(25);
    expect_level("FLAG at rest", FLAG, 1'b0);
    expect_level("EVENT after the first CLR", EVENT, 1'b0);

    // LNA strike: three raw flags, 0.4 and 0.8 ns of skew
    wait_until(40);
    front_end.lna_strike(45.0, 4.0, 0.4, 0.8);
    wait_until(40.2);
    expect_level("FLAG on one raw flag of the LNA strike", FLAG, 1'b0);
    expect_level("EVENT on one raw flag of the LNA strike", EVENT, 1'b0);
    wait_until(40.6);
    expect_level("FLAG on two raw flags of the LNA strike", FLAG, 1'b1);
    expect_level("EVENT on the LNA strike", EVENT, 1'b1);
    wait_until(50);
    expect_level("FLAG after the LNA strike", FLAG, 1'b0);
    expect_level("EVENT held after the LNA strike", EVENT, 1'b1);

    // CLR with FLAG low clears
    clr_pulse(60, 70);
    wait_until(75);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // one-path strikes, each path in turn
    wait_until(80);
    front_end.path_strike(1, 60.0, 5.0);
    wait_until(82);
    expect_level("RAW1 on its own strike", RAW1, 1'b1);
    expect_level("FLAG on the path-1 strike", FLAG, 1'b0);
    wait_until(90);
    front_end.path_strike(2, 60.0, 5.0);
    wait_until(92);
    expect_level("RAW2 on its own strike", RAW2, 1'b1);
    expect_level("FLAG on the path-2 strike", FLAG, 1'b0);
    wait_until(100);
    front_end.path_strike(3, 60.0, 5.0);
    wait_until(102);
    expect_level("RAW3 on its own strike", RAW3, 1'b1);
    expect_level("FLAG on the path-3 strike", FLAG, 1'b0);
    wait_until(110);
    expect_level("EVENT after the one-path strikes", EVENT, 1'b0);

    // reference strike: no raw flag
    wait_until(120);
    front_end.reference_strike(60.0, 5.0);
    wait_until(122);
    expect_level("RAW1 on the reference strike", RAW1, 1'b0);
    expect_level("RAW2 on the reference strike", RAW2, 1'b0);
    expect_level("RAW3 on the reference strike", RAW3, 1'b0);
    expect_level("FLAG on the reference strike", FLAG, 1'b0);
    wait_until(130);
    expect_level("EVENT after the reference strike", EVENT, 1'b0);

    // FLAG inside a held CLR is kept
    fork
      clr_pulse(140, 170);
      begin
        wait_until(150);
        front_end.lna_strike(45.0, 3.0, 0.3, 0.6);
      end
    join
    wait_until(175);
    expect_level("EVENT after FLAG inside a held CLR", EVENT, 1'b1);
    clr_pulse(180, 190);
    wait_until(195);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // FLAG rising at CLR's rising edge (the second raw flag at 210 ns exactly)
    fork
      clr_pulse(210, 220);
      begin
        wait_until(209.6);
        front_end.lna_strike(45.0, 3.0, 0.4, 0.8);
      end
    join
    wait_until(225);
    expect_level("EVENT after FLAG at CLR's edge", EVENT, 1'b1);
    clr_pulse(240, 250);
    wait_until(255);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // FLAG 0.3 ns before CLR's edge
    fork
      clr_pulse(270, 280);
      begin
        wait_until(269.3);
        front_end.lna_strike(45.0, 3.0, 0.4, 0.8);
      end
    join
    wait_until(285);
    expect_level("EVENT after FLAG 0.3 ns before CLR's edge", EVENT, 1'b1);
    clr_pulse(300, 310);
    wait_until(315);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // FLAG 0.3 ns after CLR's edge
    fork
      clr_pulse(330, 340);
      begin
        wait_until(329.9);
        front_end.lna_strike(45.0, 3.0, 0.4, 0.8);
      end
    join
    wait_until(345);
    expect_level("EVENT after FLAG 0.3 ns after CLR's edge", EVENT, 1'b1);
    clr_pulse(360, 370);
    wait_until(375);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // FLAG high across CLR's edge, falling 0.1 ns after it
    fork
      clr_pulse(390, 400);
      begin
        wait_until(387.7);
        front_end.lna_strike(45.0, 2.0, 0.4, 0.8);
      end
    join
    wait_until(405);
    expect_level("EVENT after FLAG across CLR's edge", EVENT, 1'b1);
    clr_pulse(420, 430);
    wait_until(435);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // FLAG while EVENT is already set
    wait_until(450);
    front_end.lna_strike(45.0, 3.0, 0.4, 0.8);
    wait_until(460);
    expect_level("EVENT after the first strike", EVENT, 1'b1);
    front_end.lna_strike(45.0, 3.0, 0.2, 0.5);
    wait_until(461);
    expect_level("FLAG on the second strike", FLAG, 1'b1);
    wait_until(470);
    front_end.path_strike(2, 60.0, 5.0);
    wait_until(480);
    expect_level("EVENT after a second strike", EVENT, 1'b1);
    clr_pulse(500, 510);
    wait_until(515);
    expect_level("EVENT after CLR", EVENT, 1'b0);

    // CLR edges with nothing to clear
    clr_pulse(520, 525);
    clr_pulse(530, 535);
    wait_until(540);
    expect_level("EVENT after idle CLR pulses", EVENT, 1'b0);

    $display("logic_bench: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
