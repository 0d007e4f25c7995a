`timescale 1ns/1ps

// Tokap calibration search

module tokap_cal #(
    parameter int START_CYCLES = 8,
    parameter int HOLD_CYCLES = 3,
    parameter int SETTLE_CYCLES = 5,
    parameter int AZ_CYCLES = 8,
    parameter int RECONNECT_CYCLES = 1,
    parameter int RAMP_CYCLES = 52,
    parameter int STOP_CYCLES = 2,
    parameter int STROBE_CYCLES = 1,
    parameter int CLEAR_CYCLES = 1,
    parameter int OPEN_CYCLES = 1,
    parameter int JUDGE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       cmpx,
    output logic [4:0] trim,
    output logic [5:0] ofs,
    output logic       ofs_half,
    output logic       cal,
    output logic       copy,
    output logic       hold,
    output logic       rst,
    output logic       az,
    output logic       steer,
    output logic       strobe,
    output logic       clearx,
    output logic       strobex,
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
        CLEAR,
        OPEN,
        JUDGE,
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
        if (CLEAR_CYCLES > cycles) cycles = CLEAR_CYCLES;
        if (OPEN_CYCLES > cycles) cycles = OPEN_CYCLES;
        if (JUDGE_CYCLES > cycles) cycles = JUDGE_CYCLES;
        return cycles;
    endfunction

    localparam int COUNT_WIDTH = $clog2(longest_step() + 1);

    step_t step, step_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [4:0] trial_bit, trial_bit_next;
    logic [4:0] trim_next;
    logic [5:0] ofs_next;
    logic [5:0] ofs_bit, ofs_bit_next;
    logic rising, rising_next;
    logic [1:0] sync;
    logic released;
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
            CLEAR: cycles = CLEAR_CYCLES;
            OPEN: cycles = OPEN_CYCLES;
            JUDGE: cycles = JUDGE_CYCLES;
            default: cycles = 1;
        endcase
        return COUNT_WIDTH'(cycles - 1);
    endfunction

    // Correct C2 from the code found
    // The search trims Ctot, so the MIM corner that C2 shares with C moves Ceq
    // the other way, and the code found measures that corner. The code kept is
    // the code found raised by one up to C2_RAISE_LAST and lowered by one from
    // C2_LOWER_FIRST, the edges at which the model's trim maps at tt, ss_cold
    // and ff_hot put the next code nearer 420 pF. The two lines below are
    // written by rtl/tokap_cal_table.py (--runs with the model bench's runs),
    // which also writes the testbench's copy, so rerun it instead of editing them.
    // begin C2 table
    localparam int C2_RAISE_LAST = 6;
    localparam int C2_LOWER_FIRST = 18;
    // end C2 table

    function automatic logic [4:0] kept_code(input logic [4:0] found);
        logic raise, lower;
        raise = int'(found) <= C2_RAISE_LAST;
        lower = int'(found) >= C2_LOWER_FIRST;
        return found + {{4{lower}}, raise | lower};
    endfunction

    // Advance the search
    // The last strobe loads the kept code in the edge that decides bit 0, so the
    // offset search runs at the kept code and the table adds no cycle.
    // vx stays open from t through the whole offset search, because charge
    // that vx gathered and then dumped into t would upset the core for longer
    // than a cycle. Each decision clears vx to vthr, lets the offset move it
    // for a cycle and judges it against vthr. ofs is sign and magnitude, and
    // ofs[5] high sources current into vx. The first decision, with the
    // correction off, finds the sign (rising is high when the offset lifts
    // vx). Each later one keeps its magnitude bit while vx still moves the
    // same way. ofs_half takes half a step off the correction while the
    // magnitude is judged, so the code found rounds the offset.
    always_comb begin
        step_next = step;
        count_next = count;
        trial_bit_next = trial_bit;
        trim_next = trim;
        ofs_bit_next = ofs_bit;
        ofs_next = ofs;
        rising_next = rising;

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
                            if (trial_bit[0]) begin
                                trim_next = kept_code(trim_next);
                                step_next = CLEAR;
                                ofs_bit_next = 6'b100000;
                                ofs_next = 6'b000000;
                            end else begin
                                step_next = HOLD;
                            end
                        end
                        CLEAR: step_next = OPEN;
                        OPEN: step_next = JUDGE;
                        JUDGE: begin
                            if (ofs_bit[5]) begin
                                rising_next = cmpx;
                                ofs_next = {~cmpx, 5'b10000};
                            end else begin
                                if (cmpx != rising) ofs_next = ofs & ~ofs_bit;
                                ofs_next = ofs_next | (ofs_bit >> 1);
                            end
                            ofs_bit_next = ofs_bit >> 1;
                            if (ofs_bit[0]) step_next = DONE;
                            else step_next = CLEAR;
                        end
                        default: step_next = IDLE;
                    endcase
                    count_next = last_count(step_next);
                end
            end
        endcase
    end

    function automatic logic searching(input step_t which);
        return which == CLEAR || which == OPEN || which == JUDGE;
    endfunction

    // Register state and outputs
    // Every output is decoded from the next state into its own flip-flop,
    // because a decode glitch on rst, steer or a strobe would spoil a trial.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            step <= IDLE;
            count <= '0;
            trial_bit <= '0;
            trim <= '0;
            ofs_bit <= '0;
            ofs <= '0;
            ofs_half <= 1'b0;
            rising <= 1'b0;
            cal <= 1'b0;
            copy <= 1'b0;
            hold <= 1'b0;
            rst <= 1'b0;
            az <= 1'b0;
            steer <= 1'b0;
            strobe <= 1'b0;
            clearx <= 1'b0;
            strobex <= 1'b0;
            iso <= 1'b1;
            done <= 1'b0;
        end else begin
            step <= step_next;
            count <= count_next;
            trial_bit <= trial_bit_next;
            trim <= trim_next;
            ofs_bit <= ofs_bit_next;
            ofs <= ofs_next;
            ofs_half <= searching(step_next) && !ofs_bit_next[5];
            rising <= rising_next;
            cal <= step_next != IDLE && step_next != DONE;
            copy <= step_next != IDLE && step_next != DONE && !searching(step_next);
            hold <= step_next == START || step_next == HOLD;
            rst <= step_next == START || step_next == HOLD || step_next == SETTLE
                || step_next == AUTOZERO || step_next == RECONNECT;
            az <= step_next == AUTOZERO || searching(step_next);
            steer <= step_next == RAMP;
            strobe <= step_next == STROBE;
            clearx <= step_next == CLEAR;
            strobex <= step_next == JUDGE;
            iso <= step_next != DONE;
            done <= step_next == DONE;
        end
    end

endmodule
