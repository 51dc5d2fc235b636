`timescale 1ns/1ps

module tb_reset;

    localparam real CYCLE_NS = 100.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic [5:0] amplitude = 'x;
    logic [7:0] lead = 'x;
    logic [9:0] cath_width = 'x;
    logic [7:0] gap_width = 'x;
    logic [9:0] anod_width = 'x;
    logic [7:0] dead_width = 'x;
    logic [9:0] short_width = 'x;

    logic       busy;
    logic [5:0] amp;
    logic       cath, anod, short_out;

    integer unknowns = 0;
    integer checks = 0;
    integer seed = 7;
    bit     clock_on = 0;

    sequencer dut (
        .clk, .rst_n, .start, .amplitude, .lead, .cath_width, .gap_width, .anod_width,
        .dead_width, .short_width, .busy, .amp, .cath, .anod, .short_out
    );

    always begin
        wait (clock_on);
        clk = 1'b0;
        #(CYCLE_NS / 2) clk = 1'b1;
        #(CYCLE_NS / 2);
    end

    // unknown output bits, counted one by one
    task automatic sample(input string when);
        logic [9:0] outputs;
        int found = 0;
        outputs = {busy, amp, cath, anod, short_out};
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if (found != 0)
            $display("reset: %0.1f ns: %0d unknown output bits (%b) %s", $realtime, found, outputs, when);
        unknowns = unknowns + found;
        checks++;
    endtask

    task automatic randomise_settings();
        amplitude   = $random(seed);
        lead        = $unsigned($random(seed)) % 30;
        cath_width  = $unsigned($random(seed)) % 20;
        gap_width   = $unsigned($random(seed)) % 5;
        anod_width  = $unsigned($random(seed)) % 20;
        dead_width  = $unsigned($random(seed)) % 5;
        short_width = $unsigned($random(seed)) % 20;
    endtask

    task automatic unknown_settings();
        {amplitude, lead, cath_width, gap_width, anod_width, dead_width, short_width} = 'x;
    endtask

    initial begin
        // reset with no clock and every input unknown
        #10 rst_n = 1'b0;
        #1 sample("in reset with no clock");
        #20 sample("in reset with no clock");

        // clock running, inputs still unknown
        clock_on = 1;
        repeat (5) begin
            #(CYCLE_NS);
            sample("in reset with the clock running");
        end

        // release with start low and the settings unknown
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        repeat (30) begin
            @(negedge clk);
            sample("after release with unknown settings");
        end

        // random starts and settings
        repeat (1500) begin
            @(negedge clk);
            sample("with random inputs");
            start = ($unsigned($random(seed)) % 8) == 0;
            randomise_settings();
        end

        // asynchronous reset in a pulse, everything unknown again
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (25) @(negedge clk);
        #13;
        rst_n = 1'b0;
        start = 1'bx;
        unknown_settings();
        #1 sample("1 ns into a reset in a pulse");
        repeat (5) begin
            @(negedge clk);
            sample("in a reset from a pulse");
        end
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        repeat (30) begin
            @(negedge clk);
            sample("after the second release");
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset test complete");
        $finish;
    end

endmodule
