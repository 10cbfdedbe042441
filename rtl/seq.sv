// seq: wake-up sequencer of tyrian-resonator.
// Clock: clkg from clkgen (clk gated by en and bias_ok), rising edge.
// While en or bias_ok is low every flop is cleared at once (asynchronous): rst high, ready low; this is
// also the power-on reset (bias_ok stays low while the bias powers up).
// Release: s1 and s2 synchronise it (two flops; clkgen opens its clock gate as bias_ok rises, so the
// first clkg edge can fall within a fraction of a ns of the reset's release, and s1 alone sees that
// race); the counter and the ready flop take only s2, so rst falls and ready rises on rising clk edge
// 3 + cnt after the release: at least 1 + cnt clk periods after it, as the first of those edges may
// come as the gate opens (cnt = 8 is the recommended setting).
// rst is the complement of the ready flop: it changes only just after a rising clk edge, which is what
// clkgen's per-phase resampling of rst expects.
// Once ready, nothing here changes until en or bias_ok falls (which clears every flop asynchronously),
// so the flops' clock is gated off by the kit's integrated clock gate (a latch transparent while clk is
// low, then an AND): its enable is rst, latched while clk is low, so the gated clock stops glitch-free
// after the edge that raised ready and runs again from the first rising edge after a clear.
module seq (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic [4:0] cnt,
    output logic       rst,
    output logic       ready
);
  logic       arst_n;  // low: power-down, or bias not yet good
  logic       s1;      // first synchroniser stage of the release
  logic       s2;      // second synchroniser stage: the only one that the counter sees
  logic [4:0] count;   // rising edges since s2 rose; stops at cnt (no wrap)
  logic       gclk;    // clk while not ready; held low once ready

  sky130_fd_sc_hd__dlclkp_1 u_clk_gate (.CLK(clk), .GATE(rst), .GCLK(gclk));

  assign arst_n = en & bias_ok;

  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      s1    <= 1'b0;
      s2    <= 1'b0;
      count <= 5'd0;
      ready <= 1'b0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
      if (s2 && !ready) begin
        if (count == cnt) ready <= 1'b1;
        else count <= count + 5'd1;
      end
    end
  end

  assign rst = ~ready;
endmodule
