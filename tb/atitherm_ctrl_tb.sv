`timescale 1ns / 1ps
`default_nettype none

module atitherm_ctrl_tb;

    localparam int HALF_PERIOD = 500;
    localparam int WAKE = 10;
    localparam int DECISIONS = 1024;
    localparam int FIRST_COUNTED = WAKE + 1;
    localparam int LAST_COUNTED = WAKE + DECISIONS;
    localparam int DONE_EDGE = LAST_COUNTED + 1;
    localparam int PRINTED_FAILURES = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        ratio = 1'b0;
    wire         decision;
    wire         en;
    wire         boost;
    wire         rst_int;
    wire         mode;
    wire  [10:0] code;
    wire         done;
    wire         busy;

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

    atitherm_macro_model macro (
        .clk     (clk),
        .en      (en),
        .rst_int (rst_int),
        .ratio   (mode),
        .decision(decision)
    );

    always #HALF_PERIOD clk = ~clk;

    // failure log
    int failures = 0;
    int checks = 0;
    int conversions = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %t: %s", $realtime, message);
    endtask

    task automatic expect_level(input string name, input logic actual, input logic expected, input string where);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %b after %s, expected %b", name, actual, where, expected));
    endtask

    task automatic expect_code(input logic [10:0] expected, input string where);
        checks++;
        if (code !== expected)
            fail($sformatf("code is %0d (%b) after %s, expected %0d", code, code, where, expected));
    endtask

    // mode as sampled at the last E0, and low from reset
    logic held_mode = 1'b0;

    task automatic expect_idle(input logic [10:0] result, input string where);
        expect_level("en", en, 1'b0, where);
        expect_level("boost", boost, 1'b0, where);
        expect_level("rst_int", rst_int, 1'b0, where);
        expect_level("mode", mode, held_mode, where);
        expect_level("done", done, 1'b0, where);
        expect_level("busy", busy, 1'b0, where);
        expect_code(result, where);
    endtask

    // code must hold from done until the next conversion clears it
    logic        code_frozen = 1'b0;
    logic [10:0] frozen_value;

    always @(code)
        if (code_frozen && code !== frozen_value)
            fail($sformatf("code moved to %0d while it must hold %0d", code, frozen_value));

    // mode may change only at E0 and in reset
    always @(mode)
        if (mode !== held_mode)
            fail($sformatf("mode moved to %b while it must hold %b", mode, held_mode));

    // the controller's own clock must stand still while idle
    int gated_edges = 0;

    always @(posedge dut.gated_clk)
        gated_edges++;

    // Start rises after a falling edge, so E0 is the second rising edge after it. A width
    // past one leaves start high.
    task automatic request(input int width, input logic [10:0] result);
        start = 1'b1;
        for (int edge_index = 1; edge_index <= 1; edge_index++) begin
            gated_edges = 0;
            @(negedge clk);
            if (edge_index == width)
                start = 1'b0;
            expect_idle(result, $sformatf("request edge R%0d", edge_index));
            checks++;
            if (gated_edges != 0)
                fail($sformatf("gated clock ran %0d times before E0", gated_edges));
        end
    endtask

    // one change of ratio in the next conversion, at the falling edge after E(ratio_edge)
    int   ratio_edge = -1;
    logic ratio_level;

    task automatic change_ratio(input int edge_number, input logic level);
        ratio_edge = edge_number;
        ratio_level = level;
    endtask

    task automatic stay_idle(input int cycles, input logic [10:0] result);
        gated_edges = 0;
        repeat (cycles) begin
            @(negedge clk);
            expect_idle(result, "an idle edge");
        end
        checks++;
        if (gated_edges != 0)
            fail($sformatf("gated clock ran %0d times in %0d idle cycles", gated_edges, cycles));
    endtask

    // One conversion from E0, checked at the falling edge after every rising edge Ek. start
    // rises at the falling edge after E(start_from) and falls at the one after E(start_to),
    // and a negative edge number leaves it alone. A chained conversion returns after the
    // done cycle, because the next E0 is E1036. mu belongs to the balance that ratio selects at
    // E0, and the other balance gets 1 - mu, so a conversion in the wrong mode counts the wrong
    // value.
    task automatic convert(input real mu, input real threshold, input int known, input int start_from,
                           input int start_to, input int reset_at, input logic chained,
                           output logic [10:0] result);
        int ones;
        string where;
        logic sampled;

        ones = 0;
        conversions++;

        for (int k = 0; k <= DONE_EDGE + 1; k++) begin
            @(posedge clk);
            if (k == 0) begin
                code_frozen = 1'b0;
                sampled = ratio;
                held_mode = sampled;
                if (sampled)
                    macro.set_input(1.0 - mu, mu, threshold);
                else
                    macro.set_input(mu, 1.0 - mu, threshold);
            end
            if (k >= FIRST_COUNTED && k <= LAST_COUNTED) begin
                checks++;
                if (decision !== 1'b0 && decision !== 1'b1)
                    fail($sformatf("the macro's decision is %b at E%0d", decision, k));
                ones += decision === 1'b1;
            end

            // asynchronous reset in the middle of a cycle
            if (k == reset_at) begin
                #(HALF_PERIOD / 2);
                held_mode = 1'b0;
                rst_n = 1'b0;
                #1;
                expect_idle(11'd0, $sformatf("rst_n fell after E%0d", k));
                repeat (3) begin
                    @(negedge clk);
                    expect_idle(11'd0, "an edge in reset");
                end
                rst_n = 1'b1;
                stay_idle(4, 11'd0);
                result = 11'd0;
                return;
            end

            @(negedge clk);
            where = $sformatf("E%0d", k);
            expect_level("en", en, k <= LAST_COUNTED, where);
            expect_level("busy", busy, k <= LAST_COUNTED, where);
            expect_level("boost", boost, k < 2, where);
            expect_level("rst_int", rst_int, k == WAKE, where);
            expect_level("mode", mode, sampled, where);
            expect_level("done", done, k == DONE_EDGE, where);
            if (k < FIRST_COUNTED)
                expect_code(11'd0, where);

            if (k == start_from)
                start = 1'b1;
            if (k == start_to)
                start = 1'b0;
            if (k == ratio_edge) begin
                ratio = ratio_level;
                ratio_edge = -1;
            end

            if (k == DONE_EDGE) begin
                expect_code(ones[10:0], where);
                frozen_value = ones[10:0];
                code_frozen = 1'b1;
                if (chained)
                    break;
            end
            if (k == DONE_EDGE + 1)
                expect_code(ones[10:0], where);
        end

        // the reference itself against the loop's bound and any known answer
        checks++;
        if (ones < DECISIONS * mu - 2.0 || ones > DECISIONS * mu + 2.0)
            fail($sformatf("reference count %0d is not within 2 of %0d x %f", ones, DECISIONS, mu));
        checks++;
        if (known >= 0 && ones != known)
            fail($sformatf("reference count %0d, known answer %0d", ones, known));

        $display("conversion %0d: mode %b, mu %f, threshold %f, reference %0d, code %0d", conversions, mode, mu,
                 threshold, ones, code);
        result = ones[10:0];
    endtask

    logic [10:0] result;

    // one-cycle request, one conversion with nothing else on the pins, then idle
    task automatic single(input real mu, input real threshold, input int known);
        request(1, result);
        convert(mu, threshold, known, -1, -1, -1, 1'b0, result);
        stay_idle(5, result);
    endtask

    initial begin : stimulus
        $timeformat(-9, 0, " ns", 0);

        // power-up reset with ratio high, classic until a start
        ratio = 1'b1;
        #(HALF_PERIOD / 5) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        expect_idle(11'd0, "power-up reset");
        rst_n = 1'b1;
        stay_idle(5, 11'd0);
        ratio = 1'b0;

        // single conversions, one-cycle requests
        request(1, 11'd0);
        convert(0.5, 0.0, 512, -1, -1, -1, 1'b0, result);
        stay_idle(5, result);

        single(0.5, -0.25, 512);
        single(0.0, 0.0, 0);
        single(0.0, -0.25, 1);
        single(0.001, 0.0, -1);
        single(0.999, 0.0, -1);
        single(1.0, 0.0, 1023);
        single(1.0, -0.25, 1024);

        // across the sensor's range, first decision either way
        single(0.384, 0.0, -1);
        single(0.528, 0.0, -1);
        single(0.4607, -0.3, -1);

        // start while busy, as short pulses and one long level
        request(2, result);
        convert(0.3, 0.0, -1, 3, 5, -1, 1'b0, result);
        stay_idle(20, result);

        request(1, result);
        convert(0.7, 0.0, -1, 9, 10, -1, 1'b0, result);
        stay_idle(20, result);

        request(1, result);
        convert(0.625, 0.0, -1, 500, 502, -1, 1'b0, result);
        stay_idle(20, result);

        request(1, result);
        convert(0.125, 0.0, -1, 20, 1000, -1, 1'b0, result);
        stay_idle(20, result);

        // start sampled at E1034 is dropped, and at E1035 it starts the next conversion at E1036
        request(1, result);
        convert(0.875, 0.0, -1, LAST_COUNTED - 1, LAST_COUNTED, -1, 1'b0, result);
        stay_idle(20, result);

        request(1, result);
        convert(0.875, -0.2, -1, LAST_COUNTED, DONE_EDGE, -1, 1'b1, result);
        convert(0.4, 0.0, -1, -1, -1, -1, 1'b0, result);
        stay_idle(20, result);

        // reset in the wake, in the integrator reset, while counting and at done
        request(1, result);
        convert(0.5, 0.0, -1, -1, -1, 1, 1'b0, result);
        request(1, result);
        convert(0.5, 0.0, -1, -1, -1, WAKE, 1'b0, result);
        request(1, result);
        convert(0.9, 0.0, -1, -1, -1, 600, 1'b0, result);
        request(1, result);
        convert(0.9, 0.0, -1, -1, -1, DONE_EDGE, 1'b0, result);
        single(0.75, 0.0, -1);

        // back to back with start held high, released in the third conversion
        request(3, result);
        convert(0.25, 0.0, -1, -1, -1, -1, 1'b1, result);
        convert(0.5, 0.0, 512, -1, -1, -1, 1'b1, result);
        convert(0.2, -0.1, -1, -1, 300, -1, 1'b0, result);
        stay_idle(20, result);

        // ratio mode, with known answers and the ends of the sensor's range
        ratio = 1'b1;
        single(0.5, -0.25, 512);
        single(0.0, 0.0, 0);
        single(1.0, -0.25, 1024);
        single(0.375, 0.0, -1);
        single(0.672, 0.0, -1);
        single(0.5124, -0.3, -1);
        ratio = 1'b0;
        single(0.385, 0.0, -1);

        // ratio changed while busy, at E5, E600 and E1034
        request(1, result);
        change_ratio(5, 1'b1);
        convert(0.3, 0.0, -1, -1, -1, -1, 1'b0, result);
        stay_idle(20, result);

        request(1, result);
        change_ratio(600, 1'b0);
        convert(0.3, 0.0, -1, -1, -1, -1, 1'b0, result);
        stay_idle(20, result);

        request(1, result);
        change_ratio(LAST_COUNTED, 1'b1);
        convert(0.8, 0.0, -1, -1, -1, -1, 1'b0, result);
        stay_idle(20, result);

        // back to back, the mode of each taken at its own E0
        request(3, result);
        change_ratio(500, 1'b0);
        convert(0.2, 0.0, -1, -1, -1, -1, 1'b1, result);
        change_ratio(20, 1'b1);
        convert(0.7, -0.1, -1, -1, -1, -1, 1'b1, result);
        convert(0.35, 0.0, -1, -1, 300, -1, 1'b0, result);
        stay_idle(20, result);

        // reset in the ratio mode while counting and at done, with ratio left high
        request(1, result);
        convert(0.6, 0.0, -1, -1, -1, 600, 1'b0, result);
        request(1, result);
        convert(0.6, 0.0, -1, -1, -1, DONE_EDGE, 1'b0, result);
        single(0.6, 0.0, -1);
        ratio = 1'b0;
        single(0.6, 0.0, -1);

        $display("checks = %0d, conversions = %0d", checks, conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    // an ended bench must not look like a passing one
    initial begin : time_limit
        #80_000_000;
        $display("bench: stopped by its time limit");
        $fatal(1);
    end

endmodule

`default_nettype wire
