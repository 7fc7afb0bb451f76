`timescale 1ns / 1ps
`default_nettype none

module atitherm_ctrl_reset_tb;

    localparam int HALF_PERIOD = 500;
    localparam int OUTPUTS = 17;

    // clk, start, bit and ratio each at 0, 1, x or z, and clk also running: 4 x 4 x 4 x 5 cases
    localparam int CLOCK_CASES = 5;
    localparam int CASES = 4 * 4 * 4 * CLOCK_CASES;

    logic rst_n;
    logic running_clk = 1'b0;
    logic released = 1'b0;

    always #HALF_PERIOD running_clk = ~running_clk;

    function automatic logic level(input int index);
        case (index)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    wire [OUTPUTS-1:0] outputs[CASES];

    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam int START_LEVEL = index % 4;
        localparam int BIT_LEVEL = (index / 4) % 4;
        localparam int RATIO_LEVEL = (index / 16) % 4;
        localparam int CLOCK_LEVEL = index / 64;

        // after release every clock runs and start is held low, while bit and ratio keep their levels
        wire clk = released || CLOCK_LEVEL == 4 ? running_clk : level(CLOCK_LEVEL);
        wire start = released ? 1'b0 : level(START_LEVEL);
        wire decision = level(BIT_LEVEL);
        wire ratio = level(RATIO_LEVEL);
        wire en, boost, rst_int, mode, done, busy;
        wire [10:0] code;

        atitherm_ctrl dut (
            .clk    (clk),
            .rst_n  (rst_n),
            .start  (start),
            .ratio  (ratio),
            .\bit   (decision),
            .en     (en),
            .boost  (boost),
            .rst_int(rst_int),
            .mode   (mode),
            .code   (code),
            .done   (done),
            .busy   (busy)
        );

        assign outputs[index] = {en, boost, rst_int, mode, done, busy, code};
    end

    // a bit counts once per case, however many checks find it unknown
    logic [OUTPUTS-1:0] unknown[CASES];

    task automatic inspect(input string when);
        for (int index = 0; index < CASES; index++)
            for (int position = 0; position < OUTPUTS; position++)
                if (outputs[index][position] === 1'bx || outputs[index][position] === 1'bz) begin
                    if (!unknown[index][position])
                        $display("unknown: case %0d (clk %0d, ratio %0d, bit %0d, start %0d), output %s is %b %s",
                                 index, index / 64, (index / 16) % 4, (index / 4) % 4, index % 4, name(position),
                                 outputs[index][position], when);
                    unknown[index][position] = 1'b1;
                end
    endtask

    function automatic string name(input int position);
        case (position)
            16: return "en";
            15: return "boost";
            14: return "rst_int";
            13: return "mode";
            12: return "done";
            11: return "busy";
            default: return $sformatf("code[%0d]", position);
        endcase
    endfunction

    initial begin
        int count;

        for (int index = 0; index < CASES; index++)
            unknown[index] = '0;

        // power-up with reset unknown, then reset for three cycles
        rst_n = 1'bx;
        #(2 * HALF_PERIOD + 100);
        rst_n = 1'b0;
        #(6 * HALF_PERIOD);
        inspect("in reset");

        // release between clock edges
        rst_n = 1'b1;
        #10;
        inspect("at release");
        released = 1'b1;
        #(10 * HALF_PERIOD);
        inspect("five cycles after release");

        count = 0;
        for (int index = 0; index < CASES; index++)
            for (int position = 0; position < OUTPUTS; position++)
                count += unknown[index][position];
        $display("cases = %0d, output bits = %0d", CASES, CASES * OUTPUTS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    // an ended test must not look like a passing one
    initial begin : time_limit
        #40_000_000;
        $display("reset test: stopped by its time limit");
        $fatal(1);
    end

endmodule

`default_nettype wire
