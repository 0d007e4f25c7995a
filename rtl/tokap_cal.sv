`timescale 1ns/1ps

// Tokap calibration search

module tokap_cal #(
    parameter int START_CYCLES = 8,
    parameter int HOLD_CYCLES = 5,
    parameter int SETTLE_CYCLES = 7,
    parameter int AZ_CYCLES = 8,
    parameter int RECONNECT_CYCLES = 1,
    parameter int RAMP_CYCLES = 52,
    parameter int STOP_CYCLES = 2,
    parameter int STROBE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       hold,
    output logic       rst,
    output logic       az,
    output logic       steer,
    output logic       strobe,
    output logic       iso,
    output logic       done
);

    typedef enum logic [3:0] {
        IDLE,
        START,
        HOLD,
        SETTLE,
        AUTOZERO,
        RECONNECT,
        RAMP,
        STOP,
        STROBE,
        DONE
    } step_t;

    function automatic int longest_step();
        int cycles;
        cycles = START_CYCLES;
        if (HOLD_CYCLES > cycles) cycles = HOLD_CYCLES;
        if (SETTLE_CYCLES > cycles) cycles = SETTLE_CYCLES;
        if (AZ_CYCLES > cycles) cycles = AZ_CYCLES;
        if (RECONNECT_CYCLES > cycles) cycles = RECONNECT_CYCLES;
        if (RAMP_CYCLES > cycles) cycles = RAMP_CYCLES;
        if (STOP_CYCLES > cycles) cycles = STOP_CYCLES;
        if (STROBE_CYCLES > cycles) cycles = STROBE_CYCLES;
        return cycles;
    endfunction

    localparam int COUNT_WIDTH = $clog2(longest_step() + 1);

    step_t step, step_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [4:0] trial_bit, trial_bit_next;
    logic [4:0] trim_next;
    logic [1:0] sync;
    logic released;
    logic last_trial;
    logic clear_n;

    // Clear on en low as well as on rst_n. The analog blocks lose power the
    // moment en falls, and a trial run through such a gap would be misjudged.
    assign clear_n = rst_n & en;

    // Synchronise the release
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];
    assign last_trial = trial_bit[0];

    // Look up step lengths
    function automatic logic [COUNT_WIDTH-1:0] last_count(input step_t which);
        int cycles;
        case (which)
            START: cycles = START_CYCLES;
            HOLD: cycles = HOLD_CYCLES;
            SETTLE: cycles = SETTLE_CYCLES;
            AUTOZERO: cycles = AZ_CYCLES;
            RECONNECT: cycles = RECONNECT_CYCLES;
            RAMP: cycles = RAMP_CYCLES;
            STOP: cycles = STOP_CYCLES;
            STROBE: cycles = STROBE_CYCLES;
            default: cycles = 1;
        endcase
        return COUNT_WIDTH'(cycles - 1);
    endfunction

    // Advance the search
    always_comb begin
        step_next = step;
        count_next = count;
        trial_bit_next = trial_bit;
        trim_next = trim;

        case (step)
            IDLE: begin
                if (released) begin
                    step_next = START;
                    count_next = last_count(START);
                end
            end

            DONE: ;

            default: begin
                if (count != '0) begin
                    count_next = count - 1'b1;
                end else begin
                    case (step)
                        START: begin
                            step_next = HOLD;
                            trial_bit_next = 5'b10000;
                            trim_next = 5'b10000;
                        end
                        HOLD: step_next = SETTLE;
                        SETTLE: step_next = AUTOZERO;
                        AUTOZERO: step_next = RECONNECT;
                        RECONNECT: step_next = RAMP;
                        RAMP: step_next = STOP;
                        STOP: step_next = STROBE;
                        STROBE: begin
                            if (!cmp) trim_next = trim & ~trial_bit;
                            trial_bit_next = trial_bit >> 1;
                            trim_next = trim_next | trial_bit_next;
                            if (last_trial) step_next = DONE;
                            else step_next = HOLD;
                        end
                        default: step_next = IDLE;
                    endcase
                    count_next = last_count(step_next);
                end
            end
        endcase
    end

    // Register state and outputs
    // Every output is decoded from the next state into its own flip-flop,
    // because a decode glitch on rst, steer or strobe would spoil a trial.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            step <= IDLE;
            count <= '0;
            trial_bit <= '0;
            trim <= '0;
            cal <= 1'b0;
            hold <= 1'b0;
            rst <= 1'b0;
            az <= 1'b0;
            steer <= 1'b0;
            strobe <= 1'b0;
            iso <= 1'b1;
            done <= 1'b0;
        end else begin
            step <= step_next;
            count <= count_next;
            trial_bit <= trial_bit_next;
            trim <= trim_next;
            cal <= step_next != IDLE && step_next != DONE;
            hold <= step_next == START || step_next == HOLD;
            rst <= step_next == START || step_next == HOLD || step_next == SETTLE
                || step_next == AUTOZERO || step_next == RECONNECT;
            az <= step_next == AUTOZERO;
            steer <= step_next == RAMP;
            strobe <= step_next == STROBE;
            iso <= step_next != DONE;
            done <= step_next == DONE;
        end
    end

endmodule
