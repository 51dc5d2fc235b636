`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] amplitude,
    input  logic [7:0] lead,
    input  logic [9:0] cath_width,
    input  logic [7:0] gap_width,
    input  logic [9:0] anod_width,
    input  logic [7:0] dead_width,
    input  logic [9:0] short_width,
    output logic       busy,
    output logic [5:0] amp,
    output logic       cath,
    output logic       anod,
    output logic       short_out
);

    // AMP must settle in the macro for 2 us (20 cycles at 10 MHz) before CATH
    localparam logic [7:0] MIN_LEAD = 8'd20;

    typedef enum logic [2:0] {
        IDLE, LOAD, CATHODIC, INTERPHASE, ANODIC, DEAD, SHORTING
    } state_t;

    state_t state, next_state;
    logic [9:0] count, next_count;
    logic       count_done;

    // configuration captured at start
    logic [5:0] amp_code;
    logic [9:0] cath_cycles, anod_cycles, short_cycles;
    logic [7:0] gap_cycles, dead_cycles;

    logic [7:0] lead_cycles;
    assign lead_cycles = (lead < MIN_LEAD) ? MIN_LEAD : lead;

    assign count_done = (count == 10'd0);

    // next state
    always_comb begin
        next_state = state;
        next_count = count - 10'd1;

        case (state)
            IDLE: begin
                next_count = 10'd0;
                if (start) begin
                    next_state = LOAD;
                    next_count = {2'b00, lead_cycles} - 10'd1;
                end
            end

            LOAD:
                if (count_done) begin
                    next_state = CATHODIC;
                    next_count = (cath_cycles == 10'd0) ? 10'd0 : cath_cycles - 10'd1;
                end

            CATHODIC:
                if (count_done) begin
                    if (gap_cycles != 8'd0) begin
                        next_state = INTERPHASE;
                        next_count = {2'b00, gap_cycles} - 10'd1;
                    end else begin
                        next_state = ANODIC;
                        next_count = (anod_cycles == 10'd0) ? 10'd0 : anod_cycles - 10'd1;
                    end
                end

            INTERPHASE:
                if (count_done) begin
                    next_state = ANODIC;
                    next_count = (anod_cycles == 10'd0) ? 10'd0 : anod_cycles - 10'd1;
                end

            ANODIC:
                if (count_done) begin
                    if (dead_cycles != 8'd0) begin
                        next_state = DEAD;
                        next_count = {2'b00, dead_cycles} - 10'd1;
                    end else if (short_cycles != 10'd0) begin
                        next_state = SHORTING;
                        next_count = short_cycles - 10'd1;
                    end else begin
                        next_state = IDLE;
                        next_count = 10'd0;
                    end
                end

            DEAD:
                if (count_done) begin
                    if (short_cycles != 10'd0) begin
                        next_state = SHORTING;
                        next_count = short_cycles - 10'd1;
                    end else begin
                        next_state = IDLE;
                        next_count = 10'd0;
                    end
                end

            SHORTING:
                if (count_done) begin
                    next_state = IDLE;
                    next_count = 10'd0;
                end

            default: begin
                next_state = IDLE;
                next_count = 10'd0;
            end
        endcase
    end

    // state and configuration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= 10'd0;
            amp_code     <= 6'd0;
            cath_cycles  <= 10'd0;
            gap_cycles   <= 8'd0;
            anod_cycles  <= 10'd0;
            dead_cycles  <= 8'd0;
            short_cycles <= 10'd0;
        end else begin
            state <= next_state;
            count <= next_count;

            if (state == IDLE && start) begin
                amp_code     <= amplitude;
                cath_cycles  <= cath_width;
                gap_cycles   <= gap_width;
                anod_cycles  <= anod_width;
                dead_cycles  <= dead_width;
                short_cycles <= short_width;
            end
        end
    end

    // registered outputs, decoded from the next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            amp       <= 6'd0;
            cath      <= 1'b0;
            anod      <= 1'b0;
            short_out <= 1'b0;
        end else begin
            busy      <= (next_state != IDLE);
            cath      <= (next_state == CATHODIC);
            anod      <= (next_state == ANODIC);
            short_out <= (next_state == SHORTING);

            case (next_state)
                LOAD, CATHODIC, INTERPHASE, ANODIC:
                    amp <= (state == IDLE) ? amplitude : amp_code;
                default:
                    amp <= 6'd0;
            endcase
        end
    end

endmodule
