`timescale 1ns / 1ps

module f2f_decoder_tb;

    // SETTINGS

    localparam real ClockPeriod = 2000.0;   // ns, 500 kHz
    localparam real NominalCell = 50000.0;  // ns, 20 kbit/s
    localparam int  MaxBits     = 512;
    localparam int  MaxEdges    = 2 * MaxBits + 64;
    localparam int  MaxEvents   = 16;
    localparam int  MaxMisses   = 16;
    localparam real Tail        = 8.0 * NominalCell;  // silence after the last edge of a case
    localparam real ClockSkew   = 0.25;               // ns, clock edges off the model's step grid
    localparam real RecordStart = 200000.0;           // ns from the case start to the first reversal
    localparam real HeadPeak    = 20.0e-3;            // V, EMF peak at the record's nominal speed
    localparam int  IdleSteps   = 1000;               // model steps in one idle step

    // DUT

    logic clk = 1'b0;
    logic rst_n;
    logic rx;
    logic rx_direct;
    bit   use_model = 1'b0;
    logic card_present;
    logic data;
    logic strobe;

    // Model steps and EMF updates fall on whole or half nanoseconds, so the clock is skewed by a
    // quarter nanosecond to keep RX from changing on a clock edge.
    initial begin
        #(ClockSkew);
        forever #(ClockPeriod / 2) clk = ~clk;
    end

    f2f_decoder dut (
        .clk(clk),
        .rst_n(rst_n),
        .rx(rx),
        .card_present(card_present),
        .data(data),
        .strobe(strobe)
    );

    // CHANNEL MODEL

    real  head_emf = 0.0;
    real  preamp_out;
    logic decision;

    channel_model model (
        .head_emf(head_emf),
        .preamp_out(preamp_out),
        .decision(decision)
    );

    assign rx = use_model ? decision : rx_direct;

    // RANDOM NUMBERS

    int unsigned random_state;

    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return real'(random_state) / 4294967296.0;
    endfunction

    // RECORD AND FLUX REVERSALS

    bit  record_bits [MaxBits];
    int  record_length;
    real cell_length [MaxBits];        // ns
    real mid_fraction [MaxBits];       // mid-cell reversal of a one, as a fraction of its cell

    real reversal_time [MaxEdges];     // ns from the swipe start
    int  reversal_starts [MaxEdges];   // cell that begins at this reversal, or -1
    int  reversal_ends [MaxEdges];     // cell that ends at this reversal, or -1
    int  reversal_count;

    function automatic void set_sync_record(input int data_length);
        record_length = 4 + data_length + 2;
        for (int i = 0; i < record_length; i++) begin
            record_bits[i] = 1'b0;
            mid_fraction[i] = 0.5;
        end
    endfunction

    function automatic void set_standard_record();
        bit [7:0] byte_value = 8'b10110010;
        set_sync_record(8);
        for (int i = 0; i < 8; i++) record_bits[4 + i] = byte_value[7 - i];
    endfunction

    function automatic void set_random_record(input int data_length);
        set_sync_record(data_length);
        for (int i = 0; i < data_length; i++) record_bits[4 + i] = uniform() < 0.5;
    endfunction

    // Each cell is longer than the one before by the factor (1 + step).
    function automatic void set_speed_ramp(input real cell_time, input real step);
        cell_length[0] = cell_time;
        for (int i = 1; i < record_length; i++) cell_length[i] = cell_length[i-1] * (1.0 + step);
    endfunction

    // Random walk of +-step a cell, turned back at +-limit around the nominal cell.
    function automatic void set_speed_walk(input real cell_time, input real step, input real limit);
        real factor = 1.0;
        real change;
        for (int i = 0; i < record_length; i++) begin
            cell_length[i] = cell_time * factor;
            change = (uniform() < 0.5) ? 1.0 - step : 1.0 + step;
            if (factor * change > 1.0 + limit || factor * change < 1.0 - limit) change = 2.0 - change;
            factor = factor * change;
        end
    endfunction

    // Speed runs linearly from 1 to 1 + change along the record, on top of the random walk.
    function automatic void set_speed_profile(input real cell_time, input real change,
                                              input real step, input real limit);
        set_speed_walk(cell_time, step, limit);
        for (int i = 0; i < record_length; i++)
            cell_length[i] = cell_length[i] / (1.0 + change * i / (record_length - 1));
    endfunction

    function automatic void place_reversals();
        real t = 0.0;
        reversal_count = 0;
        for (int i = 0; i < record_length; i++) begin
            reversal_time[reversal_count]   = t;
            reversal_starts[reversal_count] = i;
            reversal_ends[reversal_count]   = i - 1;
            reversal_count++;
            if (record_bits[i]) begin
                reversal_time[reversal_count]   = t + cell_length[i] * mid_fraction[i];
                reversal_starts[reversal_count] = -1;
                reversal_ends[reversal_count]   = -1;
                reversal_count++;
            end
            t = t + cell_length[i];
        end
        reversal_time[reversal_count]   = t;
        reversal_starts[reversal_count] = -1;
        reversal_ends[reversal_count]   = record_length - 1;
        reversal_count++;
    endfunction

    function automatic real local_cell(input int k);
        if (reversal_starts[k] >= 0) return cell_length[reversal_starts[k]];
        if (reversal_ends[k] >= 0) return cell_length[reversal_ends[k]];
        return cell_length[reversal_ends[k+1]];
    endfunction

    // SHIFTED EDGES
    // A reversal after a whole cell of silence fires early by isi (scaled with the card speed).
    // Even reversals move by -skew/2 and odd ones by +skew/2, so every interval that starts on
    // an even reversal is longer by skew and every other interval shorter by skew.

    function automatic void shift_edges(input real isi, input real skew);
        real gap;
        for (int k = reversal_count - 1; k >= 0; k--) begin
            gap = (k == 0) ? 1.0e9 : reversal_time[k] - reversal_time[k-1];
            if (gap > 0.75 * local_cell(k)) reversal_time[k] -= isi * local_cell(k) / NominalCell;
            reversal_time[k] += (k % 2 == 0) ? -skew / 2.0 : skew / 2.0;
        end
    endfunction

    // HEAD EMF
    // Alternating Lorentzian pulses of PW50 = 0.15 cell, one at each reversal, whose peak follows
    // the local speed. Each pulse is summed over three of the longest cells either side of it,
    // where its tail is under 0.1% of its peak.

    real pulse_time [MaxEdges];   // ns from the EMF origin
    real pulse_peak [MaxEdges];   // V, signed
    real pulse_scale [MaxEdges];  // 2 / PW50, per ns
    int  pulse_count;
    int  pulse_first;             // first pulse within reach
    real pulse_reach;             // ns
    real model_step;              // ns, the model's step while a record plays
    int  sample_steps;            // model steps between exact sums of the pulses

    function automatic real longest_cell();
        real longest = 0.0;
        for (int i = 0; i < record_length; i++) if (cell_length[i] > longest) longest = cell_length[i];
        return longest;
    endfunction

    // At least ten exact sums in the narrowest PW50, so the interpolated EMF is off by under 1%
    // of the peak at the top of a pulse and by under 0.01% where the comparator trips.
    function automatic void set_sampling(input real shortest_cell);
        sample_steps = $rtoi($floor(0.15 * shortest_cell / 10.0 / model_step));
        if (sample_steps < 1) sample_steps = 1;
    endfunction

    function automatic void set_pulses(input real peak, input real cell_time);
        real shortest = 1.0e12;
        for (int k = 0; k < reversal_count; k++) begin
            pulse_time[k]  = reversal_time[k];
            pulse_peak[k]  = ((k % 2 == 0) ? peak : -peak) * cell_time / local_cell(k);
            pulse_scale[k] = 2.0 / (0.15 * local_cell(k));
            if (local_cell(k) < shortest) shortest = local_cell(k);
        end
        pulse_count = reversal_count;
        pulse_reach = 3.0 * longest_cell();
        set_sampling(shortest);
    endfunction

    // Times must not fall back between calls.
    function automatic real emf_sum(input real t);
        real v = 0.0;
        real x;
        while (pulse_first < pulse_count && pulse_time[pulse_first] < t - pulse_reach) pulse_first++;
        for (int k = pulse_first; k < pulse_count && pulse_time[k] < t + pulse_reach; k++) begin
            x = (t - pulse_time[k]) * pulse_scale[k];
            v += pulse_peak[k] / (1.0 + x * x);
        end
        return v;
    endfunction

    // The EMF moves half a model step after each step of the model, so neither process sees the
    // other mid-update in either simulator. The pulses are summed every sample_steps and
    // interpolated linearly in between, to keep Icarus within its time budget.
    task automatic play_emf(input real origin, input real stop);
        real t;
        real now_v;
        real next_v;
        real slope;

        t = ($floor($realtime / model_step) + 0.5) * model_step;
        if (t <= $realtime) t += model_step;
        #(t - $realtime);

        pulse_first = 0;
        t = $realtime - origin;
        next_v = emf_sum(t);
        while ($realtime < stop) begin
            now_v = next_v;
            next_v = emf_sum(t + sample_steps * model_step);
            slope = (next_v - now_v) / sample_steps;
            for (int j = 0; j < sample_steps; j++) begin
                head_emf = now_v + slope * j;
                #(model_step);
            end
            t += sample_steps * model_step;
        end
        head_emf = 0.0;
    endtask

    // MODEL FIGURES

    real base_gain;
    real base_offset_mv;

    // Read after time 0, once the model has taken its plusargs.
    task automatic take_model_figures();
        model_step     = model.step_ns;
        base_gain      = model.gain;
        base_offset_mv = model.offset_mv;
        if (model_step < 1.0 || model_step != $floor(model_step))
            $fatal(1, "model step of %g ns is not a whole number of ns", model_step);
    endtask

    // The trip points sit half the window either side of zero, and the offset moves OUT - VREF
    // against them.
    task automatic set_channel(input real gain_factor, input real window, input real offset);
        model.gain         = base_gain * gain_factor;
        model.trip_up_mv   = window / 2.0;
        model.trip_down_mv = -window / 2.0;
        model.offset_mv    = offset;
        model.update();
    endtask

    // Between records the model takes idle steps, a whole number of its own steps so that it
    // stays on its grid, because the edge-level cases hold hundreds of ms of silence.
    task automatic set_model_idle(input bit idle);
        model.step_ns = idle ? model_step * IdleSteps : model_step;
        model.update();
    endtask

    // EDGE LIST AND EXPECTATIONS

    real edge_time [MaxEdges];  // ns from the case start
    int  edge_count;
    bit  rx_level;              // RX after the last edge placed
    bit  rx_initial;

    real expected_time [MaxEdges];  // edge that ends the strobed cell
    bit  expected_bit [MaxEdges];
    int  expected_count;
    real rise_time [MaxEvents];
    int  rise_count;
    real fall_earliest [MaxEvents];
    real fall_latest [MaxEvents];
    int  fall_count;

    function automatic void start_case(input bit level);
        rx_initial = level;
        rx_level = level;
        edge_count = 0;
        expected_count = 0;
        rise_count = 0;
        fall_count = 0;
    endfunction

    function automatic void add_edge(input real t);
        edge_time[edge_count] = t;
        edge_count++;
        rx_level = ~rx_level;
    endfunction

    // Place the reversals at start. A reversal makes an edge only if it changes RX, which is high
    // after even reversals when first_level is 1. Reversals past the first kept are dropped.
    function automatic void commit_swipe(input real start, input bit first_level, input int kept);
        int received = 0;
        int acquired = -1;
        real last = 0.0;
        real t0;

        for (int k = 0; k < reversal_count && k < kept; k++) begin
            if (rx_level != (first_level ^ (k % 2 == 1))) begin
                add_edge(start + reversal_time[k]);
                received++;
                last = start + reversal_time[k];
                if (received == 4) begin
                    acquired = k;
                    rise_time[rise_count] = last;
                    rise_count++;
                end
                if (acquired >= 0 && reversal_ends[k] >= 0 && k > acquired) begin
                    expected_time[expected_count] = last;
                    expected_bit[expected_count] = record_bits[reversal_ends[k]];
                    expected_count++;
                end
            end
        end

        if (acquired >= 0) begin
            t0 = 0.0;
            for (int i = 0; i < 4; i++) t0 += cell_length[record_length - 1 - i] / 4.0;
            fall_earliest[fall_count] = last + 3.0 * t0;
            fall_latest[fall_count] = last + 5.0 * t0;
            fall_count++;
        end
    endfunction

    // OBSERVATION

    bit  observing = 1'b0;
    bit  reset_seen = 1'b0;
    real case_start;
    real strobe_time [MaxEdges];
    bit  strobe_data [MaxEdges];
    bit  strobe_used [MaxEdges];
    int  strobe_count;
    real seen_rise [MaxEvents];
    int  seen_rise_count;
    real seen_fall [MaxEvents];
    int  seen_fall_count;
    bit  card_last;
    int  unknown_count;

    int failures = 0;
    int bits_checked = 0;
    int setup_failures = 0;  // records whose comparator edges could not be used

    // outcome of the last case played
    int case_failures;
    int case_bits;
    int case_bit_failures;   // record bits read wrong or without a strobe
    int case_hard_failures;  // unknown outputs and comparator edges that do not pair
    int case_unknown;        // checks failed on an unknown output
    bit case_unpaired;

    always @(posedge clk) begin
        if (observing && rst_n === 1'b1) begin
            if (strobe === 1'b1 && strobe_count < MaxEdges) begin
                strobe_time[strobe_count] = $realtime - case_start;
                strobe_data[strobe_count] = data;
                strobe_used[strobe_count] = 1'b0;
                strobe_count++;
            end
            if (card_present === 1'b1 && card_last == 1'b0 && seen_rise_count < MaxEvents) begin
                seen_rise[seen_rise_count] = $realtime - case_start;
                seen_rise_count++;
            end
            if (card_present === 1'b0 && card_last == 1'b1 && seen_fall_count < MaxEvents) begin
                seen_fall[seen_fall_count] = $realtime - case_start;
                seen_fall_count++;
            end
            card_last = card_present;
        end
    end

    // Each output is tested alone, because Icarus 13 reports a concatenation of these nets as
    // unknown while every bit of it is known.
    function automatic bit outputs_unknown();
        return $isunknown(card_present) || $isunknown(data) || $isunknown(strobe);
    endfunction

    // unknown outputs, sampled on both clock edges once the first reset has been asserted
    always @(clk) begin
        if (reset_seen && outputs_unknown()) unknown_count++;
    end

    // COMPARATOR EDGES

    bit  recording = 1'b0;
    real decision_time [MaxEdges];  // ns from the case start
    bit  decision_level [MaxEdges];
    int  decision_count;

    always @(decision) begin
        if (recording) begin
            if (decision_count < MaxEdges) begin
                decision_time[decision_count] = $realtime - case_start;
                decision_level[decision_count] = decision;
            end
            decision_count++;
        end
    end

    // The k-th edge must rise for even k, as the k-th pulse is positive, and lie between the
    // reversals either side of its own. The paired edges then stand in for the reversals.
    function automatic bit pair_edges(input real start);
        real t;
        if (decision_count != reversal_count) return 1'b0;
        for (int k = 0; k < reversal_count; k++) begin
            t = decision_time[k] - start;
            if (decision_level[k] != (k % 2 == 0)) return 1'b0;
            if (k > 0 && t <= reversal_time[k-1]) return 1'b0;
            if (k < reversal_count - 1 && t >= reversal_time[k+1]) return 1'b0;
        end
        for (int k = 0; k < reversal_count; k++) reversal_time[k] = decision_time[k] - start;
        return 1'b1;
    endfunction

    // RUNNING A CASE

    // An output seen on the clock that follows its update lies between 3 and 4 clocks after
    // the RX edge, behind the two synchroniser flops. One clock of slack is allowed each side.
    function automatic bit in_window(input real seen, input real edge_at);
        return seen > edge_at + 2.0 * ClockPeriod && seen <= edge_at + 5.0 * ClockPeriod;
    endfunction

    // reset, then observation from its release
    task automatic open_case(input string name);
        case_failures = 0;
        case_hard_failures = 0;
        case_bit_failures = 0;
        case_bits = 0;
        case_unknown = 0;
        case_unpaired = 1'b0;
        rx_direct = rx_initial;
        rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(ClockPeriod / 4);
        if (outputs_unknown()) begin
            case_failures++;
            case_hard_failures++;
            case_unknown++;
            $display("  %s: an output is unknown in reset", name);
        end
        rst_n = 1'b1;

        case_start = $realtime;
        strobe_count = 0;
        seen_rise_count = 0;
        seen_fall_count = 0;
        card_last = 1'b0;
        unknown_count = 0;
        observing = 1'b1;
    endtask

    task automatic close_case(input string name);
        bit found;

        observing = 1'b0;
        case_failures += setup_failures;
        case_hard_failures += setup_failures;
        setup_failures = 0;

        // strobes against the record
        for (int j = 0; j < expected_count; j++) begin
            found = 1'b0;
            for (int s = 0; s < strobe_count && !found; s++) begin
                if (!strobe_used[s] && in_window(strobe_time[s], expected_time[j])) begin
                    strobe_used[s] = 1'b1;
                    found = 1'b1;
                    if (strobe_data[s] != expected_bit[j]) begin
                        case_failures++;
                        case_bit_failures++;
                        $display("  %s: bit %0d at %0.1f us read %0d", name, j,
                                 expected_time[j] / 1000.0, strobe_data[s]);
                    end
                end
            end
            if (!found) begin
                case_failures++;
                case_bit_failures++;
                $display("  %s: bit %0d at %0.1f us has no strobe", name, j, expected_time[j] / 1000.0);
            end
            case_bits++;
        end
        for (int s = 0; s < strobe_count; s++) begin
            if (!strobe_used[s]) begin
                case_failures++;
                $display("  %s: extra strobe at %0.1f us", name, strobe_time[s] / 1000.0);
            end
        end

        // card present
        if (seen_rise_count != rise_count) begin
            case_failures++;
            $display("  %s: card_present rose %0d times, expected %0d", name, seen_rise_count, rise_count);
        end else begin
            for (int i = 0; i < rise_count; i++) begin
                if (!in_window(seen_rise[i], rise_time[i])) begin
                    case_failures++;
                    $display("  %s: card_present rose at %0.1f us, expected after the edge at %0.1f us",
                             name, seen_rise[i] / 1000.0, rise_time[i] / 1000.0);
                end
            end
        end
        if (seen_fall_count != fall_count) begin
            case_failures++;
            $display("  %s: card_present fell %0d times, expected %0d", name, seen_fall_count, fall_count);
        end else begin
            for (int i = 0; i < fall_count; i++) begin
                if (seen_fall[i] < fall_earliest[i] || seen_fall[i] > fall_latest[i]) begin
                    case_failures++;
                    $display("  %s: card_present fell at %0.1f us, expected %0.1f to %0.1f us", name,
                             seen_fall[i] / 1000.0, fall_earliest[i] / 1000.0, fall_latest[i] / 1000.0);
                end
            end
        end

        if (unknown_count != 0) begin
            case_failures++;
            case_hard_failures++;
            case_unknown++;
            $display("  %s: %0d samples with an unknown output", name, unknown_count);
        end
    endtask

    // edges of the edge list on RX
    task automatic play_case(input string name);
        use_model = 1'b0;
        set_model_idle(1'b1);
        open_case(name);
        for (int i = 0; i < edge_count; i++) begin
            if (edge_time[i] > $realtime - case_start) #(edge_time[i] - ($realtime - case_start));
            rx_direct = ~rx_direct;
        end
        #(Tail);
        close_case(name);
    endtask

    // The comparator keeps its state from the record before, so a negative pulse is played
    // first when it is high, as every record starts on a positive pulse.
    task automatic park_decision(input string name, input real cell_time);
        if (decision) begin
            pulse_time[0]  = 2.0 * cell_time;
            pulse_peak[0]  = -HeadPeak;
            pulse_scale[0] = 2.0 / (0.15 * cell_time);
            pulse_count    = 1;
            pulse_reach    = 4.0 * cell_time;
            set_sampling(cell_time);
            play_emf($realtime, $realtime + 4.0 * cell_time);
            if (decision) begin
                setup_failures++;
                $display("  %s: the comparator stays high before the record", name);
            end
        end
    endtask

    // Reversals as head EMF through the model, then expectations from the comparator's edges.
    task automatic play_model_case(input string name, input real cell_time);
        real tail;
        real last_edge;

        start_case(1'b0);
        tail = 8.0 * longest_cell();
        if (tail < Tail) tail = Tail;
        use_model = 1'b1;
        set_model_idle(1'b0);
        park_decision(name, cell_time);
        set_pulses(HeadPeak, cell_time);

        open_case(name);
        decision_count = 0;
        recording = 1'b1;
        play_emf(case_start + RecordStart, case_start + RecordStart + pulse_time[pulse_count-1] + pulse_reach);
        last_edge = RecordStart + pulse_time[pulse_count-1];
        if (decision_count > 0 && decision_time[decision_count-1] > last_edge)
            last_edge = decision_time[decision_count-1];
        if (case_start + last_edge + tail > $realtime) #(case_start + last_edge + tail - $realtime);
        recording = 1'b0;

        if (pair_edges(RecordStart)) begin
            commit_swipe(RecordStart, 1'b1, reversal_count);
        end else begin
            setup_failures++;
            case_unpaired = 1'b1;
            $display("  %s: %0d comparator edges do not pair with %0d reversals", name,
                     decision_count, reversal_count);
        end
        close_case(name);
    endtask

    task automatic count_case(input string name);
        $display("case %s: bits %0d, failures %0d", name, case_bits, case_failures);
        failures += case_failures;
        bits_checked += case_bits;
    endtask

    task automatic run_case(input string name);
        play_case(name);
        count_case(name);
    endtask

    // Standard record with shifted edges. A positive skew lengthens the intervals at RX high.
    task automatic shifted_record(input string name, input real isi, input real skew,
                                  input real speed_step, input bit first_level, input bit lose_first);
        start_case(lose_first ? first_level : ~first_level);
        set_standard_record();
        set_speed_ramp(NominalCell, speed_step);
        place_reversals();
        shift_edges(isi, first_level ? skew : -skew);
        commit_swipe(200000.0, first_level, reversal_count);
        run_case(name);
    endtask

    task automatic lorentzian_swipe(input string name, input int data_length, input real gain,
                                    input real window, input real offset, input real cell_time,
                                    input real speed_step);
        set_random_record(data_length);
        set_speed_walk(cell_time, speed_step, 0.15);
        place_reversals();
        set_channel(gain, window, offset);
        play_model_case(name, cell_time);
    endtask

    task automatic lorentzian_record(input string name, input int data_length, input real gain,
                                     input real window, input real offset, input real cell_time,
                                     input real speed_step);
        lorentzian_swipe(name, data_length, gain, window, offset, cell_time, speed_step);
        count_case(name);
    endtask

    // KNOWN MISSES

    // Every known miss replays the 200-bit record of the default seed, so the misses differ
    // only in their analog conditions and a +seed run leaves the list valid.
    localparam int unsigned MissSeed = 32'h2f2f_0001;

    string miss_lines [MaxMisses];
    int    miss_line_count = 0;
    int    misses = 0;

    // A known miss that passes counts as a failure, so the list cannot go stale. Unknown
    // outputs and comparator edges that do not pair are never excused.
    task automatic lorentzian_miss(input string name, input real gain, input real window,
                                   input real offset, input real cell_time);
        random_state = MissSeed;
        lorentzian_swipe(name, 200, gain, window, offset, cell_time, 0.02);
        if (case_failures == 0) begin
            miss_lines[miss_line_count] = $sformatf("miss %s: passed", name);
            failures++;
        end else begin
            miss_lines[miss_line_count] = $sformatf("miss %s: %0d of %0d bits", name,
                                                    case_bit_failures, case_bits);
            misses++;
            failures += case_hard_failures;
        end
        miss_line_count++;
    endtask

    // LONG RECORDS
    // 200 random bits at 10 to 30 kbit/s, the card speeding up or slowing down by 30% along the
    // record, with a residual offset added to the model's own. The figures are the model's.

    localparam int unsigned LongSeed = 32'h2f2f_1000;
    localparam int          LongBits = 200;

    task automatic long_records();
        real   rate;
        int    percent;
        int    residual;
        int    records = 0;
        string name;
        string speed;

        for (int r = 0; r < 5; r++) begin
            for (int p = 0; p < 2; p++) begin
                for (int o = 0; o < 3; o++) begin
                    rate = 10.0e3 + 5.0e3 * r;
                    percent = (p == 0) ? 30 : -30;
                    residual = 10 * o - 10;
                    name = $sformatf("record_%0d", records);

                    random_state = LongSeed + records;
                    set_random_record(LongBits);
                    set_speed_profile(1.0e9 / rate, percent / 100.0, 0.02, 0.15);
                    place_reversals();
                    model.offset_mv = base_offset_mv + residual;
                    model.update();
                    play_model_case(name, 1.0e9 / rate);

                    speed = (percent > 0) ? $sformatf("+%0d%%", percent) : $sformatf("%0d%%", percent);
                    $display("record %0d kbit/s, speed %s, offset %0d mV: bits %0d, bit errors %0d, failures %0d, unpaired %0d, unknown %0d",
                             r * 5 + 10, speed, residual, case_bits, case_bit_failures, case_failures,
                             case_unpaired, case_unknown);
                    records++;
                end
            end
        end
        $display("records = %0d", records);
    endtask

    // CASES

    task automatic standard_cases();
        if (outputs_unknown()) begin
            failures++;
            $display("  reset_outputs_known: an output is unknown 1 ns after rst_n fell");
        end
        $display("case reset_outputs_known: bits 0, failures %0d", failures);

        // record edges: four zeros, 10110010, two zeros
        shifted_record("ideal", 0.0, 0.0, 0.0, 1'b1, 1'b0);
        shifted_record("isi_6us", 6000.0, 0.0, 0.0, 1'b1, 1'b0);
        shifted_record("isi_skew_1us", 6000.0, 1000.0, 0.0, 1'b1, 1'b0);
        shifted_record("isi_skew_2us", 6000.0, 2000.0, 0.0, 1'b1, 1'b0);
        shifted_record("isi_skew_minus_2us", 6000.0, -2000.0, 0.0, 1'b1, 1'b0);
        shifted_record("speed_up_2pct", 6000.0, 2000.0, -0.02, 1'b1, 1'b0);
        shifted_record("slow_down_2pct", 6000.0, 2000.0, 0.02, 1'b1, 1'b0);
        shifted_record("lost_first_edge", 6000.0, 2000.0, 0.0, 1'b1, 1'b1);

        // RX high through reset and a negative first pulse 50 us after release, where an edge
        // made by the reset would pass as a cell and raise card_present one edge early
        start_case(1'b1);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        shift_edges(6000.0, -2000.0);
        commit_swipe(56000.0, 1'b0, reversal_count);
        run_case("rx_high_at_reset");

        // exact clock counts: T0 is 30 clocks, so 20 clocks is a mid-cell edge and 21 is not
        start_case(1'b0);
        set_sync_record(3);
        record_bits[4] = 1'b1;
        mid_fraction[4] = 2.0 / 3.0;
        set_speed_ramp(60000.0, 0.0);
        place_reversals();
        commit_swipe(200000.0, 1'b1, reversal_count);
        set_sync_record(3);
        set_speed_ramp(60000.0, 0.0);
        cell_length[4] = 42000.0;
        place_reversals();
        commit_swipe(1.5e6, 1'b1, reversal_count);
        run_case("threshold_exact");

        // exact clock counts with every interval 2 clocks long at one RX level and 2 clocks short
        // at the other, which puts the first half of the one on 22 clocks before correction
        start_case(1'b0);
        set_sync_record(3);
        record_bits[4] = 1'b1;
        mid_fraction[4] = 2.0 / 3.0;
        set_speed_ramp(60000.0, 0.0);
        place_reversals();
        shift_edges(0.0, 4000.0);
        commit_swipe(200000.0, 1'b1, reversal_count);
        set_sync_record(3);
        record_bits[5] = 1'b1;
        mid_fraction[5] = 2.0 / 3.0;
        set_speed_ramp(60000.0, 0.0);
        place_reversals();
        shift_edges(0.0, -4000.0);
        commit_swipe(1.5e6, 1'b1, reversal_count);
        run_case("polarity_exact");

        // exact clock counts with a first interval 4 clocks long, as a first pulse without a
        // neighbour gives, then a zero of 22 clocks that the share measured on it would call a
        // mid-cell edge
        start_case(1'b0);
        set_sync_record(3);
        set_speed_ramp(60000.0, 0.0);
        cell_length[0] = 68000.0;
        cell_length[4] = 44000.0;
        place_reversals();
        commit_swipe(200000.0, 1'b1, reversal_count);
        run_case("first_interval_exact");

        // two stray edges 50 us apart and 76 us before the card, a gap 34% longer than a cell
        start_case(1'b0);
        add_edge(74000.0);
        add_edge(124000.0);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        commit_swipe(200000.0, 1'b1, reversal_count);
        run_case("stray_edges_near_card");

        // stray edge 150 ms before the card, so its interval saturates the counter
        start_case(1'b0);
        add_edge(1.0e6);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        shift_edges(6000.0, 2000.0);
        commit_swipe(151.0e6, 1'b1, reversal_count);
        run_case("stray_edge_saturated");

        // four stray edges 140 ms apart, whose saturated intervals must not make a card
        start_case(1'b0);
        for (int i = 0; i < 4; i++) add_edge(1.0e6 + i * 140.0e6);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        shift_edges(6000.0, 2000.0);
        commit_swipe(422.0e6, 1'b1, reversal_count);
        run_case("stray_edges_far_apart");

        // two stray edges 2 ms before the card, within the counter range
        start_case(1'b0);
        add_edge(100.0e3);
        add_edge(150.0e3);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        shift_edges(6000.0, 2000.0);
        commit_swipe(2.2e6, 1'b1, reversal_count);
        run_case("stray_edges_2ms");

        // aborted swipe of three edges, 1 ms of silence, then the card
        start_case(1'b0);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        shift_edges(6000.0, 2000.0);
        commit_swipe(200.0e3, 1'b1, 3);
        commit_swipe(1.35e6, 1'b0, reversal_count);
        run_case("aborted_swipe_3_edges");

        // aborted swipe that reaches card_present, times out, then the card
        start_case(1'b0);
        set_standard_record();
        set_speed_ramp(NominalCell, 0.0);
        place_reversals();
        shift_edges(6000.0, 2000.0);
        commit_swipe(200.0e3, 1'b1, 6);
        commit_swipe(1.5e6, 1'b1, reversal_count);
        run_case("aborted_swipe_6_edges");

        // long random records, Lorentzian pulses, speed walk of 2% a bit
        lorentzian_record("lorentzian_60mv", 120, 1.00, 60.0, 0.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_60mv_gain_up", 120, 1.05, 60.0, 3.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_60mv_gain_down", 120, 0.95, 60.0, -3.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_60mv_offset_6mv", 120, 1.00, 60.0, 6.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_60mv_offset_m6mv", 120, 0.95, 60.0, -6.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_80mv_gain_up", 120, 1.05, 80.0, 6.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_80mv_gain_down", 120, 0.95, 80.0, -6.0, NominalCell, 0.02);
        lorentzian_record("lorentzian_80mv_fast_card", 120, 1.05, 80.0, 4.0, 0.8 * NominalCell, 0.02);
        lorentzian_record("lorentzian_60mv_slow_card", 120, 0.95, 60.0, -4.0, 1.25 * NominalCell, 0.02);
        lorentzian_record("lorentzian_40mv_steady_gain_up", 120, 1.05, 40.0, 0.0, NominalCell, 0.0);
        lorentzian_record("lorentzian_40mv_steady_gain_down", 120, 0.95, 40.0, 0.0, NominalCell, 0.0);

        // 40 mV window with the speed walk, on the record of the known misses
        random_state = MissSeed;
        lorentzian_record("lorentzian_40mv_offset_6mv", 200, 1.00, 40.0, 6.0, NominalCell, 0.02);

        // 40 mV window with the speed walk, which the decoder does not yet meet
        lorentzian_miss("lorentzian_40mv_gain_up", 1.05, 40.0, 3.0, NominalCell);
        lorentzian_miss("lorentzian_40mv_offset_m6mv", 0.95, 40.0, -6.0, NominalCell);

        for (int i = 0; i < miss_line_count; i++) $display("%s", miss_lines[i]);
        $display("misses = %0d", misses);
        $display("failures = %0d", failures);
        $display("bits_checked = %0d", bits_checked);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", random_state)) random_state = 32'h2f2f_0001;
        rx_direct = 1'b0;
        #1;
        take_model_figures();
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        if ($test$plusargs("long_records")) long_records();
        else standard_cases();
        $finish;
    end

endmodule
