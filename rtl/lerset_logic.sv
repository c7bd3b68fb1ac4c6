// ============================================================================
// lerset_logic.sv  2-of-3 vote and sticky event latch
// ============================================================================
`timescale 1ns / 1ps

module lerset_logic (
  input  logic RAW1,
  input  logic RAW2,
  input  logic RAW3,
  input  logic CLR,
  output logic FLAG,
  output logic EVENT
);

  logic cleared;

  // ---- vote
  assign FLAG = (RAW1 & RAW2) | (RAW2 & RAW3) | (RAW1 & RAW3);

  // ---- sticky latch
  // The register holds EVENT's complement, so FLAG is its asynchronous reset and set wins:
  // a FLAG during a held CLR, or at its rising edge, is kept until the next edge.
  always_ff @(posedge CLR or posedge FLAG)
    if (FLAG) cleared <= 1'b0;
    else      cleared <= 1'b1;

  assign EVENT = ~cleared;

endmodule
