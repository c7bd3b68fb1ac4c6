// ============================================================================
// logic_front_end.sv  behavioural detector and comparators for the logic benches
// ============================================================================
`timescale 1ns / 1ps

module logic_front_end #(
  parameter real THRESHOLD_MV = 34.0
) (
  output logic RAW1,
  output logic RAW2,
  output logic RAW3
);

  // ---- detector outputs, read as V_REF - V_OUTk
  real ref_drop_mv  = 0.0;
  real out1_drop_mv = 0.0;
  real out2_drop_mv = 0.0;
  real out3_drop_mv = 0.0;

  // ---- comparators
  always_comb begin
    RAW1 = (out1_drop_mv - ref_drop_mv) > THRESHOLD_MV;
    RAW2 = (out2_drop_mv - ref_drop_mv) > THRESHOLD_MV;
    RAW3 = (out3_drop_mv - ref_drop_mv) > THRESHOLD_MV;
  end

  // ---- strikes
  // Each output path holds its drop for width_ns after its own delay; the three paths of an
  // LNA strike differ only by their comparators' skew.
  task automatic drop_path(input int path, input real peak_mv, input real delay_ns,
                           input real width_ns);
    #(delay_ns);
    case (path)
      1: out1_drop_mv = peak_mv;
      2: out2_drop_mv = peak_mv;
      3: out3_drop_mv = peak_mv;
    endcase
    #(width_ns);
    case (path)
      1: out1_drop_mv = 0.0;
      2: out2_drop_mv = 0.0;
      3: out3_drop_mv = 0.0;
    endcase
  endtask

  task automatic lna_strike(input real peak_mv, input real width_ns, input real skew2_ns,
                            input real skew3_ns);
    fork
      drop_path(1, peak_mv, 0.0, width_ns);
      drop_path(2, peak_mv, skew2_ns, width_ns);
      drop_path(3, peak_mv, skew3_ns, width_ns);
    join_none
  endtask

  task automatic path_strike(input int path, input real peak_mv, input real width_ns);
    fork
      drop_path(path, peak_mv, 0.0, width_ns);
    join_none
  endtask

  // A strike on the shared reference collectors pulls V_REF down, so every V_REF - V_OUTk
  // goes negative and no comparator trips.
  task automatic reference_strike(input real peak_mv, input real width_ns);
    fork
      begin
        ref_drop_mv = peak_mv;
        #(width_ns);
        ref_drop_mv = 0.0;
      end
    join_none
  endtask

endmodule
