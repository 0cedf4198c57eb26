// ==========================================================================
// idle_power.sv  Idle power of the model in both states
// ==========================================================================
`timescale 1ns / 1ps

module idle_power;

  logic        clk = 1'b0;
  logic [15:0] dout;
  real         vddh, vddl;

  ninrow_model macro (
    .clk(clk), .ce(1'b0), .we(1'b0), .addr(4'd0), .din(16'd0), .dout(dout), .tap(3'd0),
    .rrdv_en(1'b1), .vddh(vddh), .vddl(vddl));

  // the model loads its parameters at time 0
  initial begin
    #1 vddh = macro.vdd_v;
    vddl = macro.vddl_v;
    macro.report_idle_power();
    $finish;
  end

endmodule
