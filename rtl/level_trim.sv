// Level trim of one group

module level_trim (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic                  init_codes,
    input  logic [1:0]            group,
    input  logic [7:0][23:0]      decision,
    input  logic [3:0]            settle_words,
    input  logic [7:0]            pass_limit,
    input  logic [3:0]            pin_limit,
    input  logic [7:0]            tolerance,
    input  logic                  manual_write,
    input  logic [4:0]            manual_index,
    input  logic [5:0]            manual_code,
    output logic                  busy,
    output logic                  done,
    output logic                  flag_search,
    output logic                  flag_pinned,
    output logic                  flag_stall,
    output logic [1:0]            held_symbol,
    output logic [1:0][5:0][8:0]  search_code,
    output logic [7:0][2:0][5:0]  trim,
    output logic                  pass_done,
    output logic [7:0]            pass_count,
    output logic [1:0][2:0][16:0] step_sum,
    output logic [17:0]           target
);

    typedef enum logic [3:0] {
        IDLE, SETTLE, COUNT, DECIDE, DIVIDE, SUM, STEPS, MEDIAN, COMPARE, UPDATE, CHECK
    } state_t;

    localparam logic [5:0] MIDSCALE = 6'd32;

    // Slicer arrays are indexed 6 * pair + slicer and segment arrays 3 * pair + segment,
    // with pair 0 or 1 inside the group. Levels, steps and the target are in 1/16 mV.
    state_t            state;
    logic [1:0]        level;
    logic [3:0]        bit_index;
    logic [3:0]        settle_count;
    logic [5:0]        word_count;
    logic [2:0]        index;
    logic [11:0][8:0]  kept;
    logic [11:0][8:0]  probe;
    logic [11:0][8:0]  ones;
    logic [11:0][2:0]  ones_in_word;
    logic [11:0]       above;
    logic [11:0]       at_end;
    logic [11:0][8:0]  last_ones;
    logic [11:0]       last_above;
    logic [11:0][3:0]  fraction;
    logic              extra;
    logic [3:0]        divide_index;
    logic [2:0]        divide_step;
    logic [8:0]        remainder;
    logic [8:0]        divisor;
    logic [3:0]        quotient;
    logic [8:0]        count_low;
    logic [8:0]        count_high;
    logic [7:0][15:0]  level_sum;
    logic [5:0][16:0]  steps;
    logic [5:0][18:0]  error;
    logic [5:0]        too_high;
    logic [5:0]        too_low;
    logic [5:0]        pinned_segment;
    logic [1:0][17:0]  group_trim;
    logic [5:0][5:0]   group_code;
    logic [35:0]       group_next;
    logic [143:0]      trim_flat;
    logic [11:0][8:0]  ones_next;
    logic              first_pass;
    logic [1:0]        within_run;
    logic [3:0]        pin_run;
    logic [16:0]       median_value;
    logic [16:0]       middle_value;
    logic              middle;
    logic              median_add;
    logic [23:0]       manual_select;
    logic [2:0]        rank;
    logic [18:0]       limit;
    logic [1:0][15:0]  slicer_level;

    assign busy        = state != IDLE;
    assign held_symbol = level;
    assign step_sum    = steps;

    // Twice a step against the sum of the two middle steps, so the tolerance scales by 12.
    assign limit       = {7'd0, tolerance, 3'd0} + {8'd0, tolerance, 2'd0};

    // slicer datapath
    for (genvar p = 0; p < 2; p++) begin : pair
        logic [23:0] pair_decision;
        assign pair_decision = decision[2*group + p];

        for (genvar j = 0; j < 6; j++) begin : slicer
            localparam int S = 6*p + j;
            localparam int T = j % 3;
            localparam int E = j / 3;

            // four decisions a word on this slicer's clock edge
            assign ones_in_word[S] = 3'(pair_decision[3*E + T]) + 3'(pair_decision[3*(E+2) + T])
                                   + 3'(pair_decision[3*(E+4) + T]) + 3'(pair_decision[3*(E+6) + T]);

            // Codes are searched as offset binary. Flipping the top bit gives the two's complement code.
            assign search_code[p][j] = {~probe[S][8], probe[S][7:0]};
            assign above[S]          = ones[S] >= 9'd128;
            assign ones_next[S]      = ones[S] + 9'(ones_in_word[S]);
            assign at_end[S]         = kept[S] == 9'd0 || kept[S] == 9'd511;
        end
    end

    // trim codes of the group
    assign group_trim = trim_flat[36*group +: 36];

    for (genvar s = 0; s < 6; s++) begin : segment
        assign group_code[s]     = group_trim[s / 3][6*(s % 3) +: 6];
        assign error[s]          = {steps[s][16], steps[s], 1'b0} - {target[17], target};
        assign pinned_segment[s] = (too_high[s] && group_code[s] == 6'd0)
                                   || (too_low[s] && group_code[s] == 6'd63);
    end

    // next codes of the group, one code toward the target
    for (genvar s = 0; s < 6; s++) begin : step_code
        assign group_next[6*s +: 6] = pinned_segment[s] ? group_code[s]
                                      : too_high[s] ? group_code[s] - 6'd1
                                      : too_low[s]  ? group_code[s] + 6'd1
                                      : group_code[s];
    end

    assign trim = trim_flat;

    // one segment for a register write
    assign manual_select = manual_write && state == IDLE && manual_index[1:0] != 2'd3
                           ? 24'd1 << (3*manual_index[4:2] + manual_index[1:0]) : '0;

    always_ff @(posedge clk or negedge rst_n) begin
        int s;
        if (!rst_n) begin
            trim_flat <= {24{MIDSCALE}};
        end else if (init_codes) begin
            trim_flat <= {24{MIDSCALE}};
        end else if (|manual_select) begin
            for (s = 0; s < 24; s++)
                if (manual_select[s])
                    trim_flat[6*s +: 6] <= manual_code;
        end else if (state == UPDATE) begin
            trim_flat[36*group +: 36] <= group_next;
        end
    end

    // Counts at the codes just below and above the 50 % point of the slicer being divided
    assign count_low  = last_above[divide_index] ? last_ones[divide_index] : ones[divide_index];
    assign count_high = last_above[divide_index] ? ones[divide_index] : last_ones[divide_index];

    // levels of the slicers being summed
    always_comb begin
        slicer_level[0] = {3'b000, kept[index], fraction[index]} - 16'd4096;
        slicer_level[1] = {3'b000, kept[6 + index], fraction[6 + index]} - 16'd4096;
    end

    // rank of one step among the six
    always_comb begin
        int j;
        median_value = steps[index];
        rank = '0;
        for (j = 0; j < 6; j++)
            if (j != int'(index)) begin
                if ($signed(steps[j]) < $signed(median_value))
                    rank = rank + 3'd1;
                else if (steps[j] == median_value && j < int'(index))
                    rank = rank + 3'd1;
            end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        int s, p, k;
        // The search and its sums are set up when a group starts, so only the state, the held
        // level, the pass count and the pulses to the sequencer are reset.
        if (!rst_n) begin
            state        <= IDLE;
            level        <= '0;
            pass_count   <= '0;
            pass_done    <= 1'b0;
            done         <= 1'b0;
            flag_search  <= 1'b0;
            flag_pinned  <= 1'b0;
            flag_stall   <= 1'b0;
        end else begin
            pass_done   <= 1'b0;
            done        <= 1'b0;
            flag_search <= 1'b0;
            flag_pinned <= 1'b0;
            flag_stall  <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        first_pass   <= 1'b1;
                        within_run   <= '0;
                        pin_run      <= '0;
                        pass_count   <= '0;
                        target       <= '0;
                        level        <= '0;
                        bit_index    <= 4'd8;
                        kept         <= '0;
                        probe        <= {12{9'h100}};
                        extra        <= 1'b0;
                        settle_count <= '0;
                        state        <= SETTLE;
                    end

                    SETTLE: begin
                        ones         <= '0;
                        word_count   <= '0;
                        settle_count <= settle_count + 4'd1;
                        if (settle_count == settle_words)
                            state <= COUNT;
                    end

                    // 64 words give 256 decisions a slicer
                    COUNT: begin
                        ones <= ones_next;
                        word_count <= word_count + 6'd1;
                        if (word_count == 6'd63) begin
                            divide_index <= '0;
                            divide_step  <= '0;
                            if (extra)
                                state <= DIVIDE;
                            else
                                state <= DECIDE;
                        end
                    end

                    // fraction = 16 (low - 128) / (low - high), one bit a cycle for each slicer
                    DIVIDE: begin
                        if (divide_step == 3'd0) begin
                            remainder   <= count_low - 9'd128;
                            divisor     <= count_low - count_high;
                            quotient    <= '0;
                            divide_step <= 3'd1;
                        end else begin
                            if ({remainder, 1'b0} >= {1'b0, divisor}) begin
                                remainder <= {remainder[7:0], 1'b0} - divisor;
                                quotient  <= {quotient[2:0], 1'b1};
                            end else begin
                                remainder <= {remainder[7:0], 1'b0};
                                quotient  <= {quotient[2:0], 1'b0};
                            end
                            divide_step <= divide_step + 3'd1;
                        end

                        // A count that noise put on the wrong side gives an end of the code.
                        if (divide_step == 3'd5) begin
                            if (count_low < 9'd128)
                                fraction[divide_index] <= 4'd0;
                            else if (count_high >= 9'd128)
                                fraction[divide_index] <= 4'd15;
                            else
                                fraction[divide_index] <= quotient;
                            divide_step  <= '0;
                            divide_index <= divide_index + 4'd1;
                            if (divide_index == 4'd11) begin
                                index <= '0;
                                level_sum[{1'b0, level}] <= '0;
                                level_sum[{1'b1, level}] <= '0;
                                state <= SUM;
                            end
                        end
                    end

                    // keep the trial bit where the level is above the threshold
                    DECIDE: begin
                        for (s = 0; s < 12; s++)
                            if (above[s])
                                kept[s] <= probe[s];
                        settle_count <= '0;

                        // Probe the neighbouring code too, so that the 50 % point can be
                        // interpolated between the two counts that bracket it.
                        if (bit_index == 4'd0) begin
                            last_ones  <= ones;
                            last_above <= above;
                            for (s = 0; s < 12; s++)
                                probe[s] <= above[s] ? probe[s] + 9'd1 : probe[s] - 9'd1;
                            extra <= 1'b1;
                            state <= SETTLE;
                        end else begin
                            bit_index <= bit_index - 4'd1;
                            for (s = 0; s < 12; s++)
                                probe[s] <= (above[s] ? probe[s] : kept[s]) | (9'd1 << (bit_index - 4'd1));
                            state <= SETTLE;
                        end
                    end

                    // sum the six slicers' levels of each pair
                    SUM: begin
                        if (index == 3'd0 && |at_end) begin
                            flag_search <= 1'b1;
                            state       <= IDLE;
                        end else begin
                            level_sum[{1'b0, level}] <= level_sum[{1'b0, level}] + slicer_level[0];
                            level_sum[{1'b1, level}] <= level_sum[{1'b1, level}] + slicer_level[1];
                            index <= index + 3'd1;
                            if (index == 3'd5) begin
                                if (level == 2'd3) begin
                                    state <= STEPS;
                                end else begin
                                    level        <= level + 2'd1;
                                    bit_index    <= 4'd8;
                                    kept         <= '0;
                                    probe        <= {12{9'h100}};
                                    extra        <= 1'b0;
                                    settle_count <= '0;
                                    state        <= SETTLE;
                                end
                            end
                        end
                    end

                    STEPS: begin
                        for (p = 0; p < 2; p++)
                            for (k = 0; k < 3; k++)
                                steps[3*p + k] <= 17'($signed(level_sum[4*p + k + 1]))
                                                  - 17'($signed(level_sum[4*p + k]));
                        index      <= '0;
                        median_add <= 1'b0;
                        if (first_pass)
                            state <= MEDIAN;
                        else
                            state <= COMPARE;
                    end

                    // The target is the mean of the two middle steps, held as their sum.
                    // Rank in one cycle and add in the next, to keep the path short.
                    MEDIAN: begin
                        if (!median_add) begin
                            middle       <= rank == 3'd2 || rank == 3'd3;
                            middle_value <= median_value;
                        end else begin
                            if (middle)
                                target <= target + 18'($signed(middle_value));
                            index <= index + 3'd1;
                            if (index == 3'd5)
                                state <= COMPARE;
                        end
                        median_add <= ~median_add;
                    end

                    COMPARE: begin
                        for (s = 0; s < 6; s++) begin
                            too_high[s] <= $signed(error[s]) > $signed(limit);
                            too_low[s]  <= $signed(error[s]) < -$signed(limit);
                        end
                        state <= UPDATE;
                    end

                    UPDATE: begin
                        within_run <= (|too_high || |too_low) ? 2'd0
                                      : (within_run == 2'd2 ? 2'd2 : within_run + 2'd1);
                        pin_run    <= |pinned_segment ? (pin_run == 4'hF ? 4'hF : pin_run + 4'd1) : 4'd0;
                        pass_count <= pass_count == 8'hFF ? 8'hFF : pass_count + 8'd1;
                        first_pass <= 1'b0;
                        pass_done  <= 1'b1;
                        state      <= CHECK;
                    end

                    CHECK: begin
                        if (within_run == 2'd2) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (pin_run != 4'd0 && pin_run >= pin_limit) begin
                            flag_pinned <= 1'b1;
                            state       <= IDLE;
                        end else if (pass_count >= pass_limit) begin
                            flag_stall <= 1'b1;
                            state      <= IDLE;
                        end else begin
                            level        <= '0;
                            bit_index    <= 4'd8;
                            kept         <= '0;
                            probe        <= {12{9'h100}};
                            extra        <= 1'b0;
                            settle_count <= '0;
                            state        <= SETTLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
