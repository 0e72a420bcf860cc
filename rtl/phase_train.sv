// Write-timing phase sweep

module phase_train (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic             all_slicers,
    input  logic [7:0]       settle_words,
    input  logic [7:0]       count_words,
    input  logic [7:0]       window_limit,
    input  logic             prbs_valid,
    input  logic [7:0][5:0]  slicer_error,
    input  logic             manual_write,
    input  logic [1:0]       manual_index,
    input  logic [6:0]       manual_code,
    output logic             busy,
    output logic             done,
    output logic             flag_phase,
    output logic [3:0][6:0]  phase
);

    typedef enum logic [2:0] {
        IDLE, SETTLE, COUNT, UPDATE, WRAP, CENTRE
    } state_t;

    state_t           state;
    logic [6:0]       code;
    logic [7:0]       word_count;
    logic [3:0]       error_now;
    logic [3:0]       error_seen;
    logic [3:0][6:0]  centre;
    logic [3:0]       found;
    logic [3:0]       single;
    logic             code_done;

    assign busy      = state != IDLE;
    assign code_done = state == UPDATE;

    // Each group keeps the run from code 0 apart until the end, where it joins the run
    // still open at code 127, so that a window across the wrap counts as one.
    for (genvar g = 0; g < 4; g++) begin : group
        logic       lead_open;
        logic [7:0] lead_length;
        logic       in_run;
        logic [6:0] run_start;
        logic [7:0] run_length;
        logic [6:0] best_start;
        logic [7:0] best_length;
        logic [1:0] long_runs;
        logic       any_error;
        logic [7:0] wrap_length;
        logic       closing;
        logic [6:0] closing_start;
        logic [7:0] closing_length;

        // collect this word's errors on the counted slicers
        assign error_now[g] = all_slicers ? |{slicer_error[2*g], slicer_error[2*g + 1]}
                                          : |{slicer_error[2*g][1], slicer_error[2*g][4],
                                              slicer_error[2*g + 1][1], slicer_error[2*g + 1][4]};

        // find the run that ends now, closed by an error or at the end through the wrap
        assign wrap_length    = (in_run ? run_length : 8'd0) + lead_length;
        assign closing        = state == UPDATE ? error_seen[g] && in_run
                              : state == WRAP && any_error && wrap_length != 8'd0;
        assign closing_start  = state == WRAP && !in_run ? 7'd0 : run_start;
        assign closing_length = state == WRAP ? wrap_length : run_length;

        assign centre[g] = best_start + 7'((best_length - 8'd1) >> 1);
        assign found[g]  = best_length != 8'd0;
        assign single[g] = long_runs == 2'd1;

        always_ff @(posedge clk) begin
            if (state == IDLE) begin
                lead_open   <= 1'b1;
                lead_length <= '0;
                in_run      <= 1'b0;
                best_length <= '0;
                long_runs   <= '0;
                any_error   <= 1'b0;
            end

            // extend or end the runs at each code
            if (state == UPDATE) begin
                if (error_seen[g]) begin
                    any_error <= 1'b1;
                    lead_open <= 1'b0;
                    in_run    <= 1'b0;
                end else if (lead_open) begin
                    lead_length <= lead_length + 8'd1;
                end else if (in_run) begin
                    run_length <= run_length + 8'd1;
                end else begin
                    in_run     <= 1'b1;
                    run_start  <= code;
                    run_length <= 8'd1;
                end
            end

            // count the long runs and keep the longest
            if (closing) begin
                if (closing_length >= window_limit && long_runs != 2'd2)
                    long_runs <= long_runs + 2'd1;
                if (closing_length > best_length) begin
                    best_start  <= closing_start;
                    best_length <= closing_length;
                end
            end
        end
    end

    // step the sweep counters
    always_ff @(posedge clk) begin
        case (state)
            IDLE: begin
                code       <= '0;
                word_count <= '0;
                error_seen <= '0;
            end

            SETTLE: begin
                error_seen <= '0;
                word_count <= word_count >= settle_words ? 8'd0 : word_count + 8'd1;
            end

            COUNT: if (prbs_valid) begin
                error_seen <= error_seen | error_now;
                word_count <= word_count + 8'd1;
            end

            UPDATE: begin
                code       <= code + 7'd1;
                word_count <= '0;
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        int g;
        if (!rst_n) begin
            state      <= IDLE;
            done       <= 1'b0;
            flag_phase <= 1'b0;
            phase      <= '0;
        end else begin
            done       <= 1'b0;
            flag_phase <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // A count of 0 words leaves the phase as it is.
                    IDLE: begin
                        if (start && count_words == 8'd0)
                            done <= 1'b1;
                        else if (start)
                            state <= SETTLE;
                        else if (manual_write)
                            phase[manual_index] <= manual_code;
                    end

                    // move every group to the code and wait for the clock and the decisions
                    SETTLE: begin
                        phase <= {4{code}};
                        if (word_count >= settle_words)
                            state <= COUNT;
                    end

                    COUNT: begin
                        if (prbs_valid && word_count == count_words - 8'd1)
                            state <= UPDATE;
                    end

                    UPDATE: begin
                        if (code == 7'd127)
                            state <= WRAP;
                        else
                            state <= SETTLE;
                    end

                    WRAP: state <= CENTRE;

                    // accept one run at least the limit long in every group, or flag
                    CENTRE: begin
                        for (g = 0; g < 4; g++)
                            if (found[g])
                                phase[g] <= centre[g];
                        if (&single)
                            done <= 1'b1;
                        else
                            flag_phase <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
