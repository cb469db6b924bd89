`timescale 1ns/1ps

// Period arithmetic of the source-coupled multivibrator. Voltages in volts, currents in amperes,
// capacitance in farads, times in seconds.
package soko_model_math;

    // Capacitor voltage on the ramp while the off device carries a share u of its sink. The tanh
    // is the steering of the swing pair by the stage-1 drains, whose difference is 2*R1*I*(1 - u).
    function automatic real ramp_voltage(input real u, input real swing, input real m,
                                         input real gain);
        return swing * $tanh(gain * (1.0 - u)) - m * $ln((2.0 - u) / u);
    endfunction

    function automatic real loop_gain(input real u, input real swing, input real m,
                                      input real gain);
        real steer;
        steer = $cosh(gain * (1.0 - u));
        return gain * u * (2.0 - u) * swing / (2.0 * m) / (steer * steer);
    endfunction

    // turning share: the fold of the ramp, where the loop gain reaches 1
    function automatic real turning_share(input real swing, input real m, input real gain);
        real low, high, u;
        low = 0.0;
        high = 1.0;
        repeat (60) begin
            u = 0.5 * (low + high);
            if (loop_gain(u, swing, m, gain) < 1.0)
                low = u;
            else
                high = u;
        end
        return 0.5 * (low + high);
    endfunction

    // Integral of dx / (1 - u) over the ramp from -V_turn to V_turn, so the ramp time is C/I
    // times this. It runs over s = ln(u), because the share at the start of the ramp is tiny,
    // with dx/ds = u * dx/du = 2m / (2 - u) * (1 - loop gain).
    function automatic real ramp_integral(input real swing, input real m, input real gain,
                                          input real turn);
        localparam int STEPS = 400;
        real vturn, low, high, start, width, s, u, weight, sum;
        vturn = ramp_voltage(turn, swing, m, gain);

        // start of the ramp, on the branch below the turn
        low = -700.0;
        high = $ln(turn);
        repeat (100) begin
            s = 0.5 * (low + high);
            if (ramp_voltage($exp(s), swing, m, gain) < -vturn)
                low = s;
            else
                high = s;
        end
        start = 0.5 * (low + high);

        // Simpson's rule
        width = ($ln(turn) - start) / STEPS;
        sum = 0.0;
        for (int step = 0; step <= STEPS; step++) begin
            s = start + step * width;
            u = $exp(s);
            if (step == 0 || step == STEPS)
                weight = 1.0;
            else if (step % 2 == 1)
                weight = 4.0;
            else
                weight = 2.0;
            sum += weight * 2.0 * m / (2.0 - u) * (1.0 - loop_gain(u, swing, m, gain))
                   / (1.0 - u);
        end
        return sum * width / 3.0;
    endfunction

    function automatic real half_period(input real current, input real capacitance,
                                        input real swing, input real m, input real gain,
                                        input real turn, input real turn_time);
        return capacitance / current * ramp_integral(swing, m, gain, turn) + turn_time;
    endfunction

endpackage

// Real-number model of the SOKO oscillator macro for chip simulation. The core runs as a
// relaxation oscillator whose half period comes from the ramp arithmetic above, with parameters
// read at time 0 from the file named by +soko_params=PATH, or from the tt set beside this source.
// The bias, its reference warning and the power-on reset act through ALIVE, BIAS_OK and POR_N,
// and the RTL sequencer gates the clock.
module soko_model (
    input  logic       EN,
    input  logic [3:0] TRIM,
    input  real        VDD,
    input  real        IREF,
    output logic       CLK,
    output logic       READY,
    output real        TRIP,
    output real        TRIN
);

    import soko_model_math::*;

    logic clk_raw;
    logic alive;
    logic bias_ok;
    logic por_n;
    logic run;
    logic run_n;

    // parameters
    real sink_current [0:15];
    real tail_current;
    real swing_resistance;
    real stage1_resistance;
    real timing_capacitance;
    real node_capacitance;
    real slope_factor;
    real turn_time;
    real buffer_gain;
    real buffer_common_mode;
    real comparator_delay;
    real comparator_polarity;
    real bias_settle_time;
    real warning_rise_time;
    real warning_delay;
    real alive_delay;
    real sleep_delay;
    real sleep_warning_delay;
    real warning_trip_current;
    real alive_trip_current;
    real por_release_voltage = 1.0e9;
    logic ready_to_run = 1'b0;

    // parameter names, in the order of the value array below
    localparam int COUNT = 36;
    string names [COUNT];
    real values [COUNT];
    bit seen [COUNT];

    initial begin : name_table
        string fixed [20];
        fixed = '{"tail_current", "swing_resistance", "stage1_resistance", "timing_capacitance",
                  "node_capacitance", "slope_factor", "turn_time", "buffer_gain",
                  "buffer_common_mode", "comparator_delay", "comparator_polarity",
                  "bias_settle_time", "warning_rise_time", "warning_delay", "alive_delay",
                  "warning_trip_current", "alive_trip_current", "por_release_voltage",
                  "sleep_delay", "sleep_warning_delay"};
        foreach (fixed[index])
            names[index] = fixed[index];
        for (int code = 0; code < 16; code++)
            names[20 + code] = $sformatf("sink_current_%0d", code);
    end

    function automatic int find(input string name);
        foreach (names[index])
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    // parameter file
    // Without +soko_params the tt set beside this source is read, so compile the model by an
    // absolute path or run the simulation from the folder it was compiled in.
    initial begin : read_parameters
        string path, line, name, text, rest, extra, folder;
        integer file, fields, index;
        real value;

        #0;
        if (!$value$plusargs("soko_params=%s", path)) begin
            folder = `__FILE__;
            index = folder.len() - 1;
            while (index >= 0 && folder[index] != "/")
                index--;
            if (index < 0)
                folder = ".";
            else
                folder = folder.substr(0, index - 1);
            path = {folder, "/params_tt.txt"};
        end
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "soko_model: cannot open parameter file %0s", path);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "soko_model: %0s: line '%0s' is not 'name value'", path, name);
            if ($sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "soko_model: %0s: value '%0s' of %0s is not a number", path, text, name);
            index = find(name);
            if (index < 0)
                $fatal(1, "soko_model: %0s: unknown parameter %0s", path, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        foreach (names[index])
            if (!seen[index])
                $fatal(1, "soko_model: %0s: no value for %0s", path, names[index]);
        tail_current = values[0];
        swing_resistance = values[1];
        stage1_resistance = values[2];
        timing_capacitance = values[3];
        node_capacitance = values[4];
        slope_factor = values[5];
        turn_time = values[6];
        buffer_gain = values[7];
        buffer_common_mode = values[8];
        comparator_delay = values[9];
        comparator_polarity = values[10];
        bias_settle_time = values[11];
        warning_rise_time = values[12];
        warning_delay = values[13];
        alive_delay = values[14];
        warning_trip_current = values[15];
        alive_trip_current = values[16];
        por_release_voltage = values[17];
        sleep_delay = values[18];
        sleep_warning_delay = values[19];
        for (int code = 0; code < 16; code++)
            sink_current[code] = values[20 + code];
        ready_to_run = 1'b1;
    end

    // sequencer
    soko_seq seq (
        .EN(EN),
        .CLK_RAW(clk_raw),
        .ALIVE(alive),
        .BIAS_OK(bias_ok),
        .POR_N(por_n),
        .RUN(run),
        .RUN_N(run_n),
        .CLK(CLK),
        .READY(READY)
    );

    // power-on reset
    always @* por_n = VDD >= por_release_voltage;

    // bias, ALIVE and the reference warning
    // RUN and the reference act through separate delays: the bias collapses quickly when RUN
    // falls, but the core runs on for about a microsecond once IREF is lost.
    logic run_wanted;
    logic reference_wanted;
    logic reference_sound;
    wire run_alive, run_warning, reference_alive, reference_warning;
    real settle_ns, loss_ns, sleep_ns, warning_ns, warning_loss_ns, warning_sleep_ns;

    always @* begin
        run_wanted = ready_to_run && run === 1'b1 && por_n;
        reference_wanted = ready_to_run && IREF >= alive_trip_current;
        reference_sound = ready_to_run && IREF >= warning_trip_current;
        settle_ns = 1e9 * bias_settle_time;
        loss_ns = 1e9 * alive_delay;
        sleep_ns = 1e9 * sleep_delay;
        warning_ns = 1e9 * warning_rise_time;
        warning_loss_ns = 1e9 * warning_delay;
        warning_sleep_ns = 1e9 * sleep_warning_delay;
    end

    assign #(settle_ns, sleep_ns) run_alive = run_wanted;
    assign #(settle_ns, loss_ns) reference_alive = reference_wanted;
    assign #(warning_ns, warning_sleep_ns) run_warning = run_wanted;
    assign #(warning_ns, warning_loss_ns) reference_warning = reference_sound;
    always @* alive = run_alive === 1'b1 && reference_alive === 1'b1;
    always @* bias_ok = run_warning === 1'b1 && reference_warning === 1'b1;

    // core and comparator
    // The comparator output is gated by RUN and ALIVE as in the circuit, so CLK_RAW is low at
    // once when either falls, while the core itself keeps the phase it had.
    logic comparator = 1'b0;
    logic running;
    real capacitor = 0.0;

    always @* running = run === 1'b1 && alive;
    assign clk_raw = comparator & running;

    // half period and turn voltage, worked out again only when TRIM moves
    logic [3:0] cached_code;
    bit cached = 1'b0;
    real cached_half;
    real cached_turn;

    task automatic core_timing(output real half, output real vturn);
        real current, gain, swing, turn;
        if ($isunknown(TRIM))
            $fatal(1, "soko_model: TRIM is unknown while running");
        if (!cached || TRIM != cached_code) begin
            current = sink_current[TRIM];
            gain = stage1_resistance * current / slope_factor;
            swing = tail_current * swing_resistance;
            if (gain * swing / (2.0 * slope_factor) <= 1.0)
                $fatal(1, "soko_model: loop gain at balance is below 1 at code %0d", TRIM);
            turn = turning_share(swing, slope_factor, gain);
            cached_half = half_period(current, timing_capacitance + node_capacitance, swing,
                                      slope_factor, gain, turn, turn_time);
            cached_turn = ramp_voltage(turn, swing, slope_factor, gain);
            if (cached_half <= 0.0)
                $fatal(1, "soko_model: half period at code %0d is not positive", TRIM);
            cached_code = TRIM;
            cached = 1'b1;
        end
        half = cached_half;
        vturn = cached_turn;
    endtask

    always begin : oscillator
        real half, ramp_ns, vturn, direction;
        bit e1_high;

        wait (running);
        // The preset makes the first CLK_RAW edge a rising one.
        e1_high = comparator_polarity < 0.0;
        comparator = 1'b0;
        while (running) begin
            core_timing(half, vturn);
            // A negative turn time, where the core turns early, shortens the ramp instead.
            ramp_ns = 1e9 * (turn_time > 0.0 ? half - turn_time : half);
            direction = e1_high ? 1.0 : -1.0;

            // ramp, then the turn
            for (int step = 0; step < 32 && running; step++) begin
                capacitor = direction * vturn * (-1.0 + 2.0 * (step + 1) / 32.0);
                #(ramp_ns / 32.0);
            end
            if (running && turn_time > 0.0)
                #(1e9 * turn_time);
            if (running) begin
                e1_high = !e1_high;
                comparator <= #(1e9 * comparator_delay) (comparator_polarity > 0.0) == e1_high;
            end
        end
        capacitor = 0.0;
        comparator = 1'b0;
    end

    // triangle buffer
    // With the bias off the buffer tails carry nothing and both outputs sit at VDD.
    always @* begin
        if (alive) begin
            TRIP = buffer_common_mode + 0.5 * buffer_gain * capacitor;
            TRIN = buffer_common_mode - 0.5 * buffer_gain * capacitor;
        end else begin
            TRIP = VDD;
            TRIN = VDD;
        end
    end

endmodule
