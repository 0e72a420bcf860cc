// Phase sweep against fixed open codes

`timescale 1ps/1ps

module phase_train_bench;
    `include "phase_train_case.svh"

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic [7:0][5:0] slicer_error;
    logic            busy;
    logic            done;
    logic            flag_phase;
    logic [3:0][6:0] phase;
    logic            seen_done = 1'b0;
    logic            seen_flag = 1'b0;

    phase_train dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .abort        (1'b0),
        .all_slicers  (ALL_SLICERS),
        .settle_words (8'd2),
        .count_words  (COUNT_WORDS),
        .window_limit (WINDOW_LIMIT),
        .prbs_valid   (1'b1),
        .slicer_error (slicer_error),
        .manual_write (1'b0),
        .manual_index (2'd0),
        .manual_code  (7'd0),
        .busy         (busy),
        .done         (done),
        .flag_phase   (flag_phase),
        .phase        (phase)
    );

    always #500 clk = ~clk;

    // a closed code sets one middle slicer of the group, and OUTER sets an outer one at every code
    for (genvar g = 0; g < 4; g++) begin : group
        assign slicer_error[2*g]     = {4'd0, !OPEN[128*g + phase[g]], OUTER[g]};
        assign slicer_error[2*g + 1] = '0;
    end

    always @(posedge clk) begin
        if (done) seen_done <= 1'b1;
        if (flag_phase) seen_flag <= 1'b1;
    end

    initial begin
        #2000 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (128 * 8 + 20) @(negedge clk);
        $display("done %0d flag %0d busy %0d", seen_done, seen_flag, busy);
        for (int g = 0; g < 4; g++)
            $display("group %0d phase %0d", g, phase[g]);
        $finish;
    end
endmodule
