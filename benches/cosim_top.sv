// Trim logic wrapper for d_cosim
`timescale 1ns/1ps

module mautrim_cosim_top (
    input  wire [3:0] tester,  // clk, rst_n, start, cmp
    output wire [7:0] pins     // busy, done, trim[5:0]
);
  wire [5:0] trim;
  wire       busy;
  wire       done;

  mautrim_trim_sar sar (
      .clk  (tester[3]),
      .rst_n(tester[2]),
      .start(tester[1]),
      .cmp  (tester[0]),
      .trim (trim),
      .busy (busy),
      .done (done)
  );

  assign pins = {busy, done, trim};

  // Icarus passes only plain nets to $strobe, so the signed code gets its own
  wire signed [5:0] code = trim;

  // report what the logic holds, for the bench to check against the pins
  initial $display("cosim: logic loaded");

  always @(posedge busy) $strobe("cosim: busy at %0.1f ns, trim %0d", $realtime, code);

  always @(trim)
    if (busy) $strobe("cosim: trial %0d at %0.1f ns", code, $realtime);

  always @(posedge done) $strobe("cosim: done at %0.1f ns, trim %0d", $realtime, code);
endmodule
