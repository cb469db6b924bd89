// Prints the model's period arithmetic for the values given as plusargs
module model_period_tb;

    import soko_model_math::*;

    initial begin
        real swing, m, gain, turn, current, capacitance, turn_time;
        if (!$value$plusargs("swing=%f", swing) || !$value$plusargs("m=%f", m)
                || !$value$plusargs("gain=%f", gain) || !$value$plusargs("turn=%f", turn)
                || !$value$plusargs("current=%f", current)
                || !$value$plusargs("capacitance=%f", capacitance)
                || !$value$plusargs("turn_time=%f", turn_time))
            $fatal(1, "model_period_tb: give +swing +m +gain +turn +current +capacitance +turn_time");
        $display("integral = %.12e", ramp_integral(swing, m, gain, turn));
        $display("half_period = %.12e",
                 half_period(current, capacitance, swing, m, gain, turn, turn_time));
        $display("turning_share = %.12e", turning_share(swing, m, gain));
        $display("turn_voltage = %.12e", ramp_voltage(turn, swing, m, gain));
        $finish;
    end

endmodule
