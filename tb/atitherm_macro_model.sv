`timescale 1ns / 1ps
`default_nettype none

module atitherm_macro_model (
    input  wire clk,
    input  wire en,
    input  wire rst_int,
    output reg  decision
);

    // integrator in units of (VBE + alpha * dVBE), so a packet moves it by mu - decision
    real mu = 0.5;
    real threshold = 0.0;
    real integrator = 0.0;

    initial decision = 1'b1;

    task automatic set_input(input real mu_value, input real threshold_value);
        mu = mu_value;
        threshold = threshold_value;
    endtask

    // The packet of the old decision lands and the comparator strobes at the falling edge,
    // where the controller's outputs are stable. An unknown en or rst_int gives an unknown decision.
    always @(negedge clk)
        if (en === 1'b1 && rst_int === 1'b1) begin
            integrator = 0.0;
            decision <= integrator > threshold;
        end else if (en === 1'b1 && rst_int === 1'b0) begin
            integrator = integrator + mu - (decision ? 1.0 : 0.0);
            decision <= integrator > threshold;
        end else if (en !== 1'b0)
            decision <= 1'bx;

endmodule

`default_nettype wire
