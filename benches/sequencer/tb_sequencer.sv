`timescale 1ns/1ps

module tb_sequencer;

    localparam real CYCLE_NS = 100.0;
    localparam int MIN_LEAD = 20;
    localparam int MAX_WAIT = 6000;
    localparam real LSB_UA = 2000.0 / 63.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [5:0] amplitude = '0;
    logic [7:0] lead = 8'd20;
    logic [9:0] cath_width = 10'd1;
    logic [7:0] gap_width = '0;
    logic [9:0] anod_width = 10'd1;
    logic [7:0] dead_width = '0;
    logic [9:0] short_width = '0;

    logic       busy;
    logic [5:0] amp;
    logic       cath, anod, short_out;

    logic check = 1'b0;
    integer failures = 0;
    integer pulses = 0;
    integer seed = 20261225;

    // a reset this many cycles after start lands in load, cathodic, interphase, anodic, dead and short
    int abort_at[6] = '{5, 25, 33, 40, 48, 58};
    localparam int EXPECTED_PULSES = 1 + 5 + 5 + 3 + 1 + 2 + 6 + 40;

    real busy_rise_ns = -1.0;
    real busy_fall_ns = -1.0;
    integer busy_rises = 0;

    always #(CYCLE_NS / 2) clk = ~clk;

    sequencer dut (
        .clk, .rst_n, .start, .amplitude, .lead, .cath_width, .gap_width, .anod_width,
        .dead_width, .short_width, .busy, .amp, .cath, .anod, .short_out
    );

    hamstim_model macro (.check, .amp, .cath, .anod, .short_in(short_out));

    always @(posedge busy) begin
        busy_rise_ns = $realtime;
        busy_rises = busy_rises + 1;
    end

    always @(negedge busy) busy_fall_ns = $realtime;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("tb: %0.1f ns: %s", $realtime, what);
    endtask

    task automatic expect_time(input string what, input real got, input real want);
        if (got < want - 0.01 || got > want + 0.01)
            fail($sformatf("%s at %0.1f ns, expected %0.1f ns", what, got, want));
    endtask

    task automatic expect_charge(input string what, input real got, input real want);
        real tolerance;
        tolerance = 1.0e-3 + 1.0e-6 * ((want < 0.0) ? -want : want);
        if (got < want - tolerance || got > want + tolerance)
            fail($sformatf("%s %0.4f pC, expected %0.4f pC", what, got, want));
    endtask

    task automatic expect_idle(input string when);
        if ({busy, amp, cath, anod, short_out} !== '0)
            fail($sformatf("outputs %b %b %b %b %b %s, expected all low",
                           busy, amp, cath, anod, short_out, when));
    endtask

    task automatic configure(input int code, input int lead_cycles, input int cath_cycles,
                             input int gap_cycles, input int anod_cycles, input int dead_cycles,
                             input int short_cycles);
        amplitude   = code;
        lead        = lead_cycles;
        cath_width  = cath_cycles;
        gap_width   = gap_cycles;
        anod_width  = anod_cycles;
        dead_width  = dead_cycles;
        short_width = short_cycles;
    endtask

    task automatic wait_busy(input logic level, output bit timed_out);
        int cycles = 0;
        timed_out = 0;
        while (busy !== level) begin
            @(negedge clk);
            cycles++;
            if (cycles > MAX_WAIT) begin
                fail($sformatf("busy never went to %b", level));
                timed_out = 1;
                return;
            end
        end
    endtask

    // one pulse, from its busy edge to its end, against the widths it was started with
    task automatic check_pulse(input int code, input int lead_cycles, input int cath_cycles,
                               input int gap_cycles, input int anod_cycles, input int dead_cycles,
                               input int short_cycles);
        bit timed_out;
        int rises_before, cath_before, anod_before, short_before;
        real start_ns, cath_on_ns, cath_off_ns, anod_on_ns, anod_off_ns, end_ns;
        int lead_used, cath_used, anod_used;

        lead_used = (lead_cycles < MIN_LEAD) ? MIN_LEAD : lead_cycles;
        cath_used = (cath_cycles == 0) ? 1 : cath_cycles;
        anod_used = (anod_cycles == 0) ? 1 : anod_cycles;

        rises_before = busy_rises;
        wait_busy(1'b1, timed_out);
        if (timed_out) return;
        cath_before = macro.cath_pulses;
        anod_before = macro.anod_pulses;
        short_before = macro.short_pulses;
        macro.net_charge_pc = 0.0;
        macro.cath_charge_pc = 0.0;
        macro.anod_charge_pc = 0.0;

        wait_busy(1'b0, timed_out);
        if (timed_out) return;
        pulses++;

        start_ns    = busy_rise_ns;
        cath_on_ns  = start_ns + lead_used * CYCLE_NS;
        cath_off_ns = cath_on_ns + cath_used * CYCLE_NS;
        anod_on_ns  = cath_off_ns + gap_cycles * CYCLE_NS;
        anod_off_ns = anod_on_ns + anod_used * CYCLE_NS;
        end_ns      = anod_off_ns + (dead_cycles + short_cycles) * CYCLE_NS;

        if (busy_rises - rises_before != 1) fail("busy rose more than once for one pulse");
        if (macro.cath_pulses - cath_before != 1) fail("not exactly one cathodic phase");
        if (macro.anod_pulses - anod_before != 1) fail("not exactly one anodic phase");
        if (macro.short_pulses - short_before != (short_cycles != 0))
            fail("wrong number of SHORT phases");

        expect_time("CATH rose", macro.cath_rise_ns, cath_on_ns);
        expect_time("CATH fell", macro.cath_fall_ns, cath_off_ns);
        expect_time("ANOD rose", macro.anod_rise_ns, anod_on_ns);
        expect_time("ANOD fell", macro.anod_fall_ns, anod_off_ns);
        if (short_cycles != 0) begin
            expect_time("SHORT rose", macro.short_rise_ns, anod_off_ns + dead_cycles * CYCLE_NS);
            expect_time("SHORT fell", macro.short_fall_ns, end_ns);
        end
        expect_time("busy fell", busy_fall_ns, end_ns);
        if (macro.amp_at_cath !== code[5:0])
            fail($sformatf("AMP %0d at CATH, expected %0d", macro.amp_at_cath, code));
        if (code != 0) begin
            expect_time("AMP loaded", macro.amp_loaded_ns, start_ns);
            expect_time("AMP cleared", macro.amp_cleared_ns, anod_off_ns);
        end

        expect_charge("cathodic charge", macro.cath_charge_pc, code * LSB_UA * cath_used * CYCLE_NS * 1.0e-3);
        expect_charge("anodic charge", macro.anod_charge_pc, code * LSB_UA * anod_used * CYCLE_NS * 1.0e-3);
        expect_charge("net charge", macro.net_charge_pc,
                      code * LSB_UA * (anod_used - cath_used) * CYCLE_NS * 1.0e-3);
    endtask

    task automatic start_pulse();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic pulse(input int code, input int lead_cycles, input int cath_cycles,
                         input int gap_cycles, input int anod_cycles, input int dead_cycles,
                         input int short_cycles);
        configure(code, lead_cycles, cath_cycles, gap_cycles, anod_cycles, dead_cycles, short_cycles);
        fork
            start_pulse();
            check_pulse(code, lead_cycles, cath_cycles, gap_cycles, anod_cycles, dead_cycles, short_cycles);
        join
        repeat (3) @(negedge clk);
        expect_idle("after a pulse");
    endtask

    task automatic idle_cycles(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            expect_idle(when);
        end
    endtask

    initial begin
        int code, lead_cycles, cath_cycles, gap_cycles, anod_cycles, dead_cycles, short_cycles;
        real first_end_ns;

        // reset
        #(CYCLE_NS * 0.3);
        check = 1'b1;
        #(CYCLE_NS * 2);
        expect_idle("in reset");
        @(negedge clk);
        rst_n = 1'b1;
        idle_cycles(15, "after reset release");

        // whole-circuit setting
        pulse(63, 20, 500, 100, 500, 50, 200);

        // minimum lead
        pulse(40, 0, 10, 5, 10, 5, 5);
        pulse(41, 1, 10, 5, 10, 5, 5);
        pulse(42, 19, 10, 5, 10, 5, 5);
        pulse(43, 21, 10, 5, 10, 5, 5);
        pulse(44, 255, 10, 5, 10, 5, 5);

        // zero and one cycle widths
        pulse(63, 20, 0, 0, 0, 0, 0);
        pulse(1, 20, 1, 0, 1, 0, 1);
        pulse(17, 20, 0, 1, 3, 0, 4);
        pulse(18, 20, 3, 0, 0, 2, 0);
        pulse(19, 20, 1, 1, 1, 1, 1);

        // full range
        pulse(63, 255, 1023, 255, 1023, 255, 1023);
        pulse(0, 20, 30, 10, 30, 10, 30);
        pulse(32, 25, 700, 0, 300, 0, 0);

        // start during a pulse, and new settings written while it runs
        configure(21, 20, 40, 10, 40, 10, 20);
        fork
            start_pulse();
            check_pulse(21, 20, 40, 10, 40, 10, 20);
            begin
                repeat (30) @(negedge clk);
                configure(50, 0, 3, 3, 7, 3, 3);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                repeat (45) @(negedge clk);
                start = 1'b1;
                repeat (20) @(negedge clk);
                start = 1'b0;
            end
        join
        idle_cycles(60, "after a start in a pulse");

        // start held high runs pulses back to back
        configure(33, 20, 12, 2, 12, 3, 4);
        @(negedge clk);
        start = 1'b1;
        check_pulse(33, 20, 12, 2, 12, 3, 4);
        first_end_ns = busy_fall_ns;
        check_pulse(33, 20, 12, 2, 12, 3, 4);
        expect_time("second start", busy_rise_ns, first_end_ns + CYCLE_NS);
        start = 1'b0;
        idle_cycles(60, "after start held high");

        // reset in each state of a pulse
        foreach (abort_at[i]) begin
            configure(27, 20, 10, 5, 10, 5, 10);
            start_pulse();
            repeat (abort_at[i] - 1) @(negedge clk);
            #(CYCLE_NS * 0.2);
            macro.abandon_pulse();
            rst_n = 1'b0;
            #1;
            expect_idle($sformatf("1 ns into a reset %0d cycles into a pulse", abort_at[i]));
            start = 1'b1;
            repeat (3) @(negedge clk);
            expect_idle("in reset with start high");
            start = 1'b0;
            rst_n = 1'b1;
            idle_cycles(25, "after a reset in a pulse");
            pulse(27, 20, 10, 5, 10, 5, 10);
        end

        // random settings from a fixed seed
        repeat (40) begin
            code = $unsigned($random(seed)) % 64;
            lead_cycles = $unsigned($random(seed)) % 40;
            cath_cycles = $unsigned($random(seed)) % 50;
            gap_cycles = $unsigned($random(seed)) % 12;
            anod_cycles = $unsigned($random(seed)) % 50;
            dead_cycles = $unsigned($random(seed)) % 12;
            short_cycles = $unsigned($random(seed)) % 40;
            pulse(code, lead_cycles, cath_cycles, gap_cycles, anod_cycles, dead_cycles, short_cycles);
        end

        idle_cycles(10, "at the end");
        if (pulses != EXPECTED_PULSES) fail($sformatf("%0d pulses checked, expected %0d", pulses, EXPECTED_PULSES));
        $display("pulses = %0d", pulses);
        $display("model_errors = %0d", macro.errors);
        $display("failures = %0d", failures + macro.errors);
        $display("sequencer bench complete");
        $finish;
    end

endmodule
