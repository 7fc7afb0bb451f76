`timescale 1ns / 1ps
`default_nettype none

module atitherm_macro_model (
    input  wire clk,
    input  wire en,
    input  wire rst_int,
    input  wire ratio,
    output reg  decision
);

    // The integrator is in units of (VBE + alpha * dVBE) in the classic balance and of VBE' in
    // the ratio balance, so a packet moves it by the balance's own mu minus the decision.
    real mu = 0.5;
    real mu_ratio = 0.5;
    real threshold = 0.0;
    real integrator = 0.0;

    initial decision = 1'b1;

    task automatic set_input(input real mu_value, input real mu_ratio_value, input real threshold_value);
        mu = mu_value;
        mu_ratio = mu_ratio_value;
        threshold = threshold_value;
    endtask

    // The packet of the old decision lands and the comparator strobes at the falling edge,
    // where the controller's outputs are stable. An unknown en, rst_int or ratio gives an
    // unknown decision.
    always @(negedge clk)
        if (en === 1'b1 && rst_int === 1'b1) begin
            integrator = 0.0;
            decision <= integrator > threshold;
        end else if (en === 1'b1 && rst_int === 1'b0 && (ratio === 1'b0 || ratio === 1'b1)) begin
            integrator = integrator + (ratio ? mu_ratio : mu) - (decision ? 1.0 : 0.0);
            decision <= integrator > threshold;
        end else if (en !== 1'b0)
            decision <= 1'bx;

endmodule

`default_nettype wire
