// Real-number model of the read channel, from the head EMF to the comparator decision.

`timescale 1ns / 1ps

module channel_model (
    input  real  head_emf,    // V, across the head's winding
    output real  preamp_out,  // V, OUT - VREF
    output logic decision     // comparator output, high above the upper trip point
);

    // FIGURES
    // Typical values from the block benches at tt. The model bench fits them again at its corner
    // and passes them as plusargs (+gain=29.8 and so on).

    real step_ns        = 20.0;
    real head_ohm       = 250.0;    // bench head
    real head_henry     = 5.0e-3;
    real input_ohm      = 22.0e3;   // preamp differential input resistance
    real gain           = 29.8;     // V/V from the head EMF, mid-band
    real highpass_hz    = 8.0;      // offset-null loop
    real pole1_hz       = 400.0e3;
    real pole2_hz       = 2.0e6;
    real offset_mv      = -0.5;     // OUT - VREF with the head quiet
    real trip_up_mv     = 30.0;
    real trip_down_mv   = -30.0;
    real delay_up_5_us  = 1.0;      // at an input slope of 5 mV/us
    real delay_up_25_us = 0.4;      // at 25 mV/us
    real delay_down_5_us  = 1.0;
    real delay_down_25_us = 0.4;

    real value;

    task automatic take(input string name, inout real figure);
        if ($value$plusargs({name, "=%g"}, value)) figure = value;
    endtask

    task automatic take_plusargs();
        take("step_ns", step_ns);
        take("head_ohm", head_ohm);
        take("head_henry", head_henry);
        take("input_ohm", input_ohm);
        take("gain", gain);
        take("highpass_hz", highpass_hz);
        take("pole1_hz", pole1_hz);
        take("pole2_hz", pole2_hz);
        take("offset_mv", offset_mv);
        take("trip_up_mv", trip_up_mv);
        take("trip_down_mv", trip_down_mv);
        take("delay_up_5_us", delay_up_5_us);
        take("delay_up_25_us", delay_up_25_us);
        take("delay_down_5_us", delay_down_5_us);
        take("delay_down_25_us", delay_down_25_us);
    endtask

    // STATE

    localparam real Pi = 3.141592653589793;

    real head_current = 0.0;  // A
    real null_level   = 0.0;  // V at the preamp input, removed by the null loop
    real stage1       = 0.0;  // V, first pole
    real stage2       = 0.0;  // V, second pole
    real output_v     = 0.0;  // V, OUT - VREF
    real previous     = 0.0;
    real step_s;
    real head_share;
    real null_share;
    real pole1_share;
    real pole2_share;
    real preamp_gain;
    real input_v;
    real crossing_ns;
    real slope;

    bit  upper    = 1'b0;  // threshold in use is the lower one
    bit  pending  = 1'b0;
    real edge_ns;

    assign preamp_out = output_v;

    initial decision = 1'b0;

    // Exact one-pole steps for an input held over the step.
    function automatic real share(input real rate_per_s);
        return 1.0 - $exp(-rate_per_s * step_s);
    endfunction

    // Share of the last step spent past the trip point, by linear interpolation. A signal that was
    // already past it (the first step, or a window that moved) trips at once.
    function automatic real fraction(input real beyond, input real change);
        return (change > beyond) ? beyond / change : 0.0;
    endfunction

    // Delay after a trip-point crossing, a power law through the two measured slopes.
    function automatic real delay_ns(input real slope_mv_per_us, input real at_5, input real at_25);
        real exponent = $ln(at_5 / at_25) / $ln(5.0);
        real clipped  = (slope_mv_per_us < 0.1) ? 0.1 : slope_mv_per_us;
        return 1.0e3 * at_5 * $pow(clipped / 5.0, -exponent);
    endfunction

    // A testbench that changes a figure between records calls update() to take it in.
    task automatic update();
        step_s      = step_ns * 1.0e-9;
        head_share  = share((head_ohm + input_ohm) / head_henry);
        null_share  = share(2.0 * Pi * highpass_hz);
        pole1_share = share(2.0 * Pi * pole1_hz);
        pole2_share = share(2.0 * Pi * pole2_hz);
        preamp_gain = gain * (head_ohm + input_ohm) / input_ohm;
    endtask

    // CHANNEL

    initial begin
        take_plusargs();
        update();

        forever begin
            #(step_ns);

            // head and input resistance
            head_current += head_share * (head_emf / (head_ohm + input_ohm) - head_current);
            input_v = input_ohm * head_current;

            // preamplifier
            null_level += null_share * (input_v - null_level);
            stage1 += pole1_share * (preamp_gain * (input_v - null_level) - stage1);
            stage2 += pole2_share * (stage1 - stage2);
            output_v = stage2 + offset_mv * 1.0e-3;

            // comparator
            if (!upper && output_v > trip_up_mv * 1.0e-3) begin
                crossing_ns = $realtime - step_ns * fraction(output_v - trip_up_mv * 1.0e-3, output_v - previous);
                slope = (output_v - previous) / step_ns * 1.0e6;
                edge_ns = crossing_ns + delay_ns(slope, delay_up_5_us, delay_up_25_us);
                upper = 1'b1;
                pending = 1'b1;
            end else if (upper && output_v < trip_down_mv * 1.0e-3) begin
                crossing_ns = $realtime - step_ns * fraction(trip_down_mv * 1.0e-3 - output_v, previous - output_v);
                slope = (previous - output_v) / step_ns * 1.0e6;
                edge_ns = crossing_ns + delay_ns(slope, delay_down_5_us, delay_down_25_us);
                upper = 1'b0;
                pending = 1'b1;
            end
            previous = output_v;

            if (pending && $realtime >= edge_ns) begin
                decision = upper;
                pending = 1'b0;
            end
        end
    end

endmodule
