`timescale 1ns/1ps

module hamstim_model #(
    parameter real FULL_SCALE_UA = 2000.0,
    parameter real MIN_LEAD_NS = 2000.0
) (
    input logic       check,
    input logic [5:0] amp,
    input logic       cath,
    input logic       anod,
    input logic       short_in
);

    // inputs that change within this window are taken as one event
    localparam real SETTLE_NS = 0.5;

    real lsb_ua;
    real current_ua;
    real last_ns;

    // charge in pC, anodic positive
    real net_charge_pc;
    real cath_charge_pc;
    real anod_charge_pc;

    // events of the last pulse
    real amp_changed_ns;
    real cath_rise_ns, cath_fall_ns;
    real anod_rise_ns, anod_fall_ns;
    real short_rise_ns, short_fall_ns;
    real amp_loaded_ns, amp_cleared_ns;
    logic [5:0] amp_at_cath;
    integer cath_pulses, anod_pulses, short_pulses;

    integer errors;
    bit     in_pulse;

    logic [5:0] last_amp;
    logic       last_cath, last_anod, last_short;

    initial begin
        lsb_ua = FULL_SCALE_UA / 63.0;
        current_ua = 0.0;
        last_ns = 0.0;
        errors = 0;
        in_pulse = 1'b0;
        {last_amp, last_cath, last_anod, last_short} = '0;
        clear_record();
    end

    // reduction xor in place of $isunknown, which Icarus misjudges on a concatenation
    function automatic bit unknown();
        return (^{amp, cath, anod, short_in}) === 1'bx;
    endfunction

    task automatic flag(input string what);
        errors = errors + 1;
        $display("model: %0.1f ns: %s", $realtime, what);
    endtask

    task automatic clear_record();
        net_charge_pc = 0.0;
        cath_charge_pc = 0.0;
        anod_charge_pc = 0.0;
        amp_changed_ns = -1.0e9;
        amp_loaded_ns = -1.0;
        amp_cleared_ns = -1.0;
        cath_rise_ns = -1.0;
        cath_fall_ns = -1.0;
        anod_rise_ns = -1.0;
        anod_fall_ns = -1.0;
        short_rise_ns = -1.0;
        short_fall_ns = -1.0;
        amp_at_cath = '0;
        cath_pulses = 0;
        anod_pulses = 0;
        short_pulses = 0;
    endtask

    // a pulse cut short by a reset of the sequencer is forgotten
    task automatic abandon_pulse();
        in_pulse = 1'b0;
    endtask

    // electrode charge
    always @(amp or cath or anod or short_in) begin
        net_charge_pc = net_charge_pc + current_ua * ($realtime - last_ns) * 1.0e-3;
        if (current_ua < 0.0) cath_charge_pc = cath_charge_pc - current_ua * ($realtime - last_ns) * 1.0e-3;
        if (current_ua > 0.0) anod_charge_pc = anod_charge_pc + current_ua * ($realtime - last_ns) * 1.0e-3;
        last_ns = $realtime;

        if (unknown())
            current_ua = 0.0;
        else if (cath && !anod && !short_in)
            current_ua = -lsb_ua * amp;
        else if (anod && !cath && !short_in)
            current_ua = lsb_ua * amp;
        else
            current_ua = 0.0;
    end

    // control rules, judged once the inputs have settled
    always begin
        real event_ns;
        bit cath_rose, cath_fell, anod_rose, anod_fell, short_rose, short_fell, amp_moved;

        @(amp or cath or anod or short_in);
        event_ns = $realtime;
        #(SETTLE_NS);

        if (!check) begin
            {last_amp, last_cath, last_anod, last_short} = {amp, cath, anod, short_in};
            amp_changed_ns = event_ns;
        end else if (unknown()) begin
            flag($sformatf("unknown control input %b %b %b %b", amp, cath, anod, short_in));
        end else begin
            cath_rose  = cath && !last_cath;
            cath_fell  = !cath && last_cath;
            anod_rose  = anod && !last_anod;
            anod_fell  = !anod && last_anod;
            short_rose = short_in && !last_short;
            short_fell = !short_in && last_short;
            amp_moved  = amp != last_amp;

            if (cath && anod) flag("CATH and ANOD asserted together");
            if ((cath || anod) && short_in) flag("phase asserted while SHORT");
            if (short_in && amp != 0) flag("AMP loaded while SHORT");

            if (amp_moved) begin
                if (in_pulse && !(anod_fell && amp == 0)) flag("AMP changed during a pulse");
                if (amp == 0) amp_cleared_ns = event_ns;
                if (amp != 0 && last_amp == 0) amp_loaded_ns = event_ns;
                amp_changed_ns = event_ns;
            end

            if (cath_rose) begin
                cath_rise_ns = event_ns;
                cath_pulses = cath_pulses + 1;
                amp_at_cath = amp;
                if (in_pulse) flag("second cathodic phase before the anodic phase");
                if (event_ns - amp_changed_ns < MIN_LEAD_NS)
                    flag($sformatf("AMP loaded %0.1f ns before CATH", event_ns - amp_changed_ns));
                in_pulse = 1'b1;
            end
            if (cath_fell) cath_fall_ns = event_ns;

            if (anod_rose) begin
                anod_rise_ns = event_ns;
                anod_pulses = anod_pulses + 1;
                if (!in_pulse) flag("anodic phase without a cathodic phase before it");
            end
            if (anod_fell) begin
                anod_fall_ns = event_ns;
                in_pulse = 1'b0;
                if (amp != 0) flag("AMP held after the anodic phase");
            end

            if (short_rose) begin
                short_rise_ns = event_ns;
                short_pulses = short_pulses + 1;
                if (in_pulse) flag("SHORT asserted inside a pulse");
            end
            if (short_fell) short_fall_ns = event_ns;

            {last_amp, last_cath, last_anod, last_short} = {amp, cath, anod, short_in};
        end
    end

endmodule
