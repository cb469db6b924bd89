// Self-checking testbench of the sequencer inside the real-number model of the macro
`timescale 1ns / 1ps

module seq_bench;

    localparam real NOMINAL_VDD = 1.8;
    localparam real NOMINAL_IREF = 10e-6;
    localparam real SETTLE = 0.001;
    localparam real MINIMUM_PULSE_SHARE = 0.4;
    localparam real MINIMUM_RUN_LOW = 100.0;
    localparam int RELEASE_EDGE = 5;
    localparam int STOP_EDGE = 4;
    localparam int SLEEPS = 200;
    localparam real WATCHDOG = 20.0e6;
    // the wake-up row's limits, which an EN returning during a shutdown is held to as well
    localparam real WAKE_LIMIT = 5000.0;
    localparam real FIRST_PERIOD_LOW = 0.95;
    localparam real FIRST_PERIOD_HIGH = 1.05;

    logic EN = 1'b0;
    logic [3:0] TRIM = 4'd8;
    real VDD = 0.0;
    real IREF = NOMINAL_IREF;
    wire CLK;
    wire READY;
    real TRIP;
    real TRIN;

    soko_model dut (
        .EN(EN),
        .TRIM(TRIM),
        .VDD(VDD),
        .IREF(IREF),
        .CLK(CLK),
        .READY(READY),
        .TRIP(TRIP),
        .TRIN(TRIN)
    );

    wire CLK_RAW = dut.clk_raw;
    wire ALIVE = dut.alive;
    wire BIAS_OK = dut.bias_ok;
    wire POR_N = dut.por_n;
    wire RUN = dut.run;
    wire RUN_N = dut.run_n;

    // check log
    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;

    function automatic void check(input string label, input bit ok, input string detail);
        checks++;
        if (ok) begin
            $display("PASS %s", label);
        end else begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s", label, $realtime, detail);
        end
    endfunction

    // Monitors report only what goes wrong, and their totals at the end.
    function automatic void violation(input string label, input string detail);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", label, $realtime, detail);
    endfunction

    // unknown outputs
    // Time zero is left to settle: every net starts unknown in Verilog before the first evaluation.
    // Icarus reports $isunknown of a concatenation as unknown for known values, hence the XOR.
    initial begin
        #(SETTLE);
        if ((^{RUN, RUN_N, CLK, READY}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL unknown_outputs at %0.3f ns: RUN=%b RUN_N=%b CLK=%b READY=%b",
                     $realtime, RUN, RUN_N, CLK, READY);
        end
    end

    function automatic void unknown_seen(input string name, input logic value);
        if ($realtime > 0 && value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $display("FAIL unknown_outputs at %0.3f ns: %s=%b", $realtime, name, value);
        end
    endfunction

    always @(RUN) unknown_seen("RUN", RUN);
    always @(RUN_N) unknown_seen("RUN_N", RUN_N);
    always @(CLK) unknown_seen("CLK", CLK);
    always @(READY) unknown_seen("READY", READY);

    // CLK_RAW edges and period
    // The period is taken between rising edges of one stretch of running only, so a wake-up or
    // the edge at which RUN falls never counts.
    realtime raw_rise_time = -1.0e9;
    realtime raw_fall_time = -1.0e9;
    realtime raw_period = 0.0;
    int raw_rises = 0;
    realtime clk_rise_time = -1.0e9;
    realtime clk_fall_time = -1.0e9;
    int clk_pulses = 0;
    int clk_stretch = -1;
    int stretch = 0;
    int rise_stretch = -1;

    // counts since RUN, ALIVE, BIAS_OK and POR_N were last all high
    logic sound;
    int edges_since_sound = 0;
    bit released = 1'b1;
    bit en_steady = 1'b0;
    int releases = 0;

    // counts since EN last fell
    realtime en_fall_time = -1.0e9;
    int edges_since_en_fall = -1;

    always @* sound = RUN === 1'b1 && ALIVE === 1'b1 && BIAS_OK === 1'b1 && POR_N === 1'b1;

    always @(posedge sound) begin
        edges_since_sound = 0;
        released = 1'b0;
        en_steady = EN === 1'b1;
    end

    always @(negedge sound) stretch++;

    // While the clock runs steadily, EN low gives exactly three more CLK pulses and RUN falls
    // at the fourth CLK_RAW rising edge, the latency of the two synchroniser flops.
    localparam int SHUTDOWN_PULSES = 3;
    bit shutdown_timed = 1'b0;
    int pulses_at_en_fall = 0;
    int shutdowns_timed = 0;

    always @(negedge EN) begin
        en_fall_time = $realtime;
        en_steady = 1'b0;
        edges_since_en_fall = 0;
        shutdown_timed = sound && released && READY === 1'b1;
        pulses_at_en_fall = clk_pulses;
    end

    always @(posedge EN) begin
        edges_since_en_fall = -1;
        shutdown_timed = 1'b0;
    end

    // Edge times and counts are kept at once, and checks wait for the logic to settle.
    always @(posedge CLK_RAW) begin
        realtime now;
        now = $realtime;
        raw_rises++;
        if (rise_stretch == stretch && sound)
            raw_period = now - raw_rise_time;
        raw_rise_time = now;
        rise_stretch = sound ? stretch : -1;
        edges_since_sound++;
        if (edges_since_en_fall >= 0 && en_fall_time < now)
            edges_since_en_fall++;
        #(SETTLE);
        if (edges_since_en_fall >= STOP_EDGE && RUN === 1'b1)
            violation("shutdown_edge", $sformatf(
                "RUN still high at CLK_RAW rising edge %0d after EN fell", edges_since_en_fall));
        if (sound && en_steady && !released && edges_since_sound > RELEASE_EDGE)
            violation("release_edge", $sformatf("no CLK by CLK_RAW rising edge %0d with EN high",
                                                edges_since_sound));
    end

    always @(negedge CLK_RAW) raw_fall_time = $realtime;

    // whole CLK pulses
    always @(posedge CLK) begin
        realtime now;
        realtime previous_fall;
        now = $realtime;
        previous_fall = clk_fall_time;
        clk_rise_time = now;
        clk_pulses++;
        #(SETTLE);
        if (raw_rise_time != now || CLK_RAW !== 1'b1)
            violation("clk_edges", "CLK rose away from a CLK_RAW rising edge");
        if (!sound)
            violation("clk_needs_bias", $sformatf("CLK rose with RUN=%b ALIVE=%b BIAS_OK=%b POR_N=%b",
                                                  RUN, ALIVE, BIAS_OK, POR_N));
        if (edges_since_en_fall >= STOP_EDGE)
            violation("gate_closes", $sformatf("CLK released at CLK_RAW rising edge %0d after EN fell",
                                               edges_since_en_fall));
        if (clk_stretch == stretch && now - previous_fall < MINIMUM_PULSE_SHARE * raw_period)
            violation("clk_low_width", $sformatf("CLK low for %0.3f ns of a %0.3f ns period",
                                                 now - previous_fall, raw_period));
        if (!released) begin
            released = 1'b1;
            releases++;
            if (en_steady && edges_since_sound != RELEASE_EDGE)
                violation("release_edge", $sformatf(
                    "first CLK at CLK_RAW rising edge %0d after the bias was sound",
                    edges_since_sound));
            else if (edges_since_sound < RELEASE_EDGE)
                violation("release_edge", $sformatf(
                    "first CLK at CLK_RAW rising edge %0d after the bias was sound",
                    edges_since_sound));
            if (READY !== 1'b1)
                violation("ready_rise", "READY not high with the first released CLK pulse");
        end
        clk_stretch = stretch;
    end

    always @(negedge CLK) begin
        realtime now;
        now = $realtime;
        clk_fall_time = now;
        #(SETTLE);
        if (raw_fall_time != now)
            violation("clk_edges", "CLK fell away from a CLK_RAW falling edge");
        // A supply that is switched off cuts the pulse of the moment, and POR_N shows it.
        if (POR_N === 1'b1 && now - clk_rise_time < MINIMUM_PULSE_SHARE * raw_period)
            violation("clk_high_width", $sformatf("CLK high for %0.3f ns of a %0.3f ns period",
                                                  now - clk_rise_time, raw_period));
    end

    // READY
    always @(posedge READY) begin
        realtime now;
        now = $realtime;
        #(SETTLE);
        if (clk_rise_time != now)
            violation("ready_rise", "READY rose away from a released CLK edge");
    end

    always @(RUN or ALIVE or BIAS_OK or POR_N or READY) begin
        #(SETTLE);
        if (READY === 1'b1 && !sound)
            violation("ready_needs_bias", $sformatf("READY high with RUN=%b ALIVE=%b BIAS_OK=%b POR_N=%b",
                                                    RUN, ALIVE, BIAS_OK, POR_N));
    end

    // RUN
    realtime run_fall_time = -1.0e9;
    int run_falls = 0;

    always @(posedge RUN) begin
        realtime now;
        now = $realtime;
        #(SETTLE);
        if (EN !== 1'b1)
            violation("run_follows_en", "RUN rose with EN low");
        if (POR_N !== 1'b1)
            violation("run_held_by_por", "RUN rose with POR_N low");
        if (now - run_fall_time < MINIMUM_RUN_LOW)
            violation("run_low_width", $sformatf("RUN low for %0.3f ns", now - run_fall_time));
        if (RUN_N !== 1'b0)
            violation("run_n", "RUN_N is not the complement of RUN");
    end

    always @(negedge RUN) begin
        run_fall_time = $realtime;
        run_falls++;
        #(SETTLE);
        if (shutdown_timed) begin
            shutdowns_timed++;
            if (edges_since_en_fall != STOP_EDGE || clk_pulses - pulses_at_en_fall != SHUTDOWN_PULSES)
                violation("shutdown_latency", $sformatf(
                    "RUN fell at CLK_RAW rising edge %0d after EN fell, after %0d CLK pulses",
                    edges_since_en_fall, clk_pulses - pulses_at_en_fall));
            shutdown_timed = 1'b0;
        end
        if (RUN_N !== 1'b1)
            violation("run_n", "RUN_N is not the complement of RUN");
        if (CLK !== 1'b0 || READY !== 1'b0)
            violation("run_fall", $sformatf("CLK=%b READY=%b as RUN fell", CLK, READY));
    end

    // asleep once the bias has gone with EN low
    always @(negedge ALIVE) begin
        #(SETTLE);
        if (EN === 1'b0 && (RUN !== 1'b0 || CLK !== 1'b0 || READY !== 1'b0 || CLK_RAW !== 1'b0))
            violation("asleep", $sformatf("ALIVE fell with EN low but RUN=%b CLK=%b READY=%b CLK_RAW=%b",
                                          RUN, CLK, READY, CLK_RAW));
    end

    // waits
    task automatic wait_ready(input realtime timeout, output bit ok);
        realtime start;
        start = $realtime;
        while (READY !== 1'b1 && $realtime - start < timeout)
            #10;
        ok = READY === 1'b1;
    endtask

    task automatic wait_asleep(input realtime timeout, output bit ok);
        realtime start;
        start = $realtime;
        while ((RUN !== 1'b0 || ALIVE !== 1'b0) && $realtime - start < timeout)
            #10;
        #(SETTLE);
        ok = RUN === 1'b0 && ALIVE === 1'b0 && CLK === 1'b0 && READY === 1'b0 && CLK_RAW === 1'b0;
    endtask

    function automatic string state();
        return $sformatf("EN=%b RUN=%b ALIVE=%b BIAS_OK=%b CLK_RAW=%b CLK=%b READY=%b", EN, RUN,
                         ALIVE, BIAS_OK, CLK_RAW, CLK, READY);
    endfunction

    // A stop already decided can still drop RUN at the first edge after EN returns, so READY is
    // awaited only after four periods.
    task automatic wake(input string label);
        bit ok;
        EN = 1'b1;
        #(STOP_EDGE * raw_period + 100);
        wait_ready(30000, ok);
        check({label, "_ready"}, ok, state());
    endtask

    task automatic sleep(input string label);
        bit ok;
        EN = 1'b0;
        wait_asleep(30000, ok);
        check({label, "_asleep"}, ok, state());
    endtask

    // mean CLK period over a number of pulses
    task automatic clk_period(input int pulses, output real period);
        realtime start;
        @(posedge CLK);
        start = $realtime;
        repeat (pulses) @(posedge CLK);
        period = ($realtime - start) / pulses;
    endtask

    // supply ramp from zero, EN as given
    task automatic power_up(input string label, input realtime ramp, input logic enable);
        int steps;
        bit ok;
        VDD = 0.0;
        EN = enable;
        #5000;
        check({label, "_cleared"}, RUN === 1'b0 && CLK === 1'b0 && READY === 1'b0, state());
        steps = 100;
        for (int step = 1; step <= steps; step++) begin
            #(ramp / steps);
            VDD = NOMINAL_VDD * step / steps;
        end
        if (enable) begin
            wait_ready(30000, ok);
            check({label, "_ready"}, ok, state());
        end else begin
            #5000;
            check({label, "_asleep"}, RUN === 1'b0 && ALIVE === 1'b0 && CLK === 1'b0 && READY === 1'b0,
                  state());
        end
    endtask

    // draws from a fixed seed
    int unsigned seed = 32'd20260501;

    function automatic int draw(input int low, input int high);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return low + int'((seed >> 8) % (high - low + 1));
    endfunction

    // EN falling at an offset from a CLK_RAW rising edge, in ns
    task automatic fall_near_edge(input realtime offset, output realtime advance);
        realtime fall;
        realtime edge_time;
        @(posedge CLK_RAW);
        if (offset < 0) begin
            #(raw_period + offset);
            EN = 1'b0;
            fall = $realtime;
            @(posedge CLK_RAW);
            edge_time = $realtime;
        end else begin
            edge_time = $realtime;
            #(offset);
            EN = 1'b0;
            fall = $realtime;
        end
        advance = fall - edge_time;
    endtask

    // cases
    string test;
    bit finished = 1'b0;
    real period_8;
    real period_15;
    real period_0;

    task automatic edge_cases();
        real offsets [4] = '{-1.0, -0.2, 0.0, 0.5};
        realtime advance;
        string label;
        foreach (offsets[index]) begin
            label = $sformatf("en_fall_%0.1fns", offsets[index]);
            fall_near_edge(offsets[index], advance);
            $display("INFO %s: EN fell %0.3f ns from the CLK_RAW rising edge", label, advance);
            check({label, "_placed"}, advance > offsets[index] - 0.01 && advance < offsets[index] + 0.01,
                  $sformatf("EN fell %0.3f ns from the edge", advance));
            sleep(label);
            wake(label);
        end
    endtask

    task automatic random_sleeps();
        int low_ns, phase, edges_before, falls_before;
        realtime fall;
        string label;
        for (int index = 0; index < SLEEPS; index++) begin
            label = $sformatf("sleep_%0d", index);
            repeat (draw(1, 4)) @(posedge CLK);
            phase = draw(0, 999);
            @(posedge CLK_RAW);
            #(raw_period * phase / 1000.0);
            // Half of the sleeps are long, the rest return during the shutdown or soon after.
            low_ns = draw(0, 1) ? 12000 : draw(100, 4000);
            edges_before = raw_rises;
            falls_before = run_falls;
            EN = 1'b0;
            fall = $realtime;
            #(low_ns);
            if (low_ns == 12000)
                check({label, "_asleep"}, RUN === 1'b0 && ALIVE === 1'b0 && CLK === 1'b0 &&
                      READY === 1'b0 && CLK_RAW === 1'b0, state());
            if (raw_rises - edges_before >= STOP_EDGE)
                check({label, "_run_fell"}, run_fall_time > fall, state());
            wake(label);
            $display("INFO %s: EN low at phase %0.3f for %0d ns, RUN fell %0d times", label,
                     phase / 1000.0, low_ns, run_falls - falls_before);
        end
    endtask

    task automatic short_lows();
        int low_ns, phase, pulses;
        realtime fall;
        string label;
        for (int index = 0; index < 10; index++) begin
            label = $sformatf("en_low_short_%0d", index);
            phase = draw(0, 999);
            low_ns = draw(50, int'(0.95 * raw_period));
            @(posedge CLK_RAW);
            #(raw_period * phase / 1000.0);
            EN = 1'b0;
            fall = $realtime;
            #(low_ns);
            EN = 1'b1;
            $display("INFO %s: EN low at phase %0.3f for %0d ns", label, phase / 1000.0, low_ns);
            pulses = clk_pulses;
            #(8 * raw_period);
            check({label, "_run_high"}, RUN === 1'b1 && run_fall_time < fall, state());
            check({label, "_ready_high"}, READY === 1'b1, state());
            check({label, "_resumes"}, clk_pulses - pulses >= 4,
                  $sformatf("%0d CLK pulses in the eight periods after EN returned", clk_pulses - pulses));
        end
    endtask

    task automatic en_pulses();
        int width;
        int pulses;
        bit ok;
        string label;
        for (int tenths = 1; tenths <= 30; tenths++) begin
            width = 100 * tenths;
            label = $sformatf("en_high_%0dns", width);
            EN = 1'b1;
            #(width);
            EN = 1'b0;
            pulses = clk_pulses;
            wait_asleep(30000, ok);
            check({label, "_run_falls"}, ok, state());
            #2000;
            check({label, "_stays_asleep"}, RUN === 1'b0 && ALIVE === 1'b0 && CLK === 1'b0 &&
                  READY === 1'b0 && CLK_RAW === 1'b0, state());
            $display("INFO %s: %0d CLK pulses after EN fell", label, clk_pulses - pulses);
        end
    endtask

    task automatic reference_cases();
        bit ok;
        int pulses;
        int edges;

        // lost while running, back with EN high
        for (int index = 0; index < 4; index++) begin
            @(posedge CLK_RAW);
            #(raw_period * (0.1 + 0.25 * index));
            IREF = 0.0;
            #200;
            check($sformatf("iref_loss_running_%0d_ready_low", index), READY === 1'b0, state());
            while (ALIVE !== 1'b0)
                #10;
            #(SETTLE);
            check($sformatf("iref_loss_running_%0d_stopped", index),
                  RUN === 1'b1 && CLK === 1'b0 && CLK_RAW === 1'b0 && READY === 1'b0, state());
            edges = raw_rises;
            #3000;
            check($sformatf("iref_loss_running_%0d_no_clock", index), raw_rises == edges &&
                  READY === 1'b0, state());
            IREF = NOMINAL_IREF;
            wait_ready(30000, ok);
            check($sformatf("iref_return_%0d_ready", index), ok, state());
            repeat (4) @(posedge CLK);
        end

        // short dips that may leave ALIVE up
        for (int index = 0; index < 3; index++) begin
            @(posedge CLK_RAW);
            #(raw_period * 0.3);
            IREF = 0.0;
            #(200 + 400 * index);
            IREF = NOMINAL_IREF;
            wait_ready(30000, ok);
            check($sformatf("iref_dip_%0dns_ready", 200 + 400 * index), ok, state());
            repeat (4) @(posedge CLK);
        end

        // a sag between the two trip currents, which drops BIAS_OK and leaves the core running
        for (int index = 0; index < 2; index++) begin
            @(posedge CLK_RAW);
            #(raw_period * (0.2 + 0.5 * index));
            IREF = 0.5 * (dut.warning_trip_current + dut.alive_trip_current);
            #3000;
            check($sformatf("iref_sag_%0d_gated", index), ALIVE === 1'b1 && BIAS_OK === 1'b0 &&
                  RUN === 1'b1 && READY === 1'b0 && CLK === 1'b0, state());
            if (index == 0) begin
                IREF = NOMINAL_IREF;
                wait_ready(30000, ok);
                check("iref_sag_0_ready", ok, state());
                repeat (4) @(posedge CLK);
            end else begin
                EN = 1'b0;
                wait_asleep(30000, ok);
                check("iref_sag_1_en_low_asleep", ok, state());
                IREF = NOMINAL_IREF;
                wake("iref_sag_1_wake");
            end
        end

        // lost while running, then EN low
        IREF = 0.0;
        while (ALIVE !== 1'b0)
            #10;
        #500;
        EN = 1'b0;
        #(SETTLE);
        check("iref_loss_en_low_run_falls", RUN === 1'b0 && CLK === 1'b0 && READY === 1'b0, state());
        #2000;
        IREF = NOMINAL_IREF;
        #5000;
        check("iref_return_asleep_stays", RUN === 1'b0 && ALIVE === 1'b0 && CLK_RAW === 1'b0,
              state());
        wake("iref_return_asleep_wake");

        // lost while asleep, EN high without it, then back
        sleep("iref_loss_asleep");
        IREF = 0.0;
        #5000;
        check("iref_loss_asleep_stays", RUN === 1'b0 && ALIVE === 1'b0 && CLK_RAW === 1'b0, state());
        EN = 1'b1;
        #(SETTLE);
        check("iref_absent_run_follows_en", RUN === 1'b1, state());
        edges = raw_rises;
        #10000;
        check("iref_absent_no_clock", raw_rises == edges && ALIVE === 1'b0 && READY === 1'b0 &&
              CLK === 1'b0, state());
        IREF = NOMINAL_IREF;
        wait_ready(30000, ok);
        check("iref_absent_return_ready", ok, state());
    endtask

    // EN returning during a shutdown
    // EN falls at three phases of CLK_RAW and returns after one eighth to six periods. The clock
    // that stays begins at the first CLK rising edge after the return from which no period up to
    // the end of the window is longer than 1.5 periods (a gap is a whole number of periods). The
    // window holds the wake-up row's 5 us and at least four more periods.
    realtime return_rises [$];
    realtime return_time = -1.0e9;
    real worst_return_wake = 0.0;
    int returns_timed = 0;

    always @(posedge CLK)
        if (return_time >= 0.0)
            return_rises.push_back($realtime);

    task automatic return_sweep();
        real phases [3] = '{0.1, 0.45, 0.8};
        real period, window, wake, first_period;
        int first;
        string label;
        bit ok;
        clk_period(8, period);
        window = WAKE_LIMIT + 8 * period;
        foreach (phases[index]) begin
            for (int eighths = 1; eighths <= 48; eighths++) begin
                label = $sformatf("en_return_%0.2f_%0d", phases[index], eighths);
                wait_ready(30000, ok);
                check({label, "_running"}, ok, state());
                repeat (4) @(posedge CLK);
                @(posedge CLK_RAW);
                #(period * phases[index]);
                EN = 1'b0;
                #(period * eighths / 8.0);
                EN = 1'b1;
                return_time = $realtime;
                return_rises.delete();
                #(window);
                first = return_rises.size() - 1;
                while (first > 0 && return_rises[first] - return_rises[first - 1] <= 1.5 * period)
                    first--;
                if (return_rises.size() < 5 || return_rises.size() - 1 - first < 4 ||
                        return_time + window - return_rises[return_rises.size() - 1] > 1.5 * period) begin
                    violation("return_wake", $sformatf("%s: no steady clock within %0.0f ns of the return",
                                                       label, window));
                    worst_return_wake = window;
                end else begin
                    wake = return_rises[first] - return_time;
                    first_period = (return_rises[first + 1] - return_rises[first]) / period;
                    if (wake > worst_return_wake)
                        worst_return_wake = wake;
                    if (wake > WAKE_LIMIT)
                        violation("return_wake", $sformatf("%s: clock that stays %0.1f ns after EN returned",
                                                           label, wake));
                    if (first_period < FIRST_PERIOD_LOW || first_period > FIRST_PERIOD_HIGH)
                        violation("return_first_period", $sformatf("%s: first period %0.3f of the settled one",
                                                                   label, first_period));
                    $display("INFO %s: EN low for %0.1f ns, clock that stays %0.1f ns after the return, %0d pulses before it",
                             label, period * eighths / 8.0, wake, first);
                end
                returns_timed++;
                return_time = -1.0e9;
            end
        end
        $display("INFO %0d returns timed, CLK period %0.3f ns", returns_timed, period);
    endtask

    task automatic trim_cases();
        int edges;
        clk_period(8, period_8);
        sleep("trim_15");
        edges = raw_rises;
        TRIM = 4'd15;
        #3000;
        check("trim_15_quiet", raw_rises == edges && CLK === 1'b0 && RUN === 1'b0, state());
        wake("trim_15");
        clk_period(8, period_15);
        check("trim_15_faster", period_15 < period_8,
              $sformatf("period %0.3f ns at code 15, %0.3f ns at code 8", period_15, period_8));
        sleep("trim_0");
        edges = raw_rises;
        TRIM = 4'd0;
        #3000;
        check("trim_0_quiet", raw_rises == edges && CLK === 1'b0 && RUN === 1'b0, state());
        wake("trim_0");
        clk_period(8, period_0);
        check("trim_0_slower", period_0 > period_8,
              $sformatf("period %0.3f ns at code 0, %0.3f ns at code 8", period_0, period_8));
        $display("INFO CLK period %0.3f ns at code 0, %0.3f at 8, %0.3f at 15", period_0,
                 period_8, period_15);
        sleep("trim_8");
        TRIM = 4'd8;
        wake("trim_8");
    endtask

    initial begin
        if (!$value$plusargs("test=%s", test))
            test = "";

        if (test == "main") begin
            power_up("power_up", 2000, 1'b0);
            wake("release");
            repeat (10) @(posedge CLK);
            edge_cases();
            short_lows();
            random_sleeps();
            sleep("before_pulses");
            en_pulses();
            wake("after_pulses");
            reference_cases();
            trim_cases();
            power_up("supply_ramp_10us", 10000, 1'b1);
            power_up("supply_ramp_1us", 1000, 1'b1);
        end else if (test == "return") begin
            power_up("power_up", 2000, 1'b0);
            wake("release");
            return_sweep();
        end else if (test == "reset") begin
            power_up("reset_en_low", 10000, 1'b0);
            wake("reset_en_low");
            power_up("reset_en_high", 10000, 1'b1);
            power_up("reset_fast_ramp", 10, 1'b1);
            sleep("reset_sleep");
        end else begin
            violation("test", "no test given, +test=main, +test=return or +test=reset");
        end

        #1000;
        finished = 1'b1;
        $finish;
    end

    // A case that waits forever for an edge ends here, as a failure.
    initial begin
        #(WATCHDOG);
        violation("watchdog", $sformatf("the test did not end within %0.0f ns", WATCHDOG));
        $finish;
    end

    final begin
        if (!finished)
            violation("finished", "the test did not reach its end");
        $display("INFO %0d checks, %0d CLK pulses, %0d releases, %0d timed shutdowns, %0d CLK_RAW rising edges",
                 checks, clk_pulses, releases, shutdowns_timed, raw_rises);
        if (clk_pulses == 0 || releases == 0)
            violation("monitors", "no CLK pulse in the test");
        if (test == "return") begin
            if (returns_timed != 144)
                violation("return_wake", $sformatf("%0d returns timed of 144", returns_timed));
            $display("return_wake_us = %0.4f", worst_return_wake / 1000.0);
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    end

endmodule
