// Sleep and wake sequencer of the Awaro macro. The macro registers its access
// enable AWAKE at every CLK fall from SLEEP. While AWAKE is high every sample
// flop of this block is held set. Once AWAKE falls, each CLK rise shifts a
// sample of "not awake" one flop on. CLAMP is raised once two rises have
// shifted, and HDR_N once four have, so the clamps hold every wordline for two
// cycles before the header turns the periphery off. A wake sets every flop at
// once, with no clock. RST_N clears every flop at once, so the block asks for
// the clamps and for the header off until the macro is awake again, and the
// macro's own gates turn the header on from SLEEP.
//
// The block is written as kit cells, as its timing at 1.0 V and 0 C rests on
// which cell sits on each path. On the Magic extraction at sf, 1.0 V, 0 C a
// kit flop took 24 ns from its clock to Q, and an OR2 between two flops made
// the pair miss a step in the 50 ns period.

module awaro_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic AWAKE,
  output logic HDR_N,
  output logic CLAMP
);

  // Samples
  // Each flop takes the one before it directly, so a step has the whole
  // period. A kit flop clocked for the 15 ns high phase held its data at
  // ss and sf, 1.0 V, 0 C; clocked for 35 ns, a D edge in the high phase
  // reached Q. SET_B is released about 10 ns after the fall that samples
  // SLEEP high, some 25 ns before the first rise that shifts.
  logic       awake_n;
  logic [1:4] sample, sample_n;

  sky130_fd_sc_hd__inv_1 set_driver (
    .A(AWAKE),
    .Y(awake_n)
  );

  // Clock gate
  // The gate's latch is open while CLK is low and closes at the rise. It
  // passes the rise while the macro is not awake and sample[2] or sample[4]
  // is still set, so an entry takes four rises and, in a run of reads and in
  // sleep, only the latch sees the clock. After a power-up without reset the
  // flops may be out of order, and the gate stays open until both outputs
  // ask for sleep. gate_en = ~(AWAKE | (sample_n[2] & sample_n[4])) is one
  // AOI, so AWAKE falling opens the gate through a single stage: AWAKE
  // settles about 10 ns after the fall at 1.0 V and 0 C, 25 ns before the
  // latch closes. The flops' clock is high for the 15 ns high phase alone,
  // and the output of the one-times gate took 13 ns to rise at sf, 1.0 V,
  // 0 C, so the gate is four times.
  logic gate_en, gated_clk;

  sky130_fd_sc_hd__a21oi_1 enable_term (
    .A1(sample_n[2]),
    .A2(sample_n[4]),
    .B1(AWAKE),
    .Y (gate_en)
  );

  sky130_fd_sc_hd__dlclkp_4 sample_clock_gate (
    .CLK (CLK),
    .GATE(gate_en),
    .GCLK(gated_clk)
  );

  // sample[1] takes AWAKE, which is low whenever the gate is open
  sky130_fd_sc_hd__dfbbp_1 sample_1 (
    .CLK    (gated_clk),
    .D      (AWAKE),
    .SET_B  (awake_n),
    .RESET_B(RST_N),
    .Q      (sample[1]),
    .Q_N    (sample_n[1])
  );

  sky130_fd_sc_hd__dfbbp_1 sample_2 (
    .CLK    (gated_clk),
    .D      (sample[1]),
    .SET_B  (awake_n),
    .RESET_B(RST_N),
    .Q      (sample[2]),
    .Q_N    (sample_n[2])
  );

  sky130_fd_sc_hd__dfbbp_1 sample_3 (
    .CLK    (gated_clk),
    .D      (sample[2]),
    .SET_B  (awake_n),
    .RESET_B(RST_N),
    .Q      (sample[3]),
    .Q_N    (sample_n[3])
  );

  sky130_fd_sc_hd__dfbbp_1 sample_4 (
    .CLK    (gated_clk),
    .D      (sample[3]),
    .SET_B  (awake_n),
    .RESET_B(RST_N),
    .Q      (sample[4]),
    .Q_N    (sample_n[4])
  );

  // Outputs
  assign CLAMP = sample_n[2];
  assign HDR_N = sample_n[4];

endmodule
