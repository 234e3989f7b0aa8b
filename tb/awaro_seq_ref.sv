// Reference model of the sleep and wake state table, for the testbench only.
// Every step is taken at CLK fall from the sampled SLEEP, RST_N low puts the
// model asleep at once, and in ASLEEP the header follows SLEEP without a clock.

module awaro_seq_ref (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  output logic HDR_N,
  output logic CLAMP,
  output logic CLK_EN,
  output logic READY
);

  // RESET is asleep, except that its header stays off until the first fall,
  // which leaves it for ASLEEP whatever SLEEP is
  typedef enum logic [2:0] {RESET, AWAKE, STOPPING, CLAMPING, ASLEEP} state_t;
  state_t state;

  // Steps at CLK fall
  always @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      state <= RESET;
    else
      case (state)
        RESET:    state <= ASLEEP;
        AWAKE:    if (SLEEP) state <= STOPPING; else state <= AWAKE;
        STOPPING: if (SLEEP) state <= CLAMPING; else state <= AWAKE;
        CLAMPING: if (SLEEP) state <= ASLEEP;   else state <= AWAKE;
        ASLEEP:   if (SLEEP) state <= ASLEEP;   else state <= AWAKE;
        default:  state <= RESET;
      endcase
  end

  // Outputs
  always_comb begin
    READY  = state == AWAKE;
    CLK_EN = state == AWAKE;
    CLAMP  = state == RESET || state == CLAMPING || state == ASLEEP;
    case (state)
      RESET:   HDR_N = 1'b1;
      ASLEEP:  HDR_N = SLEEP;
      default: HDR_N = 1'b0;
    endcase
  end

endmodule
