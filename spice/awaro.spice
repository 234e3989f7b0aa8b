* Awaro: 16 x 16 9T SRAM macro with power-down

* Wire loads: 64 um for a 16-cell span at 0.15 fF/um, times 1.9, since the
* drawn column's lines came out 1.6 to 1.9 times their estimates. CLAMP
* crosses the row slices and the I/O slices, which are drawn and come with
* their extraction, so it keeps only its 16 um run to the core's edge.

.subckt awaro CLK RST_N SLEEP CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READY VDD VSS

* Always-on clock buffer. clk_b also clocks the replica of the sample clock,
* so the first stage is an inv_4 for a sharp edge there. The second stage
* drives the sequencer's clock pin alone and is an inv_1, because a 4x stage
* there was most of the sleep current.
* clk_b takes two inv_4 copies because it sets two timings at once: through
* clk_lclk it closes the input latches, so it sets the input hold, and its
* rise starts the sample clock's replica. Its wire is the 16 um estimate
* (4.6 fF) below, as the buffer sits in the control corner beside both gates.
xclk_in0 CLK clk_b VDD VSS inv_4
xclk_in1 CLK clk_b VDD VSS inv_4
xclk_buf clk_b clk_i VDD VSS inv_1

* The latch clock gate takes its own inv_1 on clk_b, so that the sequencer's
* load on clk_i stays out of the input latches' close. Through clk_i they
* closed 3 ns later at ss_cold and lost their hold.
xclk_lclk clk_b clk_lclk VDD VSS inv_1

* Clock front wires. The clock buffer, the clock gates, the sequencer and the
* control block share the corner between the decoder and the data path, so
* these nets are 16 um long, at 0.15 fF/um times 1.9 as drawn.
cwire_clk CLK VSS 4.6f
cwire_clk_b clk_b VSS 4.6f
cwire_clk_i clk_i VSS 4.6f

* sleep and wake sequencer, kit cells, stepping on the access enable
xsequencer clk_i RST_N awake hdr_n_seq clamp_seq VDD VSS awaro_seq

* Access enable. At 1.0 V and 0 C the old sequencer's kit cells took 45 ns
* from the CLK fall to a new state, longer than the 35 ns low phase, so the
* enable of the next access is registered here at the fall from SLEEP, in
* standard-threshold devices. The sequencer takes awake at each rise.
* released is set at the first fall after reset and then no longer clocked,
* so awake can rise at the second fall at the earliest and the clamps hold
* for a cycle after the header turns on. accepted is the enable as the
* access at this rise took it, so idle (neither enabled nor an access
* running) rises only at the rise after awake falls, once the last access
* is over. The three registers reset with RST_N, whatever the clock does.
xenable_release_clock CLK released release_clock VDD VSS nor2
xenable_released VDD release_clock RST_N released released_b VDD VSS aon_reg
xenable_next SLEEP released_b awake_next VDD VSS nor2
xenable_awake awake_next clk_b RST_N awake awake_b VDD VSS aon_reg
xenable_clk_en awake_b clk_en VDD VSS inv_4
xenable_ready awake_b READY VDD VSS inv_4
xenable_idle awake accepted idle VDD VSS nor2
xenable_accept_clock clk_b idle accept_clock VDD VSS nor2
xenable_accepted awake accept_clock RST_N accepted accepted_b VDD VSS aon_reg

* Periphery clock gates, one for the read rows, the read flag, the read
* release and the precharge, and one for the write rows and the write
* release. CLK reaches them straight from the pin, two stages earlier than
* through the buffer. In sleep only their latch clocks toggle.
xclock_gate CLK write_clock_en PCLK0 VDD VSS clock_gate
xclock_gate_read CLK clk_en PCLK_READ VDD VSS clock_gate
cwire_clk_en clk_en VSS 4.6f

* PCLK0 runs only in write cycles. WRITE_EN comes from VDDP, so it enters a
* gate that clamp_b forces, and nothing floats into a live gate in sleep.
xclock_gate_enable clk_en WRITE_EN clamp_b write_clock_en_b VDD VSS nand3
xclock_gate_enable_inv write_clock_en_b write_clock_en VDD VSS inv_1
cwire_pclk PCLK0 VSS 4.6f
cwire_pclk_read PCLK_READ VSS 4.6f

* header and its driver
* The header may turn off only while idle, that is neither awake nor taking
* an access, and it turns on as soon as SLEEP falls, whatever the
* sequencer's slower HDR_N does. Until the first fall after reset (released
* low) it stays off. HDR_N carries about 2 pF of header gate, and
* at ss_cold the hvt header turns on only near the bottom of its fall.
* Eight inv_4 copies behind two keep that tail short, so VDDP is back
* within 10 ns of SLEEP falling.
xhdr_gate SLEEP released_b hdr_n_seq idle hdr_on VDD VSS oai211
xhdr_pre hdr_on hdr_off VDD VSS inv_1
xhdr_inv0 hdr_off hdr_b VDD VSS inv_4
xhdr_inv1 hdr_off hdr_b VDD VSS inv_4
xhdr_buf0 hdr_b HDR_N VDD VSS inv_4
xhdr_buf1 hdr_b HDR_N VDD VSS inv_4
xhdr_buf2 hdr_b HDR_N VDD VSS inv_4
xhdr_buf3 hdr_b HDR_N VDD VSS inv_4
xhdr_buf4 hdr_b HDR_N VDD VSS inv_4
xhdr_buf5 hdr_b HDR_N VDD VSS inv_4
xhdr_buf6 hdr_b HDR_N VDD VSS inv_4
xhdr_buf7 hdr_b HDR_N VDD VSS inv_4
xheader VDD VDDP HDR_N header
cwire_hdr_b hdr_b VSS 4.6f
cwire_hdr_n HDR_N VSS 18.2f

* VDDP decoupling
* One copy (about 1.1 pF) takes the first edge of the write-bitline and RBL
* restores. Each further copy delays the wake at ss_cold by about 0.9 ns.
xdecap0 VDDP VSS decap

* clamp driver
* CLAMP rises as the sequencer steps, but only while idle, and falls with
* awake, as the next access is enabled.
xclamp_gate clamp_seq idle clamp_b VDD VSS nand2
xclamp_buf clamp_b CLAMP VDD VSS inv_4
cwire_clamp CLAMP VSS 4.6f

* Subcircuits are kept under 96 ports: ngspice 45 turns a node named like a
* parameter (VDD) into that parameter on a longer instance line.

* periphery
xperiphery A0 A1 A2 A3 CEN WEN
+ A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3
+ READ_EN WRITE_EN PRE_N LCLK DCLK WE SCK PCLK0 PCLK_READ clk_lclk clk_b accepted CLAMP VDD VDDP VSS periphery

* row bus
xpredecoder A_L0 A_L1 A_L2 A_L3 A_LB0 A_LB1 A_LB2 A_LB3 PCLK_READ PCLK0 READ_EN WRITE_EN CLAMP
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
+ low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n VDDP VSS predecoder

* array, row slices and column I/O
xcore read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
+ low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP PRE_N DCLK WE SCK
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDP VSS core

.ends awaro
