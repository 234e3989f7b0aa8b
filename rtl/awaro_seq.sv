// Sleep and wake sequencer of the Awaro macro. It steps the periphery down
// from AWAKE through DRAIN and CLAMPED to ASLEEP while SLEEP is held, and back
// up to AWAKE at the first CLK fall that samples SLEEP low. Every state change
// is made at CLK fall. A kit clock gate passes that fall to the state flops
// only when the state can change, so in ASLEEP, and in AWAKE with SLEEP low,
// only the gate's own latch sees the clock. RST_N forces RESET_ASLEEP at once,
// which keeps the header off until the first fall.

module awaro_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  output logic HDR_N,
  output logic CLAMP,
  output logic CLK_EN,
  output logic READY
);

  // State encoding
  //   state          awake clamp asleep hold
  //   AWAKE            1     0     0     0
  //   DRAIN            0     0     0     0
  //   CLAMPED          0     1     0     0
  //   ASLEEP           0     1     1     0
  //   RESET_ASLEEP     0     1     1     1
  // RESET_ASLEEP keeps asleep set so that HDR_N holds high through the
  // RESET_ASLEEP to ASLEEP step. Clearing hold while setting asleep would
  // otherwise open a window in which the header turns on.
  logic awake_q, clamp_q, asleep_q, hold_q;
  logic awake_d, clamp_d, asleep_d;

  // Clock gate
  // The gate's latch is open while CLK is high, so it takes SLEEP 5 ns after
  // the rise and holds it over the fall, as the flops sample it. The gate
  // closes where the next state equals the present one (ASLEEP with SLEEP
  // high, AWAKE with SLEEP low), so the flops see no clock in an access.
  // It stays open in RESET_ASLEEP once RST_N is released, because the first
  // fall after reset must still be clocked to reach ASLEEP (SLEEP high) or
  // CLAMPED (SLEEP low). While RST_N is low the flops are held anyway, so
  // the gate is closed then.
  logic clk_n, gate_en, gated_clk;
  logic stay_asleep, stay_awake;

  assign clk_n       = ~CLK;
  assign stay_asleep = asleep_q & SLEEP & (~hold_q | ~RST_N);
  assign stay_awake  = awake_q & ~SLEEP;
  assign gate_en     = ~(stay_asleep | stay_awake);

  sky130_fd_sc_hd__dlclkp_1 state_clock_gate (
    .CLK (clk_n),
    .GATE(gate_en),
    .GCLK(gated_clk)
  );

  // Next state
  assign awake_d  = ~SLEEP & ~hold_q;
  assign clamp_d  = hold_q | (SLEEP & ~awake_q);
  assign asleep_d = SLEEP & clamp_q;

  // State flops
  always_ff @(posedge gated_clk or negedge RST_N) begin
    if (!RST_N) begin
      awake_q  <= 1'b0;
      clamp_q  <= 1'b1;
      asleep_q <= 1'b1;
      hold_q   <= 1'b1;
    end else begin
      awake_q  <= awake_d;
      clamp_q  <= clamp_d;
      asleep_q <= asleep_d;
      hold_q   <= 1'b0;
    end
  end

  // Outputs
  // HDR_N follows SLEEP without a clock in ASLEEP, so the periphery supply
  // is back before the fall that wakes the macro.
  assign READY  = awake_q;
  assign CLK_EN = awake_q;
  assign CLAMP  = clamp_q;
  assign HDR_N  = hold_q | (asleep_q & SLEEP);

endmodule
