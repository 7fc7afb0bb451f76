`timescale 1ns / 1ps
`default_nettype none

module atitherm_ctrl (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire        ratio,
    // bit is a keyword in SystemVerilog, so the port keeps its name as an escaped identifier
    input  wire        \bit ,
    output wire        en,
    output reg         boost,
    output reg         rst_int,
    output reg         mode,
    output reg  [10:0] code,
    output reg         done,
    output reg         busy
);

    localparam logic [10:0] BOOST = 11'd2;
    localparam logic [10:0] WAKE = 11'd10;
    localparam logic [10:0] DECISIONS = 11'd1024;
    localparam logic [10:0] LAST = WAKE + DECISIONS;

    // start synchroniser on the free-running clock
    reg [1:0] request;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            request[0] <= 1'b0;
        else
            request[0] <= start;

    // The second stage takes the falling edge, so that the sequencer on the gated clock sees
    // request[1] half a cycle from any edge of it. On a rising edge it would race the delay of
    // the clock gate, which only a balanced clock tree wins.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            request[1] <= 1'b0;
        else
            request[1] <= request[0];

    // idle clock gate
    wire gated_clk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK(gated_clk),
        .GATE(request[1] | busy | done),
        .CLK (clk)
    );

    // sequencer, one counter for wake, reset and decisions
    reg  [10:0] cycle;
    wire        launch = request[1] && !busy;
    wire        finish = busy && cycle == LAST;
    wire [10:0] cycle_next = launch || finish ? 11'd0 : cycle + 11'd1;
    wire        busy_next = launch || (busy && !finish);

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;
            cycle <= 11'd0;
            boost <= 1'b0;
            rst_int <= 1'b0;
            done <= 1'b0;
        end else begin
            busy <= busy_next;
            cycle <= busy_next ? cycle_next : 11'd0;
            boost <= busy_next && cycle_next < BOOST;
            rst_int <= busy_next && cycle_next == WAKE;
            done <= finish;
        end

    // ones counter, counts from the decision latched in the reset cycle
    wire counting = busy && cycle >= WAKE && cycle < LAST;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            code <= 11'd0;
        else if (launch)
            code <= 11'd0;
        else if (counting && \bit )
            code <= code + 11'd1;

    // Ratio goes to the mode flop without a synchroniser, so it must be set with or before
    // start and held until busy rises. A change in that window can leave mode metastable for
    // the whole conversion.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            mode <= 1'b0;
        else if (launch)
            mode <= ratio;

    assign en = busy;

endmodule

`default_nettype wire
