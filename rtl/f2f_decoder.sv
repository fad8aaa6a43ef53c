// F-2F decoder for one magnetic-stripe track, clocked at 500 kHz.

module f2f_decoder (
    input  logic clk,
    input  logic rst_n,
    input  logic rx,
    output logic card_present,
    output logic data,
    output logic strobe
);

    // Intervals are held in quarter clocks, so the polarity share (a clock sum over four) is exact.
    localparam int QuarterWidth = 20;
    localparam int ProductWidth = QuarterWidth + 4;

    typedef logic [QuarterWidth-1:0] quarter_t;
    typedef logic [ProductWidth-1:0] product_t;

    // SYNCHRONISER

    logic rx_meta;
    logic rx_sync;
    logic rx_last;  // RX level of the interval that ends at a transition
    logic transition;

    // No reset on these flops, so they follow RX through reset and its release makes no
    // transition at either RX level. rst_n must stay low for three clocks to fill them.
    always_ff @(posedge clk) begin
        rx_meta <= rx;
        rx_sync <= rx_meta;
        rx_last <= rx_sync;
    end

    assign transition = rx_sync != rx_last;

    // INTERVAL COUNTER

    logic [15:0] count;  // clocks since the last transition
    logic        saturated;

    assign saturated = &count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '1;
        end else if (transition) begin
            count <= 16'd1;
        end else if (!saturated) begin
            count <= count + 16'd1;
        end
    end

    // DECODER STATE

    quarter_t                       history [4];     // last whole cells, newest first
    logic [2:0]                     cells;           // valid entries in history
    logic                           started;         // a first transition has been seen
    logic                           mid_seen;        // the open cell holds a mid-cell transition
    quarter_t                       since_boundary;
    logic signed [QuarterWidth-1:0] share;           // for an interval at outer_level
    logic                           outer_level;

    // INTERVAL AND T0

    quarter_t                       raw_interval;
    logic signed [QuarterWidth:0]   corrected;
    quarter_t                       interval;
    quarter_t                       distance;        // from the last cell boundary
    logic [QuarterWidth+1:0]        sum_of_two;
    logic [QuarterWidth+1:0]        sum_of_four;
    quarter_t                       t0;

    assign raw_interval = {{(QuarterWidth - 18) {1'b0}}, count, 2'b00};

    always_comb begin
        if (rx_last == outer_level) begin
            corrected = $signed({1'b0, raw_interval}) - share;
        end else begin
            corrected = $signed({1'b0, raw_interval}) + share;
        end
    end

    assign interval = corrected[QuarterWidth] ? '0 : corrected[QuarterWidth-1:0];
    assign distance = since_boundary + interval;

    assign sum_of_two  = {2'b00, history[0]} + {2'b00, history[1]};
    assign sum_of_four = sum_of_two + {2'b00, history[2]} + {2'b00, history[3]};

    // Until the fourth cell is in, T0 is the mean of the last two cells rather than three,
    // because an even count holds both RX levels equally and the polarity skew cancels.
    assign t0 = (cells == 3'd4) ? QuarterWidth'(sum_of_four >> 2) : QuarterWidth'(sum_of_two >> 1);

    // CLASSIFICATION

    logic     mid_cell;
    logic     differs;
    logic     timeout;
    quarter_t step;

    assign mid_cell = product_t'(distance) * product_t'(10) < product_t'(t0) * product_t'(7);

    assign step    = (raw_interval > history[0]) ? raw_interval - history[0] : history[0] - raw_interval;
    assign differs = product_t'(step) * product_t'(10) > product_t'(history[0]) * product_t'(3);

    // T0 is held in quarter clocks, so a count of clocks equal to it spans four T0. A saturated
    // count also ends the card, because four T0 of a slow card can exceed the counter.
    assign timeout = saturated || ({4'b0000, count} >= t0);

    // polarity share of three zero intervals a, b, c, oldest first: (a + c - 2b) / 4
    logic signed [QuarterWidth+2:0] outer_excess;

    assign outer_excess = $signed({3'b000, history[1]}) + $signed({3'b000, raw_interval})
                        - $signed({2'b00, history[0], 1'b0});

    // SEQUENCE

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            card_present   <= 1'b0;
            data           <= 1'b0;
            strobe         <= 1'b0;
            history[0]     <= '0;
            history[1]     <= '0;
            history[2]     <= '0;
            history[3]     <= '0;
            cells          <= 3'd0;
            started        <= 1'b0;
            mid_seen       <= 1'b0;
            since_boundary <= '0;
            share          <= '0;
            outer_level    <= 1'b0;
        end else begin
            strobe <= 1'b0;

            if (!card_present) begin
                // acquisition on the sync zeros
                if (transition) begin
                    if (!started || saturated) begin
                        started <= 1'b1;
                        cells   <= 3'd0;
                    end else if (cells != 3'd0 && differs) begin
                        history[0] <= raw_interval;
                        cells      <= 3'd1;
                    end else begin
                        history[0] <= raw_interval;
                        history[1] <= history[0];
                        history[2] <= history[1];
                        history[3] <= history[2];
                        cells      <= cells + 3'd1;
                        if (cells == 3'd2) begin
                            card_present <= 1'b1;
                            outer_level  <= rx_last;
                            share        <= QuarterWidth'(outer_excess >>> 2);
                        end
                    end
                end
            end else if (transition) begin
                // decoding
                if (mid_cell) begin
                    since_boundary <= distance;
                    mid_seen       <= 1'b1;
                end else begin
                    history[0]     <= distance;
                    history[1]     <= history[0];
                    history[2]     <= history[1];
                    history[3]     <= history[2];
                    if (cells != 3'd4) cells <= cells + 3'd1;
                    data           <= mid_seen;
                    strobe         <= 1'b1;
                    mid_seen       <= 1'b0;
                    since_boundary <= '0;

                    // The first interval of a card runs long because its first pulse has no
                    // neighbour, so the share is measured again without it when the first
                    // decoded cell is a zero.
                    if (cells == 3'd3 && !mid_seen) begin
                        outer_level <= rx_last;
                        share       <= QuarterWidth'(outer_excess >>> 2);
                    end
                end
            end else if (timeout) begin
                card_present   <= 1'b0;
                started        <= 1'b0;
                cells          <= 3'd0;
                mid_seen       <= 1'b0;
                since_boundary <= '0;
            end
        end
    end

endmodule
