`timescale 1ns/1ps

// qtune: the sequencer of qbpf's start-up tuning loop. On a rising start it checks the tone and the
// comparator, then finds the bank code, the tank's own peak on the offset word and the Q code by
// successive approximation, each decision comparing two detector readings (stored on smp, decided on
// lat) taken after tone_ready and a settling count. Every Q trial is first checked for oscillation
// with the tone off, and the peak and Q's last bits are found again at the final codes; on failure
// err rises with the reset codes, and after done or err the clock stops until start toggles.
module qtune #(
    parameter int SETTLE_Q30  = 6,     // 5 time constants of tank and det at Q 30
    parameter int SETTLE_Q80  = 8,     // the tank's own time constant is 2.7 times longer
    parameter int RING_WAIT   = 16,    // a limit cycle of a few 100 mV falls below the tone's level
    parameter int READY_DELAY = 2,     // tone_ready is ignored this long after a new request
    parameter int READY_WAIT  = 1024,  // 25.6 us, five retunes of the synthesizer
    parameter int TONE_CHECKS = 6,     // both comparator senses 3 times; no tone passes with 1/64
    parameter int HALF_STEP   = 23,    // half a bank step near f_t, 0.25 MHz units
    parameter int EXTEND      = 4,     // codes followed past the last two bits' block
    parameter int VOTES       = 1      // decisions for each of Q's last two bits, odd
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       tone_ready,
    input  logic       cmp,
    output logic [4:0] fc,
    output logic [6:0] qc,
    output logic       cal_c,
    output logic       cal_e,
    output logic       det_en,
    output logic       smp,
    output logic       lat,
    output logic [1:0] tone,
    output logic [5:0] offset,
    output logic       done,
    output logic       err
);

    // tone requests and unit settings
    localparam logic [1:0] NONE = 2'd0, CENTRE = 2'd1, LOW = 2'd2, HIGH = 2'd3;
    localparam logic [1:0] OFF = 2'd0, UNITS_12 = 2'd1, UNITS_17 = 2'd2;

    localparam logic [4:0] FC_RESET = 5'd16;
    localparam int         WAIT_BITS = $clog2(READY_WAIT + RING_WAIT + SETTLE_Q80 + 2);

    typedef enum logic [3:0] {
        S_IDLE, S_CHECK, S_BANK, S_PEAK, S_Q_OSC, S_Q_DECIDE, S_DONE, S_ERR
    } step_t;

    typedef enum logic [2:0] {
        E_IDLE, E_READY, E_SETTLE, E_HOLD, E_LAT, E_READ, E_DONE
    } measure_t;

    // which peak search is running
    typedef enum logic [1:0] {P_LOW, P_HIGH, P_AGAIN, P_NEIGHBOUR} peak_t;

    // Q's last bits followed past their block
    typedef enum logic [1:0] {EXTEND_NONE, EXTEND_UP, EXTEND_DOWN} extend_t;

    step_t    step;
    measure_t measure;
    peak_t    peak;
    extend_t  extend;
    logic [2:0] extend_left;

    logic       start_q, mode_q;
    logic       gclk, clock_on, busy;

    // one decision: result = det(y) > det(x)
    logic [1:0] x_tone, x_units, y_tone, y_units;
    logic       keep_setting, swapped, second, ring, at_reset;
    logic [6:0] qc_trial;
    logic [1:0] last_tone, last_units;
    logic       result, fail;
    logic [WAIT_BITS-1:0] count;
    logic [1:0] ignore;

    // searches
    logic [4:0] fc_acc, fc_other;
    logic [5:0] u_acc, u_trial, u_other;
    logic       low_out;
    logic [6:0] qc_acc;
    logic [2:0] bit_index;
    logic       last_bits;
    logic [2:0] check_count;
    logic [3:0] votes, ayes;

    // clock gate: the latch is open while clk is low
    logic gate;
    assign clock_on = busy | (start ^ start_q);
    always_latch begin
        if (!clk) gate = clock_on;
    end
    assign gclk = clk & gate;

    assign busy = (step != S_IDLE);

    function automatic logic [5:0] word(input logic [5:0] u);
        return u ^ 6'b100000;    // offset word e = u - 32, two's complement
    endfunction

    // distance of a found peak from f_t in 0.25 MHz: the peak lies in [e, e + 0.5 MHz)
    function automatic logic [6:0] distance(input logic [5:0] u);
        logic signed [7:0] p;
        p = 8'sd2 * $signed({2'b00, u}) - 8'sd63;
        return p[7] ? 7'(-p) : 7'(p);
    endfunction

    function automatic logic outside(input logic [5:0] u);
        return u == 6'd0 || u == 6'd63;
    endfunction

    function automatic logic above(input logic [5:0] u);
        return u >= 6'd32;
    endfunction

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            step <= S_IDLE;
            measure <= E_IDLE;
            peak <= P_LOW;
            extend <= EXTEND_NONE;
            extend_left <= 3'd0;
            start_q <= 1'b0;
            mode_q <= 1'b0;
            fc <= FC_RESET;
            qc <= 7'd0;
            offset <= 6'd0;
            tone <= NONE;
            cal_c <= 1'b0;
            cal_e <= 1'b0;
            det_en <= 1'b0;
            smp <= 1'b0;
            lat <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
            x_tone <= NONE;
            x_units <= OFF;
            y_tone <= NONE;
            y_units <= OFF;
            keep_setting <= 1'b0;
            at_reset <= 1'b0;
            qc_trial <= 7'd0;
            swapped <= 1'b0;
            second <= 1'b0;
            ring <= 1'b0;
            last_tone <= NONE;
            last_units <= OFF;
            result <= 1'b0;
            fail <= 1'b0;
            count <= '0;
            ignore <= 2'd0;
            fc_acc <= 5'd0;
            fc_other <= 5'd0;
            u_acc <= 6'd0;
            u_trial <= 6'd0;
            u_other <= 6'd0;
            low_out <= 1'b0;
            qc_acc <= 7'd0;
            bit_index <= 3'd0;
            last_bits <= 1'b0;
            check_count <= 3'd0;
            votes <= 4'd0;
            ayes <= 4'd0;
        end else begin
            start_q <= start;

            // measurement: wait for the synthesizer, settle, then sample (smp) or strobe (lat)
            case (measure)
                E_READY: begin
                    if (!cal_c || (ignore == 0 && tone_ready)) begin
                        count <= settle_count(keep_setting && !second && tone == last_tone
                                              && {cal_e, cal_c & !cal_e} == last_units);
                        smp <= !second;
                        measure <= E_SETTLE;
                    end else if (count >= WAIT_BITS'(READY_WAIT)) begin
                        fail <= 1'b1;
                        measure <= E_DONE;
                    end else begin
                        count <= count + 1'b1;
                        if (ignore != 0) ignore <= ignore - 2'd1;
                    end
                end
                E_SETTLE: begin
                    if (count > 1) begin
                        count <= count - 1'b1;
                    end else if (!second) begin
                        smp <= 1'b0;
                        measure <= E_HOLD;
                    end else begin
                        lat <= 1'b1;
                        measure <= E_LAT;
                    end
                end
                // the sample is held before the tank's setting moves
                E_HOLD: begin
                    second <= 1'b1;
                    ring <= 1'b0;
                    if (at_reset) begin
                        qc_trial <= qc;
                        qc <= 7'd0;
                    end
                    if (swapped) apply(x_tone, x_units, y_tone, offset);
                    else apply(y_tone, y_units, x_tone, offset);
                end
                E_LAT: begin
                    lat <= 1'b0;
                    measure <= E_READ;
                end
                E_READ: begin
                    result <= swapped ? !cmp : cmp;
                    if (at_reset) qc <= qc_trial;
                    last_tone <= tone;
                    last_units <= {cal_e, cal_c & !cal_e};
                    measure <= E_DONE;
                end
                default: ;
            endcase

            // sequence: acts on each finished decision
            case (step)
                S_IDLE: begin
                    if (start && !start_q) begin
                        mode_q <= mode;
                        fc <= FC_RESET;
                        qc <= 7'd0;
                        done <= 1'b0;
                        err <= 1'b0;
                        det_en <= 1'b1;
                        ring <= 1'b0;
                        check_count <= 3'd0;
                        step <= S_CHECK;
                        decide(NONE, OFF, CENTRE, UNITS_12, 1'b0, 1'b0, 6'd0, 1'b0);
                    end
                end

                // the tone and both senses of the comparator: the centre reads above no tone
                S_CHECK: if (measure == E_DONE) begin
                    if (fail || !result) begin
                        step <= S_ERR;
                    end else if (check_count == 3'(TONE_CHECKS - 1)) begin
                        fc_acc <= 5'd0;
                        fc <= 5'd16;
                        bit_index <= 3'd4;
                        step <= S_BANK;
                        decide(LOW, UNITS_17, HIGH, UNITS_17, 1'b0, 1'b0, offset, 1'b0);
                    end else begin
                        check_count <= check_count + 3'd1;
                        decide(NONE, OFF, CENTRE, UNITS_12, !check_count[0], 1'b0, offset, 1'b0);
                    end
                end

                // bank: the high edge reads larger while f0 lies above f_t, so more capacitance
                S_BANK: if (measure == E_DONE) begin
                    if (fail) begin
                        step <= S_ERR;
                    end else if (bit_index == 0) begin
                        if (kept_fc() == 5'd31) begin
                            step <= S_ERR;
                        end else begin
                            peak <= P_LOW;
                            start_peak(kept_fc());
                        end
                    end else begin
                        fc_acc <= kept_fc();
                        fc <= kept_fc() | (5'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        decide(LOW, UNITS_17, HIGH, UNITS_17, 1'b0, 1'b0, offset, 1'b0);
                    end
                end

                // peak: the same balance on the offset word at one bank code
                S_PEAK: if (measure == E_DONE) begin
                    if (fail) begin
                        step <= S_ERR;
                    end else if (bit_index == 0) begin
                        // a peak past the offset word's range only loses to the other code
                        if (outside(kept_u()) && (peak == P_AGAIN || (peak == P_HIGH && low_out))) step <= S_ERR;
                        else peak_found(kept_u());
                    end else begin
                        u_acc <= kept_u();
                        u_trial <= kept_u() | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        decide(LOW, UNITS_17, HIGH, UNITS_17, 1'b0, 1'b0,
                               word(kept_u() | (6'd1 << (bit_index - 3'd1))), 1'b0);
                    end
                end

                // Q trial, first half: the trial code without tone must read below the centre at
                // the reset code; a limit cycle reads large with or without the tone, so the
                // reference is taken where the tank is always stable
                S_Q_OSC: if (measure == E_DONE) begin
                    if (fail) begin
                        step <= S_ERR;
                    end else if (!result) begin
                        ring <= 1'b1;
                        next_q_bit(qc_acc);
                    end else begin
                        votes <= 4'd0;
                        ayes <= 4'd0;
                        step <= S_Q_DECIDE;
                        decide(CENTRE, UNITS_12, HIGH, UNITS_17, 1'b0, 1'b0, offset, 1'b0);
                    end
                end

                // Q trial, second half: the edge at 17 units above the centre at 12 means Q below Q_aim
                S_Q_DECIDE: if (measure == E_DONE) begin
                    if (fail) begin
                        step <= S_ERR;
                    end else if (last_bits && votes != 4'(VOTES - 1)) begin
                        votes <= votes + 4'd1;
                        ayes <= ayes + {3'd0, result};
                        decide(CENTRE, UNITS_12, HIGH, UNITS_17, 1'b0, 1'b1, offset, 1'b0);
                    end else if (last_bits ? (ayes + {3'd0, result}) > 4'(VOTES / 2) : result) begin
                        next_q_bit(qc);
                    end else begin
                        next_q_bit(qc_acc);
                    end
                end

                S_DONE: begin
                    done <= 1'b1;
                    finish();
                end

                S_ERR: begin
                    done <= 1'b1;
                    err <= 1'b1;
                    fc <= FC_RESET;
                    qc <= 7'd0;
                    offset <= 6'd0;
                    finish();
                end

                default: step <= S_ERR;
            endcase
        end
    end

    function automatic logic [4:0] kept_fc();
        return result ? fc : fc_acc;
    endfunction

    function automatic logic [5:0] kept_u();
        return result ? u_trial : u_acc;
    endfunction

    function automatic logic [WAIT_BITS-1:0] settle_count(input logic unchanged);
        if (unchanged) return WAIT_BITS'(1);
        return WAIT_BITS'(mode_q ? SETTLE_Q80 : SETTLE_Q30) + (ring ? WAIT_BITS'(RING_WAIT) : '0);
    endfunction

    // drive one setting; with the units off the synthesizer already tunes to the other's tone
    task automatic apply(input logic [1:0] setting_tone, input logic [1:0] units,
                         input logic [1:0] other_tone, input logic [5:0] e);
        logic [1:0] asked;
        asked = (units == OFF) ? other_tone : setting_tone;
        ignore <= (asked != tone || e != offset) ? 2'(READY_DELAY) : ignore;
        tone <= asked;
        offset <= e;
        cal_c <= (units != OFF);
        cal_e <= (units == UNITS_17);
        count <= '0;
        measure <= E_READY;
    endtask

    // one decision, result = det(y) > det(x): x first unless the synthesizer already sits at
    // y's tone and offset (the order then swaps and so does the comparator's sense), or forced
    task automatic decide(input logic [1:0] xt, input logic [1:0] xu, input logic [1:0] yt,
                          input logic [1:0] yu, input logic force_swap, input logic keep,
                          input logic [5:0] e, input logic reference);
        logic swap;
        swap = force_swap || (xu != OFF && e == offset && tone == yt && tone != xt);
        x_tone <= xt;
        x_units <= xu;
        y_tone <= yt;
        y_units <= yu;
        swapped <= swap;
        second <= 1'b0;
        keep_setting <= keep;
        at_reset <= reference;
        fail <= 1'b0;
        if (swap) apply(yt, yu, xt, e);
        else apply(xt, xu, yt, e);
    endtask

    task automatic start_peak(input logic [4:0] code);
        fc <= code;
        u_acc <= 6'd0;
        u_trial <= 6'd32;
        bit_index <= 3'd5;
        step <= S_PEAK;
        decide(LOW, UNITS_17, HIGH, UNITS_17, 1'b0, 1'b0, word(6'd32), 1'b0);
    endtask

    // Q from the top bit, or its last two bits again from the code found
    task automatic start_q_search(input logic last, input logic [5:0] e);
        logic [6:0] base;
        base = last ? (qc & 7'b1111100) : 7'd0;
        last_bits <= last;
        extend <= EXTEND_NONE;
        qc_acc <= base;
        qc <= base | (last ? 7'd2 : 7'd64);
        bit_index <= last ? 3'd1 : 3'd6;
        step <= S_Q_OSC;
        decide(NONE, OFF, CENTRE, UNITS_12, 1'b0, 1'b0, e, 1'b1);
    endtask

    task automatic peak_found(input logic [5:0] u);
        case (peak)
            P_LOW: begin
                u_other <= u;
                low_out <= outside(u);
                fc_other <= fc;
                peak <= P_HIGH;
                start_peak(fc + 5'd1);
            end
            P_HIGH, P_NEIGHBOUR: begin
                // never an amplitude across two codes: the nearer peak wins
                if (outside(u) || (!low_out && distance(u_other) <= distance(u))) begin
                    fc <= fc_other;
                    start_q_search(peak == P_NEIGHBOUR, word(u_other));
                end else begin
                    start_q_search(peak == P_NEIGHBOUR, word(u));
                end
            end
            P_AGAIN: begin
                if (distance(u) > 7'(HALF_STEP) && (above(u) ? fc != 5'd31 : fc != 5'd0)) begin
                    u_other <= u;
                    low_out <= 1'b0;
                    fc_other <= fc;
                    peak <= P_NEIGHBOUR;
                    start_peak(above(u) ? fc + 5'd1 : fc - 5'd1);
                end else begin
                    start_q_search(1'b1, word(u));
                end
            end
        endcase
    endtask

    task automatic next_q_bit(input logic [6:0] kept);
        if (bit_index != 0) begin
            qc_acc <= kept;
            qc <= kept | (7'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
            q_trial();
        end else if (!last_bits) begin
            qc <= kept;
            if (kept == 7'd0) begin
                step <= S_ERR;
            end else begin
                peak <= P_AGAIN;
                start_peak(fc);
            end
        end else begin
            // the last two bits ran into their block's edge: the balance lies past it, where the
            // upper bits were decided with the tones off the moved peak, so follow it code by code
            case (extend)
                EXTEND_NONE: begin
                    if (kept[1:0] == 2'b11 && kept != 7'd127) begin
                        extend <= EXTEND_UP;
                        extend_left <= 3'(EXTEND - 1);
                        qc_acc <= kept;
                        qc <= kept + 7'd1;
                        q_trial();
                    end else if (kept[1:0] == 2'b00 && kept != 7'd0) begin
                        extend <= EXTEND_DOWN;
                        extend_left <= 3'(EXTEND - 1);
                        qc_acc <= kept - 7'd1;
                        qc <= kept;
                        q_trial();
                    end else begin
                        qc <= kept;
                        step <= S_DONE;
                    end
                end
                EXTEND_UP: begin
                    if (kept == qc && extend_left != 0 && qc != 7'd127) begin
                        extend_left <= extend_left - 3'd1;
                        qc_acc <= qc;
                        qc <= qc + 7'd1;
                        q_trial();
                    end else begin
                        qc <= kept;
                        step <= S_DONE;
                    end
                end
                default: begin
                    if (kept == qc) begin
                        step <= S_DONE;
                    end else if (extend_left != 0 && qc_acc != 7'd0) begin
                        extend_left <= extend_left - 3'd1;
                        qc <= qc_acc;
                        qc_acc <= qc_acc - 7'd1;
                        q_trial();
                    end else begin
                        qc <= qc_acc;
                        step <= S_DONE;
                    end
                end
            endcase
        end
    endtask

    // one Q trial at the code on qc: first the check for oscillation
    task automatic q_trial();
        step <= S_Q_OSC;
        decide(NONE, OFF, CENTRE, UNITS_12, 1'b0, 1'b0, offset, 1'b1);
    endtask

    task automatic finish();
        tone <= NONE;
        cal_c <= 1'b0;
        cal_e <= 1'b0;
        det_en <= 1'b0;
        smp <= 1'b0;
        lat <= 1'b0;
        measure <= E_IDLE;
        step <= S_IDLE;
    endtask

endmodule
