// Logic of the macro's always-on gates and registers around the sequencer,
// as spice/awaro.spice wires them, for the testbench only. They register the
// access enable at CLK fall, which the sequencer steps on, turn the header on
// as SLEEP falls, and let the sequencer's CLAMP and HDR_N through only while
// the macro is idle.

`timescale 1ns / 100ps

module awaro_always_on (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  input  logic HDR_N_SEQ,
  input  logic CLAMP_SEQ,
  output logic HDR_N,
  output logic CLAMP,
  output logic CLK_EN,
  output logic READY,
  output logic AWAKE
);

  logic released, awake, accepted, idle;

  // Set at the first fall after reset, then no longer clocked
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)
      released <= 1'b0;
    else if (!released)
      released <= 1'b1;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)
      awake <= 1'b0;
    else
      awake <= ~SLEEP & released;

  // Clocked at the rise only while not idle
  assign idle = ~(awake | accepted);

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      accepted <= 1'b0;
    else if (!idle)
      accepted <= awake;

  assign AWAKE  = awake;
  assign CLK_EN = awake;
  assign READY  = awake;
  assign CLAMP  = CLAMP_SEQ & idle;
  assign HDR_N  = (SLEEP | ~released) & HDR_N_SEQ & idle;

endmodule
