// Self-checking testbench of the sleep and wake sequencer. The design, with
// the macro's always-on gates and registers around it, and the reference
// state table see the same CLK, RST_N and SLEEP, and every output is compared
// after each clock edge, after each input change and just ahead of each rise.
// The sequencer steps at the rise after the reference's fall, so its CLAMP
// rises as the reference's taken at each rise does. A wake sets its flops at
// once, so its CLAMP falls with the reference's. The macro's clamps go on
// only once the reference's state has held over a rise, and its header only
// once the reference has been asleep over two. The
// sequencer's own HDR_N stays high after a reset until the macro is awake,
// where the macro's gate turns the header on from SLEEP, so it is judged
// through the macro's HDR_N.

`timescale 1ns / 100ps

module awaro_seq_tb;

  localparam int RANDOM_CYCLES_DEFAULT = 20000;
  localparam int REPORT_LIMIT = 10;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic SLEEP = 1'b1;

  wire awake, seq_hdr_n, seq_clamp;
  wire HDR_N, CLAMP, CLK_EN, READY;
  wire ref_hdr_n, ref_clamp, ref_clk_en, ref_ready;

  awaro_seq dut (
    .CLK  (CLK),
    .RST_N(RST_N),
    .AWAKE(awake),
    .HDR_N(seq_hdr_n),
    .CLAMP(seq_clamp)
  );

  awaro_always_on always_on (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .SLEEP    (SLEEP),
    .HDR_N_SEQ(seq_hdr_n),
    .CLAMP_SEQ(seq_clamp),
    .HDR_N    (HDR_N),
    .CLAMP    (CLAMP),
    .CLK_EN   (CLK_EN),
    .READY    (READY),
    .AWAKE    (awake)
  );

  awaro_seq_ref reference (
    .CLK   (CLK),
    .RST_N (RST_N),
    .SLEEP (SLEEP),
    .HDR_N (ref_hdr_n),
    .CLAMP (ref_clamp),
    .CLK_EN(ref_clk_en),
    .READY (ref_ready)
  );

  // Counts
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int bench_errors = 0;
  bit checking = 1'b0;
  string phase = "start";

  // The reference's clamping state taken at each rise, and its asleep state
  // taken at the last two rises, set at once by RST_N as the sequencer's
  // flops are
  logic ref_clamp_taken, ref_asleep_taken, ref_asleep_before;

  always @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      ref_clamp_taken   <= 1'b1;
      ref_asleep_taken  <= 1'b1;
      ref_asleep_before <= 1'b1;
    end else begin
      ref_clamp_taken   <= ref_clamp;
      ref_asleep_taken  <= reference.state.name() == "ASLEEP" || reference.state.name() == "RESET";
      ref_asleep_before <= ref_asleep_taken;
    end

  function automatic string output_name(int index);
    case (index)
      4: return "sequencer CLAMP";
      3: return "HDR_N";
      2: return "CLAMP";
      1: return "CLK_EN";
      default: return "READY";
    endcase
  endfunction

  task automatic check(input string point);
    logic [4:0] got, want;
    if (!checking) return;
    got  = {seq_clamp, HDR_N, CLAMP, CLK_EN, READY};
    want = {ref_clamp & ref_clamp_taken, ref_hdr_n & ref_asleep_taken & ref_asleep_before, ref_clamp & ref_clamp_taken,
            ref_clk_en, ref_ready};
    checks++;
    for (int index = 0; index < 5; index++) begin
      if (got[index] === 1'bx || got[index] === 1'bz)
        unknown_outputs++;
      if (got[index] !== want[index]) begin
        failures++;
        if (failures <= REPORT_LIMIT)
          $display("FAIL %0t %s, %s: %s = %b, expected %b (state %s, SLEEP %b, RST_N %b)",
                   $time, phase, point, output_name(index), got[index], want[index],
                   reference.state.name(), SLEEP, RST_N);
      end
    end
  endtask

  // Sample clock pulses
  // The flops must see no clock at a rise that finds AWAKE high for the
  // fifth time in a row, since no sample changes then. The routed netlist
  // keeps the net name gated_clk, so the same probe serves the RTL and the
  // netlist.
  int state_clock_pulses = 0;
  int idle_clock_pulses = 0;
  logic [4:0] awake_rises = 5'b00000;

  always @(posedge dut.gated_clk)
    state_clock_pulses++;

  // One CLK period from its rise. SLEEP and RST_N change 5 ns after the rise
  // (reset_next below 0 leaves RST_N alone). A reset_at between 17 and 47
  // sets RST_N to reset_late that many ns after the rise, in the low phase,
  // to show that the reset needs no clock.
  string reset_state = "none";

  task automatic set_reset(input logic value);
    if (RST_N && !value)
      reset_state = reference.state.name();
    RST_N = value;
  endtask

  task automatic cycle(input logic sleep_next, input int reset_next = -1,
                       input int reset_at = 0, input logic reset_late = 1'b0);
    bit idle;
    int pulses;
    awake_rises = {awake_rises[3:0], RST_N && awake};
    idle = checking && awake_rises == 5'b11111;
    pulses = state_clock_pulses;
    CLK = 1'b1;
    #1 check("after rise");
    if (idle && state_clock_pulses != pulses) begin
      idle_clock_pulses++;
      if (idle_clock_pulses <= REPORT_LIMIT)
        $display("FAIL %0t %s: sample flops clocked with AWAKE high five rises in a row", $time, phase);
    end
    #4 SLEEP = sleep_next;
    if (reset_next >= 0)
      set_reset(reset_next[0]);
    #1 check("after inputs");
    #9 CLK = 1'b0;
    #1 check("after fall");
    if (reset_at > 0) begin
      #(reset_at - 16) set_reset(reset_late);
      #1 check("after reset edge");
      #(48 - reset_at) check("before rise");
    end else begin
      #33 check("before rise");
    end
    #1;
  endtask

  task automatic cycles(input int count, input logic sleep_next);
    repeat (count) cycle(sleep_next);
  endtask

  task automatic expect_state(input string name);
    if (reference.state.name() != name) begin
      bench_errors++;
      $display("BENCH ERROR %0t %s: reference in %s, sequence meant %s",
               $time, phase, reference.state.name(), name);
    end
  endtask

  task automatic expect_reset_state(input string name);
    if (reset_state != name) begin
      bench_errors++;
      $display("BENCH ERROR %0t %s: RST_N fell in %s, sequence meant %s",
               $time, phase, reset_state, name);
    end
  endtask

  // Reset from any state, then awake with SLEEP low
  task automatic reset_to_awake();
    phase = "reset to awake";
    cycle(1'b0, -1, 30, 1'b0);
    cycle(1'b0, 1);
    cycles(2, 1'b0);
    expect_state("AWAKE");
  endtask

  // RST_N asserted in the state that the sleep entry reaches after steps falls
  task automatic reset_in_state(input int steps, input string name, input bit in_low_phase);
    reset_to_awake();
    phase = {"reset in ", name, in_low_phase ? ", low phase" : ", with the inputs"};
    if (in_low_phase) begin
      if (steps == 0) begin
        cycle(1'b0, -1, 25, 1'b0);
      end else begin
        cycles(steps - 1, 1'b1);
        cycle(1'b1, -1, 25, 1'b0);
      end
    end else begin
      cycles(steps, 1'b1);
      cycle(1'b1, 0);
    end
    expect_reset_state(name);
    expect_state("RESET");
    cycle(1'b1);
    cycle(1'b1, 1);
    cycles(2, 1'b1);
    expect_state("ASLEEP");
  endtask

  int random_cycles;
  int visits[8];
  int states_visited;
  int random_resets = 0;
  int seed = 20260525;
  int draw;
  logic sleep_value;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("cycles=%d", random_cycles))
      random_cycles = RANDOM_CYCLES_DEFAULT;

    // Power-up reset with SLEEP high, then a wake
    phase = "reset with SLEEP high";
    #2 set_reset(1'b0);
    checking = 1'b1;
    #1 check("reset asserted");
    #47;
    cycles(2, 1'b1);
    cycle(1'b1, 1);
    cycles(3, 1'b1);
    expect_state("ASLEEP");
    phase = "wake from sleep";
    cycle(1'b0);
    cycles(3, 1'b0);
    expect_state("AWAKE");

    // Reset with SLEEP low: header on at the first fall, awake at the second
    phase = "reset with SLEEP low";
    cycle(1'b0, -1, 40, 1'b0);
    cycle(1'b0);
    cycle(1'b0, 1);
    expect_state("ASLEEP");
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(2, 1'b0);

    // Reset with SLEEP low, then SLEEP high before the macro is awake
    phase = "reset with SLEEP low, then high";
    cycle(1'b0, 0);
    cycle(1'b0, 1);
    expect_state("ASLEEP");
    cycle(1'b1);
    expect_state("ASLEEP");
    cycles(2, 1'b1);
    cycles(3, 1'b0);
    expect_state("AWAKE");

    // Reset released in the low phase with SLEEP high, SLEEP falling before
    // the first fall
    phase = "reset, SLEEP falls before the first fall";
    cycle(1'b1, 0);
    cycle(1'b1, -1, 30, 1'b1);
    expect_state("RESET");
    cycle(1'b0);
    expect_state("ASLEEP");
    cycles(3, 1'b0);
    expect_state("AWAKE");

    // Sleep entry with the access at the request accepted, then a wake
    phase = "sleep entry with a read";
    cycle(1'b1);
    expect_state("STOPPING");
    cycle(1'b1);
    expect_state("CLAMPING");
    cycle(1'b1);
    expect_state("ASLEEP");
    cycles(4, 1'b1);
    phase = "wake";
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(3, 1'b0);

    // Sleep cancelled before and after CLAMP rose
    phase = "sleep cancelled before CLAMP rose";
    cycle(1'b1);
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(2, 1'b0);
    phase = "sleep cancelled after CLAMP rose";
    cycles(2, 1'b1);
    expect_state("CLAMPING");
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(2, 1'b0);

    // SLEEP toggling every cycle, from awake and from asleep
    phase = "SLEEP toggling";
    for (int count = 0; count < 20; count++)
      cycle(count % 2 == 0);
    cycles(4, 1'b1);
    expect_state("ASLEEP");
    for (int count = 0; count < 20; count++)
      cycle(count % 2 == 1);
    cycles(2, 1'b0);

    // One-cycle SLEEP pulses. In AWAKE with SLEEP low the state clock is
    // gated off, so each pulse starts from a closed gate: after a long awake
    // stretch, on the first awake cycle after a wake, and back to back.
    phase = "one-cycle SLEEP pulse";
    cycles(6, 1'b0);
    cycle(1'b1);
    expect_state("STOPPING");
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(6, 1'b0);
    phase = "one-cycle SLEEP pulse on the first awake cycle";
    cycles(4, 1'b1);
    expect_state("ASLEEP");
    cycle(1'b0);
    expect_state("AWAKE");
    cycle(1'b1);
    expect_state("STOPPING");
    cycle(1'b0);
    expect_state("AWAKE");
    phase = "one-cycle SLEEP pulses back to back";
    cycle(1'b1);
    cycle(1'b0);
    cycle(1'b1);
    cycle(1'b0);
    cycles(2, 1'b0);
    expect_state("AWAKE");
    phase = "two-cycle SLEEP pulse";
    cycles(2, 1'b1);
    expect_state("CLAMPING");
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(3, 1'b0);
    phase = "one-cycle SLEEP low pulse in sleep";
    cycles(4, 1'b1);
    expect_state("ASLEEP");
    cycle(1'b0);
    expect_state("AWAKE");
    cycle(1'b1);
    cycles(3, 1'b1);
    expect_state("ASLEEP");
    phase = "one-cycle SLEEP pulse after reset";
    cycle(1'b0, 0);
    cycle(1'b0, 1);
    expect_state("ASLEEP");
    cycle(1'b0);
    expect_state("AWAKE");
    cycle(1'b1);
    expect_state("STOPPING");
    cycle(1'b0);
    expect_state("AWAKE");
    cycles(2, 1'b0);

    // RST_N asserted in every state, in the low phase and with the inputs
    for (int timing = 0; timing < 2; timing++) begin
      reset_in_state(0, "AWAKE", timing == 0);
      reset_in_state(1, "STOPPING", timing == 0);
      reset_in_state(2, "CLAMPING", timing == 0);
      reset_in_state(3, "ASLEEP", timing == 0);
      reset_in_state(6, "ASLEEP", timing == 0);
    end
    phase = "reset held over clock edges";
    cycle(1'b0, -1, 20, 1'b0);
    cycles(3, 1'b0);
    cycles(3, 1'b1);
    cycle(1'b0, 1);
    expect_state("ASLEEP");
    phase = "reset in ASLEEP, reached from reset";
    cycle(1'b0, 0);
    expect_reset_state("ASLEEP");
    cycle(1'b0, 1);
    cycles(2, 1'b0);
    expect_state("AWAKE");

    // Random SLEEP and RST_N with a fixed seed
    phase = "random";
    sleep_value = 1'b0;
    reset_state = "none";
    for (int count = 0; count < random_cycles; count++) begin
      draw = $random(seed);
      if (draw[1:0] == 2'b00)
        sleep_value = ~sleep_value;
      if (RST_N && draw[15:8] == 8'h00)
        cycle(sleep_value, -1, 17 + draw[20:16] % 31, 1'b0);
      else if (RST_N && draw[15:8] == 8'h01)
        cycle(sleep_value, 0);
      else if (!RST_N && draw[3:2] == 2'b00)
        cycle(sleep_value, -1, 17 + draw[20:16] % 31, 1'b1);
      else if (!RST_N && draw[3:2] == 2'b01)
        cycle(sleep_value, 1);
      else
        cycle(sleep_value);
      visits[int'(reference.state)]++;
      if (reset_state != "none")
        random_resets++;
      reset_state = "none";
    end

    // Every state visited and reset taken in the random run
    states_visited = 0;
    for (int index = 0; index < 8; index++)
      if (visits[index] > 0)
        states_visited++;
    $display("random run: %0d cycles, %0d resets, cycles by state %0d %0d %0d %0d %0d",
             random_cycles, random_resets, visits[0], visits[1], visits[2], visits[3], visits[4]);
    if (states_visited != reference.state.num() || random_resets < 10) begin
      bench_errors++;
      $display("BENCH ERROR: random run reached %0d states with %0d resets",
               states_visited, random_resets);
    end

    // Results
    $display("checks = %0d", checks);
    $display("bench_errors = %0d", bench_errors);
    $display("idle_clock_pulses = %0d", idle_clock_pulses);
    $display("failures = %0d", failures + bench_errors + idle_clock_pulses);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
