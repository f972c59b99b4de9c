`timescale 1ns/1ps

// qtune testbench: the sequencer against a behavioural qbpf, synthesizer, det and cmp
module qtune_tb;

    `include "filter_tables.svh"

    // channel and tank
    localparam real F_T_MHZ   = 2442.0;
    localparam real LP        = 5.0e-9;      // differential, the inductor's pi-model at f0
    localparam real PI        = 3.14159265358979;
    localparam real STEP_NS   = 1.0;

    // calibration units: 12 units at the centre of a Q 30.5 tank at tt swing 38 mV, a quarter
    // of the tank's amplitude at 1 dB compression (153 mV, levels record, tt)
    localparam real I_UNIT    = 1.35e-6;     // fundamental a unit
    localparam real A_LIMIT   = 0.30;        // limit cycle of an oscillating tank
    // tank noise, both quadratures: 150 uV rms at Q 30 (design review DR19, the worst of 93 to 152)
    localparam real NOISE_Q30 = 150.0e-6;

    // det: square law below A_KNEE, linear above, averaging over 25 ns
    localparam real DET_BASE  = 0.20;
    localparam real DET_GAIN  = 2.0;
    localparam real A_KNEE    = 0.020;
    localparam real TAU_DET   = 25.0;
    // det and cmp noise (det volts): with the tank's noise through det, 3 sigma of a decision
    // equals the det change for 1% of Q at the edge (0.34 mV at 38 mV), the architecture's budget
    localparam real DET_NOISE = 20.0e-6;     // a measurement, averaged like the tank's
    localparam real KTC_NOISE = 30.0e-6;     // a sample on the comparator's capacitor
    localparam real RESIDUAL  = 15.0e-6;     // offset left after cancellation, sigma a run

    // synthesizer: a retune of about 5 us scaled down 12 times (tau 60 ns, lock after D/100)
    localparam real TAU_SYNTH = 60.0;
    localparam int  LOCK_NS   = 100;

    localparam int  MAX_CLOCKS = 40000;      // a run's limit, 1 ms

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       mode = 1'b0;
    logic       tone_ready;
    logic       cmp;
    logic [4:0] fc;
    logic [6:0] qc;
    logic       cal_c, cal_e, det_en, smp, lat;
    logic [1:0] tone;
    logic [5:0] offset;
    logic       done, err;

    always #12.5 clk = ~clk;

    // +define+VOTES=3 tries a majority on Q's last bits
`ifdef VOTES
    qtune #(.VOTES(`VOTES)) dut (
`else
    qtune dut (
`endif
        .clk, .rst_n, .start, .mode, .tone_ready, .cmp,
        .fc, .qc, .cal_c, .cal_e, .det_en, .smp, .lat, .tone, .offset, .done, .err
    );

    // what a case breaks
    int  corner = 0;
    bit  no_tone = 0, no_ready = 0;
    int  stuck = -1;
    int  seed = 1;
    int  failures = 0;

    // --- the filter ------------------------------------------------------------------------

    function automatic real f0_mhz(int c, int b, int q);
        return 1.0 / $sqrt(bank_c[c][b] + pair_c[c][q]);
    endfunction

    function automatic real inverse_q(int c, int b, int q);
        return f0_mhz(c, b, q) * (bank_g[c][b] - pair_g[c][q]);
    endfunction

    function automatic real q_aim(bit m);
        return m ? q_aim_80 : q_aim_30;
    endfunction

    function automatic real edge_mhz(bit m);
        return F_T_MHZ / (2.0 * q_aim(m));
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // --- synthesizer ---------------------------------------------------------------------------

    real f_now = F_T_MHZ, f_goal = F_T_MHZ;
    bit  ready_int = 1'b0;
    int  locked_ns = 0;
    int  retunes = 0;

    function automatic real goal_of(logic [1:0] t, logic [5:0] e, bit m);
        real f;
        f = F_T_MHZ + 0.5 * $signed(e);
        if (t == 2'd2) f = f - edge_mhz(m);
        if (t == 2'd3) f = f + edge_mhz(m);
        return f;
    endfunction

    assign tone_ready = ready_int && !no_ready;

    // --- tank, det, cmp ----------------------------------------------------------------------

    real amp = 0.0, noise_i = 0.0, noise_q = 0.0, det_noise = 0.0, det_v = DET_BASE;
    real stored = 0.0, residual = 0.0;
    logic cmp_int = 1'b0;

    function automatic real law(real a);
        return DET_BASE + DET_GAIN * ($sqrt(a * a + A_KNEE * A_KNEE) - A_KNEE);
    endfunction

    function automatic real drive(bit m);
        real units;
        if (tone == 2'd0 || no_tone) return 0.0;
        units = (cal_c ? 12.0 : 0.0) + (cal_e ? 5.0 : 0.0);
        return units * I_UNIT * (m ? 30.0 / 80.0 : 1.0);
    endfunction

    always #(STEP_NS) begin : analog
        real f0, g, q, z, target, tau, a, rms, d, level;
        // synthesizer: a new tone or offset word is a retune
        if (tone != 2'd0 && goal_of(tone, offset, mode) != f_goal) begin
            f_goal = goal_of(tone, offset, mode);
            retunes++;
            ready_int = 1'b0;
            locked_ns = 0;
        end
        f_now = f_goal + (f_now - f_goal) * $exp(-STEP_NS / TAU_SYNTH);
        if ((f_now - f_goal < 0 ? f_goal - f_now : f_now - f_goal) < edge_mhz(mode) / 100.0) begin
            locked_ns++;
            if (locked_ns >= LOCK_NS) ready_int = 1'b1;
        end else begin
            locked_ns = 0;
        end

        // tank envelope: towards the tone's response, or growing to the limit cycle
        f0 = f0_mhz(corner, fc, qc);
        g = inverse_q(corner, fc, qc);
        q = 1.0 / (g > 0 ? g : -g);
        d = f_now / f0 - f0 / f_now;
        z = q * 2.0 * PI * f0 * 1.0e6 * LP / $sqrt(1.0 + q * q * d * d);
        target = drive(mode) * z;
        tau = q / (PI * f0 * 1.0e-3);
        if (g > 0) begin
            target = target / $sqrt(1.0 + (target / A_LIMIT) * (target / A_LIMIT));
            amp = target + (amp - target) * $exp(-STEP_NS / tau);
        end else begin
            amp = amp + (STEP_NS / tau) * (amp * (1.0 - (amp / A_LIMIT) * (amp / A_LIMIT)) + target);
            if (amp < NOISE_Q30) amp = NOISE_Q30;
        end
        if (q > 120.0) q = 120.0;

        // the tank's noise in both quadratures, band-limited by the tank
        rms = NOISE_Q30 * $sqrt(q / 30.0) / $sqrt(2.0);
        a = $exp(-STEP_NS * PI * f0 * 1.0e-3 / q);
        noise_i = a * noise_i + rms * $sqrt(1.0 - a * a) * gauss();
        noise_q = a * noise_q + rms * $sqrt(1.0 - a * a) * gauss();

        // det
        a = $exp(-STEP_NS / TAU_DET);
        det_noise = a * det_noise + DET_NOISE * $sqrt(1.0 - a * a) * gauss();
        level = law($sqrt((amp + noise_i) * (amp + noise_i) + noise_q * noise_q));
        det_v = det_en ? level + (det_v - level) * a : 0.0;
    end

    always @(negedge smp) stored = det_v + det_noise + KTC_NOISE * gauss();

    always @(posedge lat) #5 cmp_int = (det_v + det_noise + KTC_NOISE * gauss() + residual) > stored;

    assign cmp = (stuck == 0) ? 1'b0 : (stuck == 1) ? 1'b1 : cmp_int;

    // --- protocol monitor: each measurement with a tone reads a settled synthesizer ----------

    int moving = 0;

    task automatic settled_at(string what);
        real off;
        off = f_now - f_goal;
        if (cal_c && (!det_en || (off < 0 ? -off : off) > edge_mhz(mode) / 100.0)) begin
            moving++;
            if (moving <= 3)
                $display("  %s at %0t ns with the tone %0.3f MHz from its goal, det_en %b", what, $time, off, det_en);
        end
    endtask

    // +trace prints every measurement
    bit trace = 0;
    initial trace = $test$plusargs("trace");
    always @(negedge smp) if (trace)
        $display("  %0t smp fc %0d qc %0d tone %0d e %0d units %b%b det %0.5f f %0.2f goal %0.2f ready %b amp %0.4f",
                 $time / 1000, fc, qc, tone, $signed(offset), cal_c, cal_e, det_v, f_now, f_goal, tone_ready, amp);
    always @(posedge lat) if (trace)
        $display("  %0t lat fc %0d qc %0d tone %0d e %0d units %b%b det %0.5f f %0.2f goal %0.2f ready %b amp %0.4f",
                 $time / 1000, fc, qc, tone, $signed(offset), cal_c, cal_e, det_v, f_now, f_goal, tone_ready, amp);
    always @(posedge clk) if (trace && dut.measure == dut.E_DONE && dut.step != dut.S_IDLE)
        $display("  %0t decided step %0d result %b fail %b fc %0d qc %0d qc_acc %0d bit %0d u %0d/%0d",
                 $time, dut.step, dut.result, dut.fail, fc, qc, dut.qc_acc, dut.bit_index, dut.u_trial, dut.u_acc);
    always @(negedge smp) settled_at("smp");
    always @(posedge lat) settled_at("lat");

    // --- counts --------------------------------------------------------------------------------

    int clocks = 0, waiting = 0;
    bit start_seen = 0;
    always @(posedge clk) if (!done && start_seen) begin
        clocks++;
        if (cal_c && !tone_ready) waiting++;
    end

    // --- runs ------------------------------------------------------------------------------

    // +seed=N moves every case's seed, for a spread over runs
    int seed_shift = 0;
    initial if (!$value$plusargs("seed=%d", seed_shift)) seed_shift = 0;

    task automatic clear_case(int c, bit m, int s);
        corner = c;
        mode = m;
        seed = s + 1000 * seed_shift;
        residual = RESIDUAL * gauss();
        no_tone = 0;
        no_ready = 0;
        stuck = -1;
        retunes = 0;
        clocks = 0;
        waiting = 0;
        moving = 0;
        amp = 0.0;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        start_seen = 1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    // wait for done within the limit; returns 1 when it came
    task automatic wait_done(output bit came);
        int n;
        came = 0;
        for (n = 0; n < MAX_CLOCKS; n++) begin
            @(posedge clk);
            if (done) begin
                came = 1;
                break;
            end
        end
        start_seen = 0;
    endtask

    task automatic fail(string name, string why);
        failures++;
        $display("case %s: FAIL %s", name, why);
    endtask

    function automatic string corner_mode(int c, bit m);
        return $sformatf("%s q%0d", corner_name[c], m ? 80 : 30);
    endfunction

    // a clean run lands Q in the mode's window and f0 within 15 MHz
    real landed_q [0:3][0:1];
    real landed_f0 [0:3][0:1];
    int  landed_retunes [0:3][0:1];
    int  landed_clocks [0:3][0:1];
    int  landed_measure [0:3][0:1];

    task automatic check_landing(string name, int c, bit m, bit record, output bit good);
        bit came;
        real q, f, low, high;
        wait_done(came);
        good = 0;
        if (!came) begin
            fail(name, "no done");
            return;
        end
        q = 1.0 / inverse_q(c, fc, qc);
        f = f0_mhz(c, fc, qc);
        low = m ? 68.0 : 27.0;
        high = m ? 92.0 : 33.0;
        if (err) fail(name, "err");
        else if (inverse_q(c, fc, qc) <= 0 || q < low || q > high)
            fail(name, $sformatf("Q %0.2f at fc %0d qc %0d outside %0.0f to %0.0f", q, fc, qc, low, high));
        else if ((f - F_T_MHZ < 0 ? F_T_MHZ - f : f - F_T_MHZ) > 15.0)
            fail(name, $sformatf("f0 %0.1f MHz", f));
        else if (tone != 2'd0 || cal_c || cal_e || det_en || smp || lat)
            fail(name, "tone, units or det left on after done");
        else if (moving != 0)
            fail(name, $sformatf("%0d measurements on a moving tone", moving));
        else begin
            good = 1;
            $display("case %s: pass fc %0d qc %0d Q %0.2f f0 %0.1f MHz retunes %0d cycles %0d (measurement %0d)",
                     name, fc, qc, q, f, retunes, clocks, clocks - waiting);
        end
        if (record) begin
            landed_q[c][m] = q;
            landed_f0[c][m] = f;
            landed_retunes[c][m] = retunes;
            landed_clocks[c][m] = clocks;
            landed_measure[c][m] = clocks - waiting;
        end
    endtask

    task automatic check_error(string name);
        bit came;
        wait_done(came);
        if (!came) fail(name, "no done");
        else if (!err) fail(name, "no err");
        else if (fc !== 5'd16 || qc !== 7'd0 || offset !== 6'd0)
            fail(name, $sformatf("codes fc %0d qc %0d e %0d after err, not the reset codes", fc, qc, offset));
        else if (tone != 2'd0 || cal_c || cal_e || det_en)
            fail(name, "tone, units or det left on after err");
        else
            $display("case %s: pass err with the reset codes after %0d cycles", name, clocks);
    endtask

    function automatic bit unknown_outputs();
        logic [26:0] outputs;
        outputs = {fc, qc, cal_c, cal_e, det_en, smp, lat, tone, offset, done, err};
        return (^outputs) === 1'bx;
    endfunction

    // after done no flop may toggle: the gated clock and every output hold
    int gated_edges = 0, output_changes = 0;
    always @(posedge dut.gclk) gated_edges++;
    always @({fc, qc, cal_c, cal_e, det_en, smp, lat, tone, offset, done, err}) output_changes++;

    initial begin : cases
        bit came, good;
        int c, m, n, worst_retunes, worst_clocks, worst_measure;
        real worst_f0;

        // reset: no unknown output while reset is held or after its release; a level at time 0
        // makes no edge, so reset is pulsed after it
        rst_n = 1'b1;
        #2 rst_n = 1'b0;
        #1;
        if (unknown_outputs()) fail("reset", "unknown output during reset");
        else if (fc !== 5'd16 || qc !== 7'd0 || offset !== 6'd0 || done !== 1'b0 || err !== 1'b0)
            fail("reset", "not the reset codes");
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        if (unknown_outputs()) fail("reset", "unknown output after reset");
        else $display("case reset: pass no unknown output, fc 16 qc 0 e 0");

        // the table that the bench composes against the script's own
        for (n = 0; n < CHECKS; n++) begin
            if ((f0_mhz(check_corner[n], check_fc[n], check_qc[n]) / check_f0[n] - 1.0) ** 2 > 1e-16 ||
                (inverse_q(check_corner[n], check_fc[n], check_qc[n]) - check_inverse_q[n]) ** 2 > 1e-16) begin
                fail("tables", $sformatf("check point %0d differs from filter_tables.py", n));
                break;
            end
        end

        // every corner in both modes
        for (c = 0; c < CORNERS; c++) begin
            for (m = 0; m < 2; m++) begin
                clear_case(c, m[0], 101 + 10 * c + m);
                pulse_start();
                check_landing({"land ", corner_mode(c, m[0])}, c, m[0], 1, good);
            end
        end

        // the clock stops after done
        gated_edges = 0;
        output_changes = 0;
        repeat (200) @(posedge clk);
        if (gated_edges != 0 || output_changes != 0)
            fail("clock_stopped", $sformatf("%0d gated clock edges, %0d output changes after done",
                                            gated_edges, output_changes));
        else $display("case clock_stopped: pass no gated clock edge and no output change in 200 clocks after done");

        // rst_n mid-run, then a clean run
        clear_case(0, 0, 201);
        pulse_start();
        repeat (300) @(posedge clk);
        #3 rst_n = 1'b0;
        #5;
        if (unknown_outputs() || fc !== 5'd16 || qc !== 7'd0 || offset !== 6'd0 || done || err || tone != 2'd0
            || cal_c || det_en)
            fail("reset_mid_run", "outputs not at the reset codes, or unknown, during rst_n");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        start_seen = 0;
        repeat (3) @(negedge clk);
        clear_case(0, 0, 202);
        pulse_start();
        check_landing("reset_mid_run", 0, 0, 0, good);

        // start while busy is ignored
        clear_case(2, 0, 301);
        pulse_start();
        repeat (400) @(posedge clk);
        pulse_start();
        start_seen = 1;
        check_landing("start_while_busy", 2, 0, 0, good);

        // err: no tone, no tone_ready, cmp stuck at 0 and at 1
        clear_case(0, 0, 401);
        no_tone = 1;
        pulse_start();
        check_error("err_no_tone");

        clear_case(0, 0, 402);
        no_ready = 1;
        pulse_start();
        check_error("err_no_tone_ready");
        no_ready = 0;

        clear_case(0, 0, 403);
        stuck = 0;
        pulse_start();
        check_error("err_cmp_stuck_0");

        clear_case(0, 0, 404);
        stuck = 1;
        pulse_start();
        check_error("err_cmp_stuck_1");
        stuck = -1;

        // a clean run after err
        clear_case(3, 1, 501);
        pulse_start();
        check_landing("clean_after_err", 3, 1, 0, good);

        // figures
        worst_retunes = 0;
        worst_clocks = 0;
        worst_measure = 0;
        worst_f0 = 0.0;
        for (c = 0; c < CORNERS; c++) begin
            for (m = 0; m < 2; m++) begin
                $display("q_%s_q%0d = %0.3f", corner_name[c], m ? 80 : 30, landed_q[c][m]);
                $display("f0_err_%s_q%0d_mhz = %0.3f", corner_name[c], m ? 80 : 30, landed_f0[c][m] - F_T_MHZ);
                if (landed_retunes[c][m] > worst_retunes) worst_retunes = landed_retunes[c][m];
                if (landed_clocks[c][m] > worst_clocks) worst_clocks = landed_clocks[c][m];
                if (landed_measure[c][m] > worst_measure) worst_measure = landed_measure[c][m];
                if ((landed_f0[c][m] - F_T_MHZ) ** 2 > worst_f0 ** 2) worst_f0 = landed_f0[c][m] - F_T_MHZ;
            end
        end
        $display("f0_err_worst_mhz = %0.3f", worst_f0);
        $display("retunes_max = %0d", worst_retunes);
        $display("cycles_max = %0d", worst_clocks);
        $display("measure_cycles_max = %0d", worst_measure);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
