`timescale 1ns/1ps

// Model figures at one corner: the supply ramps up, EN rises at TRIM = 8 with 10 uA of reference,
// and the released clock and triangle are measured.
module soko_model_tb;

    logic EN = 1'b0;
    logic [3:0] TRIM = 4'd8;
    real VDD = 0.0;
    real IREF = 10e-6;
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

    real supply;
    real enable_time;
    real rises [$];
    real falls [$];
    real difference;
    real highest = -1e9;
    real lowest = 1e9;
    real pulse_start_level;
    int rising_pulses = 0;
    int falling_pulses = 0;
    bit measuring = 1'b0;

    // Icarus does not wake a wait on a queue's size, so the edges are also counted.
    int rise_count = 0;

    always @(posedge CLK) begin
        rises.push_back($realtime);
        rise_count++;
        pulse_start_level = TRIP - TRIN;
    end

    // TRIP - TRIN over each CLK high pulse, read just before the pulse ends
    always @(negedge CLK) begin
        falls.push_back($realtime);
        if (measuring) begin
            if (TRIP - TRIN > pulse_start_level)
                rising_pulses++;
            else
                falling_pulses++;
        end
    end

    always @(TRIP or TRIN)
        if (measuring) begin
            difference = TRIP - TRIN;
            if (difference > highest)
                highest = difference;
            if (difference < lowest)
                lowest = difference;
        end

    initial begin
        real period;
        int phase;

        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "soko_model_tb: no supply, give +vdd=VOLTS");

        // supply ramp over 10 us, then EN
        for (int step = 1; step <= 100; step++) begin
            VDD = supply * step / 100.0;
            #100;
        end
        #1000;
        if (READY !== 1'b0 || CLK !== 1'b0)
            $fatal(1, "soko_model_tb: CLK or READY is not low while asleep");
        enable_time = $realtime;
        EN = 1'b1;

        // release, then eight settled periods
        fork : release_wait
            wait (rise_count >= 4);
            begin
                #20000;
                $fatal(1, "soko_model_tb: fewer than four CLK edges within 20 us of EN");
            end
        join_any
        disable release_wait;
        measuring = 1'b1;
        wait (rise_count >= 12);
        measuring = 1'b0;
        if (READY !== 1'b1)
            $fatal(1, "soko_model_tb: READY is low while CLK runs");

        period = (rises[11] - rises[3]) / 8.0;
        if (rising_pulses > 0 && falling_pulses == 0)
            phase = 1;
        else if (falling_pulses > 0 && rising_pulses == 0)
            phase = -1;
        else
            phase = 0;
        $display("freq_mhz = %.4f", 1e3 / period);
        $display("vpp_mv = %.1f", 1e3 * (highest - lowest));
        $display("phase_sign = %0d", phase);
        $display("wake_us = %.4f", 1e-3 * (rises[0] - enable_time));
        $finish;
    end

endmodule
