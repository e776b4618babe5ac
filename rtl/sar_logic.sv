// Sequencer, clock gates and registers of the two-speed SAR converter.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       slow,
  input  logic       pd,
  input  logic       cmp_p,
  output logic       track,
  output logic       cmp_clk,
  output logic [8:0] dac_up,
  output logic [8:0] dac_dn,
  output logic [9:0] dout,
  output logic       valid
);

  // The state holds the conversion cycle plus one, so that the reset value
  // (IDLE) is all zeros and every register maps to a plain reset flop.
  localparam logic [3:0] IDLE = 4'd0;

  function automatic logic [3:0] cycle(input int number);
    return 4'(number + 1);
  endfunction

  logic [1:0] reset_pipe;
  logic       rst_sync_n;
  logic [2:0] divider;
  logic       tick;
  logic [1:0] slow_sync;
  logic       slow_mode;
  logic [1:0] pd_sync;
  logic       halt;
  logic       free_gate;
  logic       fclk;
  logic       clk_in;
  logic       run_gate;
  logic       gclk;
  logic       gclk_n;
  logic [3:0] state;
  logic       track_rise;
  logic       track_hold;
  logic       compare_gate;
  logic       load_gate;
  logic       load_clk;

  // RESET RELEASE
  // The release pipe runs on the gated clock, which is not stopped in reset
  // because slow_mode clears and halt waits for the release.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // CLOCK INPUT
  // One buffer takes CLK from the pin for every CLK sink, so that the pin sees one
  // gate and the clock's charge is drawn from VDD.
  sg13g2_buf_2 u_clock_input (.X(clk_in), .A(clk));

  // POWER-DOWN
  // PD passes two flops on the ungated CLK, which keep running in PD so that
  // they see it fall. The sequencer takes it only where a conversion ends.
  always_ff @(posedge clk_in)
    pd_sync <= {pd_sync[0], pd};

  // Both gates stop once the sequencer rests in IDLE with PD taken and VALID
  // is low again. They stay open in reset, where the release pipe needs them.
  assign halt = pd_sync[1] && rst_sync_n && (state == IDLE) && !valid;

  // FREE-RUNNING CLOCK DOMAIN
  // The divider and VALID run on CLK except in PD.
  assign free_gate = !halt;

  sg13g2_lgcp_1 u_free_gate (.GCLK(fclk), .CLK(clk_in), .GATE(free_gate));

  always_ff @(posedge fclk or negedge rst_sync_n)
    if (!rst_sync_n)          divider <= '0;
    else if (divider == 3'd4) divider <= '0;
    else                      divider <= divider + 3'd1;

  assign tick = (divider == 3'd4);

  always_ff @(posedge clk_in)
    slow_sync <= {slow_sync[0], slow};

  // A slow-mode pulse of the gated clock starts at the edge that takes the
  // divider from 4 to 0, so divider == 0 marks the CLK cycle right after it.
  always_ff @(posedge fclk or negedge rst_sync_n)
    if (!rst_sync_n) valid <= 1'b0;
    else             valid <= (state == cycle(11)) && (!slow_mode || divider == 3'd0);

  // LOGIC CLOCK GATE
  assign run_gate = (!slow_mode || tick) && !halt;

  sg13g2_lgcp_1 u_run_gate (.GCLK(gclk), .CLK(clk_in), .GATE(run_gate));

  // One shared inverter for the falling-edge flops. Left to synthesis, every
  // such flop gets its own clock inverter.
  sg13g2_inv_2 u_gclk_inv (.Y(gclk_n), .A(gclk));

  // SEQUENCER
  // With PD taken the sequencer rests in IDLE instead of starting cycle 0.
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n)                               state <= IDLE;
    else if (state == IDLE || state == cycle(11)) state <= pd_sync[1] ? IDLE : cycle(0);
    else                                           state <= state + 4'd1;

  // slow_mode clears in PD as in reset, so the run gate opens at the first
  // edge after PD falls and the sequencer starts as after a reset release.
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n)                               slow_mode <= 1'b0;
    else if (state == IDLE || state == cycle(11)) slow_mode <= slow_sync[1] && !pd_sync[1];

  // SAMPLING SWITCH
  // Track rises with cycle 0 and falls on the falling edge of cycle 1. The two
  // flops change on opposite edges, so the AND cannot glitch.
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) track_rise <= 1'b0;
    else             track_rise <= ((state == IDLE || state == cycle(11)) && !pd_sync[1]) || state == cycle(0);

  always_ff @(posedge gclk_n or negedge rst_sync_n)
    if (!rst_sync_n) track_hold <= 1'b0;
    else             track_hold <= (state != cycle(1));

  assign track = track_rise && track_hold;

  // COMPARATOR CLOCK
  // The gate is latched in the low phase before each pulse, so enabling it in
  // cycles 1 to 10 gives pulses in cycles 2 to 11 only.
  assign compare_gate = (state >= cycle(1)) && (state <= cycle(10));

  sg13g2_lgcp_1 u_compare_gate (.GCLK(cmp_clk), .CLK(gclk), .GATE(compare_gate));

  // DECISIONS AND DAC
  // Group k takes bit k+1 on the falling edge of cycle 10-k. Every group
  // returns to VCM on the falling edge of cycle 11, ahead of the next track.
  always_ff @(posedge gclk_n or negedge rst_sync_n)
    if (!rst_sync_n) begin
      dac_up <= '0;
      dac_dn <= '0;
    end else if (state == cycle(11)) begin
      dac_up <= '0;
      dac_dn <= '0;
    end else begin
      for (int k = 0; k < 9; k++)
        if (state == cycle(10 - k)) begin
          dac_dn[k] <= cmp_p;
          dac_up[k] <= !cmp_p;
        end
    end

  // OUTPUT REGISTER
  // One gated pulse in cycle 11: its rising edge takes b9..b1 from the DAC
  // flops and its falling edge takes b0 straight from the comparator latch.
  assign load_gate = (state == cycle(10));

  sg13g2_lgcp_1 u_load_gate (.GCLK(load_clk), .CLK(gclk), .GATE(load_gate));

  always_ff @(posedge load_clk or negedge rst_sync_n)
    if (!rst_sync_n) dout[9:1] <= '0;
    else             dout[9:1] <= dac_dn;

  always_ff @(negedge load_clk or negedge rst_sync_n)
    if (!rst_sync_n) dout[0] <= 1'b0;
    else             dout[0] <= cmp_p;

endmodule
