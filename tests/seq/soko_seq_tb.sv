// Self-checking testbench of soko_seq, one case per run selected by +case=NAME
`timescale 1ns / 1ps

module soko_seq_tb;

    // oscillator and bias model
    localparam realtime PERIOD = 500.0;
    localparam realtime BIAS_START = 800.0;
    localparam realtime BIAS_DECAY = 150.0;
    localparam realtime FIRST_EDGE = 120.0;
    localparam realtime COMPARATOR_DELAY = 2.0;
    localparam realtime WARNING_START = 600.0;
    localparam realtime WARNING_DECAY = 30.0;
    localparam realtime LOSS_DECAY = 2000.0;

    // checks
    localparam realtime SETTLE = 0.001;
    localparam realtime MINIMUM_PULSE = 1.0;
    localparam realtime EDGE_TOLERANCE = 0.01;
    localparam int RELEASE_EDGE = 5;

    logic EN;
    logic POR_N;
    logic iref_ok;
    logic iref_sag;
    logic force_unknown;
    logic oscillation;
    wire alive_model;
    wire bias_ok_model;
    wire iref_held;
    wire clk_raw_model;
    wire ALIVE;
    wire BIAS_OK;
    wire CLK_RAW;
    wire RUN;
    wire RUN_N;
    wire CLK;
    wire READY;

    soko_seq dut (
        .EN(EN),
        .CLK_RAW(CLK_RAW),
        .ALIVE(ALIVE),
        .BIAS_OK(BIAS_OK),
        .POR_N(POR_N),
        .RUN(RUN),
        .RUN_N(RUN_N),
        .CLK(CLK),
        .READY(READY)
    );

    // The bias needs BIAS_START of RUN to come up and drops BIAS_DECAY after RUN goes, but only
    // LOSS_DECAY after IREF goes, since the core runs on the decaying bias. The comparator holds
    // CLK_RAW low while either is missing, and its first edge is a rising one. The bias warning
    // rises before ALIVE and falls well before it, and also on a sag of IREF that leaves the core
    // running.
    assign #(0, LOSS_DECAY) iref_held = iref_ok;
    assign #(BIAS_START, BIAS_DECAY) alive_model = RUN & iref_held;
    assign #(WARNING_START, WARNING_DECAY) bias_ok_model = RUN & iref_ok & ~iref_sag;
    assign #(COMPARATOR_DELAY) clk_raw_model = oscillation & RUN & alive_model;
    assign ALIVE = force_unknown ? 1'bx : alive_model;
    assign BIAS_OK = force_unknown ? 1'bx : bias_ok_model;
    assign CLK_RAW = force_unknown ? 1'bx : clk_raw_model;

    initial begin
        oscillation = 1'b0;
        forever begin
            wait (RUN === 1'b1 && alive_model === 1'b1);
            #(FIRST_EDGE);
            while (RUN === 1'b1 && alive_model === 1'b1) begin
                oscillation = 1'b1;
                #(PERIOD / 2);
                oscillation = 1'b0;
                #(PERIOD / 2);
            end
        end
    end

    // error log
    int errors = 0;
    string first_error = "";

    function automatic void fail(string message);
        $display("ERROR %0.3f ns: %s", $realtime, message);
        if (errors == 0)
            first_error = message;
        errors++;
    endfunction

    // unknown outputs
    // POR_N is low from time zero in every case, so every output must be known from the start.
    function automatic void check_known(string where);
        if ((^{RUN, RUN_N, CLK, READY}) === 1'bx)
            fail($sformatf("unknown output %s RUN=%b RUN_N=%b CLK=%b READY=%b",
                           where, RUN, RUN_N, CLK, READY));
    endfunction

    always @(RUN or RUN_N or CLK or READY) begin
        #(SETTLE);
        check_known("after a change");
        if (RUN_N !== ~RUN)
            fail("RUN_N is not the complement of RUN");
    end

    initial begin
        #(SETTLE);
        forever begin
            check_known("at a poll");
            #5;
        end
    end

    // glitches
    realtime run_change = -1.0e9;
    realtime clk_change = -1.0e9;
    realtime ready_change = -1.0e9;

    always @(RUN) begin
        if ($realtime - run_change < MINIMUM_PULSE)
            fail($sformatf("RUN pulse of %0.3f ns", $realtime - run_change));
        run_change = $realtime;
    end

    always @(CLK) begin
        if ($realtime - clk_change < MINIMUM_PULSE)
            fail($sformatf("CLK pulse of %0.3f ns", $realtime - clk_change));
        clk_change = $realtime;
    end

    always @(READY) begin
        if ($realtime - ready_change < MINIMUM_PULSE)
            fail($sformatf("READY pulse of %0.3f ns", $realtime - ready_change));
        ready_change = $realtime;
    end

    // edge history
    realtime raw_rise = -1.0e9;
    realtime raw_fall = -1.0e9;
    realtime clk_rise = -1.0e9;
    realtime run_rise = -1.0e9;
    realtime run_fall = -1.0e9;
    realtime first_clk = -1.0e9;
    realtime warning_fall = -1.0e9;
    realtime clk_fall = -1.0e9;
    int warnings = 0;
    int raw_edges_since_run = 0;
    int clk_pulses = 0;
    int wakes = 0;
    int sleeps = 0;
    bit released = 1'b0;

    always @(posedge CLK_RAW) begin
        raw_rise = $realtime;
        if (RUN === 1'b1)
            raw_edges_since_run++;
    end

    always @(negedge CLK_RAW)
        raw_fall = $realtime;

    // whole pulses and the first released edge
    always @(posedge CLK) begin
        clk_rise = $realtime;
        #(SETTLE);
        if (BIAS_OK !== 1'b1)
            fail("CLK rose during a bias warning");
        if (CLK_RAW !== 1'b1 || clk_rise - raw_rise > EDGE_TOLERANCE)
            fail("CLK rose away from a CLK_RAW rising edge");
        if (!released) begin
            released = 1'b1;
            first_clk = clk_rise;
            if (raw_edges_since_run != RELEASE_EDGE)
                fail($sformatf("first CLK edge is CLK_RAW rising edge %0d after RUN or BIAS_OK",
                               raw_edges_since_run));
            fork
                begin
                    #(PERIOD);
                    if (RUN === 1'b1 && ALIVE === 1'b1 && BIAS_OK === 1'b1 && READY !== 1'b1)
                        fail("READY not high one period after the first CLK edge");
                end
            join_none
        end
        clk_pulses++;
    end

    always @(negedge CLK) begin
        #(SETTLE);
        if (ALIVE === 1'b1 && POR_N === 1'b1) begin
            if (CLK_RAW !== 1'b0 || $realtime - SETTLE - raw_fall > EDGE_TOLERANCE)
                fail("CLK fell away from a CLK_RAW falling edge");
            else if (raw_fall - raw_rise > $realtime - SETTLE - clk_rise + EDGE_TOLERANCE)
                fail("CLK pulse shorter than its CLK_RAW pulse");
        end
    end

    // READY follows the first released edge and stays until sleep
    // READY and CLK rise at the same edge, so look after the CLK check has run
    always @(posedge READY) begin
        #(2 * SETTLE);
        if (!released)
            fail("READY rose before the first CLK edge");
    end

    always @(negedge READY) begin
        #(SETTLE);
        if (RUN === 1'b1 && ALIVE === 1'b1 && POR_N === 1'b1 && BIAS_OK === 1'b1)
            fail("READY fell while running");
    end

    // bias warning: CLK ends on a whole pulse and READY falls within a period of its last edge
    always @(negedge CLK)
        clk_fall = $realtime;

    always @(negedge BIAS_OK) begin
        if (RUN === 1'b1 && POR_N === 1'b1) begin
            warning_fall = $realtime;
            warnings++;
            #(SETTLE);
            if (READY !== 1'b0)
                fail("READY still high after the bias warning");
            #(PERIOD / 2 + COMPARATOR_DELAY + EDGE_TOLERANCE);
            if (CLK !== 1'b0)
                fail("CLK still high half a period after the bias warning");
            else if (ready_change - clk_fall > PERIOD + EDGE_TOLERANCE)
                fail($sformatf("READY fell %0.1f ns after the last CLK edge", ready_change - clk_fall));
            released = 1'b0;
        end
    end

    always @(posedge BIAS_OK)
        raw_edges_since_run = 0;

    // RUN rises only from EN with the bias gone
    always @(posedge RUN) begin
        run_rise = $realtime;
        raw_edges_since_run = 0;
        released = 1'b0;
        wakes++;
        #(SETTLE);
        if (EN !== 1'b1 || POR_N !== 1'b1 || ALIVE !== 1'b0)
            fail($sformatf("RUN rose with EN=%b POR_N=%b ALIVE=%b", EN, POR_N, ALIVE));
    end

    // RUN falls from POR_N, from EN without bias, or at an edge after the gate has closed
    always @(negedge RUN) begin
        run_fall = $realtime;
        sleeps++;
        #(SETTLE);
        if (POR_N === 1'b0) begin
        end else if (ALIVE === 1'b0) begin
            if (EN !== 1'b0)
                fail("RUN fell without bias while EN was high");
        end else if (run_fall - raw_rise > EDGE_TOLERANCE) begin
            fail("RUN fell away from a CLK_RAW rising edge while the bias was up");
        end else if (CLK !== 1'b0 || clk_rise >= raw_rise) begin
            fail("RUN fell at an edge that the gate let through");
        end
    end

    // CLK rises in the last two periods
    function automatic int gate_closed_pulses();
        return (clk_rise > $realtime - 2 * PERIOD) ? 1 : 0;
    endfunction

    // stimulus helpers
    task automatic power_on(input realtime hold);
        POR_N = 1'b0;
        #(hold);
        POR_N = 1'b1;
    endtask

    task automatic wait_released(input realtime limit);
        realtime start;
        start = $realtime;
        while (!(released && READY === 1'b1) && $realtime - start < limit)
            #10;
        if (!(released && READY === 1'b1))
            fail($sformatf("clock not released within %0.0f ns", limit));
    endtask

    task automatic wait_sleep(input realtime limit);
        realtime start;
        start = $realtime;
        while (!(RUN === 1'b0 && ALIVE === 1'b0) && $realtime - start < limit)
            #10;
        if (!(RUN === 1'b0 && ALIVE === 1'b0))
            fail($sformatf("no sleep within %0.0f ns", limit));
    endtask

    task automatic check_asleep(input string where);
        if (RUN !== 1'b0 || CLK !== 1'b0 || READY !== 1'b0)
            fail($sformatf("not asleep %s RUN=%b CLK=%b READY=%b", where, RUN, CLK, READY));
    endtask

    task automatic wake_and_release();
        EN = 1'b1;
        wait_released(8 * PERIOD + BIAS_START + FIRST_EDGE);
        repeat (4) @(posedge CLK_RAW);
    endtask

    // EN falling near a CLK_RAW rising edge
    task automatic shutdown_at(input realtime offset);
        realtime edge_time;
        realtime fall_time;
        int pulses_before;
        int sleeps_before;

        @(posedge CLK_RAW);
        edge_time = $realtime + PERIOD;
        #(edge_time + offset - $realtime);
        EN = 1'b0;
        fall_time = $realtime;
        pulses_before = clk_pulses;
        sleeps_before = sleeps;

        #(5 * PERIOD);
        if (sleeps == sleeps_before) begin
            fail("RUN still high five periods after EN fell");
        end else begin
            $display("INFO EN at %+0.1f ns: %0d CLK pulses after EN, RUN low after %0.2f periods",
                     offset, clk_pulses - pulses_before, (run_fall - fall_time) / PERIOD);
            if (clk_pulses - pulses_before < 2 || clk_pulses - pulses_before > 4)
                fail($sformatf("%0d CLK pulses after EN fell", clk_pulses - pulses_before));
        end

        wait_sleep(BIAS_DECAY + 100);
        #(2 * PERIOD);
        check_asleep("after shutdown");
    endtask

    // EN low phases
    real phases[4] = '{0.1, 0.35, 0.6, 0.85};

    // EN low for a while, then back
    task automatic en_return(input real width, input real phase);
        int sleeps_before;

        @(posedge CLK_RAW);
        #(phase * PERIOD);
        sleeps_before = sleeps;
        EN = 1'b0;
        #(width * PERIOD);
        EN = 1'b1;

        wait_released(12 * PERIOD + BIAS_START + BIAS_DECAY + FIRST_EDGE);
        repeat (3) @(posedge CLK);
        if (sleeps == sleeps_before)
            $display("INFO EN low %0.1f periods from phase %0.2f: gate kept or reopened", width,
                     phase);
        else
            $display("INFO EN low %0.1f periods from phase %0.2f: full sleep and wake", width,
                     phase);
    endtask

    task automatic en_return_case(input real width);
        power_on(200);
        wake_and_release();
        foreach (phases[i])
            en_return(width, phases[i]);
    endtask

    // cases
    string case_name;
    realtime offset;
    int edges_before;

    initial begin
        EN = 1'b0;
        POR_N = 1'b0;
        iref_ok = 1'b1;
        iref_sag = 1'b0;
        force_unknown = 1'b0;

        if (!$value$plusargs("case=%s", case_name)) begin
            $display("RESULT FAIL no case given");
            $finish;
        end

        if (case_name == "release") begin
            power_on(200);
            #1000;
            check_asleep("before EN");
            wake_and_release();
            #(20 * PERIOD);
            if (clk_pulses < 20)
                fail($sformatf("only %0d CLK pulses", clk_pulses));
            $display("INFO first CLK %0.1f ns after RUN, %0d pulses", first_clk - run_rise,
                     clk_pulses);
        end else if (case_name == "shutdown") begin
            power_on(200);
            wake_and_release();
            #(PERIOD / 4);
            shutdown_at(PERIOD / 4);
            wake_and_release();
            shutdown_at(-PERIOD / 4);
        end else if (case_name == "en_fall_minus_1ns" ||
                   case_name == "en_fall_minus_0p2ns" ||
                   case_name == "en_fall_0ns" ||
                   case_name == "en_fall_plus_0p5ns") begin
            if (case_name == "en_fall_minus_1ns")
                offset = -1.0;
            else if (case_name == "en_fall_minus_0p2ns")
                offset = -0.2;
            else if (case_name == "en_fall_0ns")
                offset = 0.0;
            else
                offset = 0.5;
            power_on(200);
            wake_and_release();
            shutdown_at(offset);
            wake_and_release();
            shutdown_at(offset + PERIOD / 2);
        end else if (case_name == "stopped_clock") begin
            power_on(200);
            wake_and_release();
            @(posedge CLK_RAW);
            #(PERIOD / 8);
            iref_ok = 1'b0;
            #(LOSS_DECAY + BIAS_DECAY + 10);
            if (ALIVE !== 1'b0 || CLK_RAW !== 1'b0)
                fail("bias model did not stop the clock");
            if (CLK !== 1'b0 || READY !== 1'b0)
                fail("CLK or READY high with the bias lost");
            edges_before = raw_edges_since_run;
            #(4 * PERIOD);
            if (raw_edges_since_run != edges_before)
                fail("CLK_RAW ran with the bias lost");
            EN = 1'b0;
            #(1);
            if (RUN !== 1'b0)
                fail("EN low did not drop RUN with the clock stopped");
            #(2 * PERIOD);
            check_asleep("after the stopped shutdown");
            iref_ok = 1'b1;
            #(PERIOD);
            check_asleep("with IREF back");
            wake_and_release();
            shutdown_at(-PERIOD / 4);
        end else if (case_name == "warning_loss") begin
            // reference lost at four phases, back after 3 us with EN high
            power_on(200);
            wake_and_release();
            foreach (phases[i]) begin
                @(posedge CLK_RAW);
                #(phases[i] * PERIOD);
                edges_before = warnings;
                iref_ok = 1'b0;
                #3000;
                if (warnings != edges_before + 1)
                    fail("no bias warning on the loss");
                if (RUN !== 1'b1 || CLK_RAW !== 1'b0 || READY !== 1'b0)
                    fail($sformatf("after the loss RUN=%b CLK_RAW=%b READY=%b", RUN, CLK_RAW, READY));
                iref_ok = 1'b1;
                wait_released(8 * PERIOD + BIAS_START + FIRST_EDGE);
                repeat (3) @(posedge CLK);
            end
            shutdown_at(-PERIOD / 4);
        end else if (case_name == "warning_sag") begin
            // IREF sags for a while and the core keeps running
            power_on(200);
            wake_and_release();
            foreach (phases[i]) begin
                @(posedge CLK_RAW);
                #(phases[i] * PERIOD);
                iref_sag = 1'b1;
                #(4 * PERIOD);
                if (RUN !== 1'b1 || ALIVE !== 1'b1 || READY !== 1'b0 || gate_closed_pulses() != 0)
                    fail("gate not closed with the core running through a sag");
                iref_sag = 1'b0;
                wait_released(8 * PERIOD + WARNING_START);
                repeat (3) @(posedge CLK);
            end
            shutdown_at(PERIOD / 4);
        end else if (case_name == "warning_en_fall") begin
            // EN falls during a sag, so the stop acts with the release count cleared
            power_on(200);
            wake_and_release();
            @(posedge CLK_RAW);
            #(PERIOD / 3);
            iref_sag = 1'b1;
            #(3 * PERIOD);
            edges_before = sleeps;
            EN = 1'b0;
            #(5 * PERIOD);
            if (sleeps == edges_before)
                fail("RUN still high five periods after EN fell during a sag");
            wait_sleep(BIAS_DECAY + 100);
            iref_sag = 1'b0;
            #(2 * PERIOD);
            check_asleep("after a shutdown during a sag");
            wake_and_release();
            shutdown_at(-PERIOD / 4);
        end else if (case_name == "en_return_0p3") begin
            en_return_case(0.3);        end else if (case_name == "en_return_1") begin
            en_return_case(1.0);        end else if (case_name == "en_return_1p5") begin
            en_return_case(1.5);        end else if (case_name == "en_return_3") begin
            en_return_case(3.0);
        end else if (case_name == "power_up") begin
            EN = 1'b1;
            #2000;
            check_asleep("while POR_N is low");
            POR_N = 1'b1;
            #(SETTLE);
            if (RUN !== 1'b1)
                fail("RUN did not rise as POR_N released with EN high");
            wait_released(8 * PERIOD + BIAS_START + FIRST_EDGE);
            #(10 * PERIOD);
            @(posedge CLK_RAW);
            #(PERIOD / 8);
            POR_N = 1'b0;
            #(SETTLE);
            check_asleep("with POR_N low while running");
            #(PERIOD / 4);
            POR_N = 1'b1;
            wait_released(8 * PERIOD + BIAS_START + BIAS_DECAY + FIRST_EDGE);
            #(4 * PERIOD);
            if (wakes != 2)
                fail($sformatf("%0d wakes instead of 2", wakes));
        end else if (case_name == "reset_unknown") begin
            EN = 1'bx;
            force_unknown = 1'b1;
            #1000;
            check_asleep("with unknown inputs and POR_N low");
            EN = 1'b0;
            force_unknown = 1'b0;
            #1000;
            POR_N = 1'b1;
            #1000;
            check_asleep("after POR_N with EN low");
            wake_and_release();
            shutdown_at(-PERIOD / 4);

        end else begin
            $display("RESULT FAIL unknown case %s", case_name);
            $finish;
        end

        #(SETTLE * 10);
        if (errors == 0)
            $display("RESULT PASS %0d wakes, %0d CLK pulses", wakes, clk_pulses);
        else
            $display("RESULT FAIL %0d errors, first: %s", errors, first_error);
        $finish;
    end

    // watchdog
    initial begin
        #1ms;
        $display("RESULT FAIL watchdog at 1 ms");
        $finish;
    end

endmodule
