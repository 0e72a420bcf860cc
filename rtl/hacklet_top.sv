// hacklet logic top

module hacklet_top (
    input  logic                 clk_word,
    input  logic                 clk_ser,
    input  logic                 rst_n,
    input  logic [7:0][15:0]     tx_word,
    output logic [7:0][3:0]      tx_msb,
    output logic [7:0][3:0]      tx_lsb,
    output logic [7:0][2:0][5:0] trim,
    output logic [7:0][5:0][8:0] ref_code,
    output logic [3:0][6:0]      phase,
    input  logic [7:0][23:0]     decision,
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_write,
    output logic [15:0]          reg_rdata,
    output logic                 ready,
    output logic [15:0]          flags
);

    logic [1:0]           word_sync;
    logic [1:0]           ser_sync;
    logic                 word_rst_n;
    logic                 ser_rst_n;
    logic [7:0][23:0]     decision_q;
    logic [7:0][15:0]     word;
    logic [15:0]          held_word;

    logic                 restart;
    logic [15:0]          check_limit;
    logic [3:0]           settle_words;
    logic [7:0]           pass_limit;
    logic [3:0]           pin_limit;
    logic [7:0]           tolerance;
    logic [7:0]           sweep_words;
    logic [15:0]          prbs_words;
    logic [3:0]           latency;
    logic [15:0]          bringup_limit;
    logic [7:0]           phase_settle;
    logic [7:0]           phase_words;
    logic [7:0]           window_limit;
    logic                 trim_write;
    logic                 ref_write;
    logic                 phase_write;

    logic                 trim_start;
    logic                 trim_abort;
    logic                 trim_init;
    logic [1:0]           group;
    logic                 trim_done;
    logic                 trim_search;
    logic                 trim_pinned;
    logic                 trim_stall;
    logic [1:0]           trim_symbol;
    logic [1:0][5:0][8:0] trim_code;
    logic                 pass_done;
    logic [7:0]           pass_count;
    logic [1:0][2:0][16:0] step_sum;
    logic [17:0]          target;

    logic                 phase_start;
    logic                 phase_all;
    logic                 phase_done;
    logic                 phase_flag;

    logic                 prbs_restart;
    logic                 prbs_count;
    logic                 prbs_clear;
    logic                 prbs_valid;
    logic [15:0]          prbs_word;
    logic [7:0][5:0]      slicer_error;
    logic                 prbs_errors;
    logic [7:0][15:0]     error_count;

    logic [1:0]           source;
    logic [1:0]           held_symbol;
    logic                 busy;
    logic [4:0]           state_code;

    // reset: asserted at once, released on each clock
    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) word_sync <= '0;
        else        word_sync <= {word_sync[0], 1'b1};

    always_ff @(posedge clk_ser or negedge rst_n)
        if (!rst_n) ser_sync <= '0;
        else        ser_sync <= {ser_sync[0], 1'b1};

    assign word_rst_n = word_sync[1];
    assign ser_rst_n  = ser_sync[1];

    // decisions from the bench deserialiser
    always_ff @(posedge clk_word)
        decision_q <= decision;

    // word source: data, a held Gray symbol or PRBS7
    assign held_word = {8{held_symbol[1], held_symbol[1] ^ held_symbol[0]}};
    assign word      = source == 2'd2 ? {8{prbs_word}} : source == 2'd1 ? {8{held_word}} : tx_word;

    serialiser u_serialiser (
        .clk_word   (clk_word),
        .clk_ser    (clk_ser),
        .word_rst_n (word_rst_n),
        .ser_rst_n  (ser_rst_n),
        .word       (word),
        .tx_msb     (tx_msb),
        .tx_lsb     (tx_lsb)
    );

    prbs u_prbs (
        .clk          (clk_word),
        .restart      (prbs_restart),
        .latency      (latency),
        .decision     (decision_q),
        .count_enable (prbs_count),
        .clear_counts (prbs_clear),
        .word         (prbs_word),
        .check_valid  (prbs_valid),
        .slicer_error (slicer_error),
        .any_errors   (prbs_errors),
        .error_count  (error_count)
    );

    level_trim u_level_trim (
        .clk           (clk_word),
        .rst_n         (word_rst_n),
        .start         (trim_start),
        .abort         (trim_abort),
        .init_codes    (trim_init),
        .group         (group),
        .decision      (decision_q),
        .settle_words  (settle_words),
        .pass_limit    (pass_limit),
        .pin_limit     (pin_limit),
        .tolerance     (tolerance),
        .manual_write  (trim_write && !busy),
        .manual_index  (reg_addr[4:0]),
        .manual_code   (reg_wdata[5:0]),
        .busy          (),
        .done          (trim_done),
        .flag_search   (trim_search),
        .flag_pinned   (trim_pinned),
        .flag_stall    (trim_stall),
        .held_symbol   (trim_symbol),
        .search_code   (trim_code),
        .trim          (trim),
        .pass_done     (pass_done),
        .pass_count    (pass_count),
        .step_sum      (step_sum),
        .target        (target)
    );

    phase_train u_phase_train (
        .clk           (clk_word),
        .rst_n         (word_rst_n),
        .start         (phase_start),
        .abort         (trim_abort),
        .all_slicers   (phase_all),
        .settle_words  (phase_settle),
        .count_words   (phase_words),
        .window_limit  (window_limit),
        .prbs_valid    (prbs_valid),
        .slicer_error  (slicer_error),
        .manual_write  (phase_write && !busy),
        .manual_index  (reg_addr[1:0]),
        .manual_code   (reg_wdata[6:0]),
        .busy          (),
        .done          (phase_done),
        .flag_phase    (phase_flag),
        .phase         (phase)
    );

    sequencer u_sequencer (
        .clk           (clk_word),
        .rst_n         (word_rst_n),
        .restart       (restart),
        .decision      (decision_q),
        .check_limit   (check_limit),
        .settle_words  (settle_words),
        .sweep_words   (sweep_words),
        .prbs_words    (prbs_words),
        .bringup_limit (bringup_limit),
        .trim_start    (trim_start),
        .trim_abort    (trim_abort),
        .trim_init     (trim_init),
        .group         (group),
        .trim_done     (trim_done),
        .trim_search   (trim_search),
        .trim_pinned   (trim_pinned),
        .trim_stall    (trim_stall),
        .trim_symbol   (trim_symbol),
        .trim_code     (trim_code),
        .phase_start   (phase_start),
        .phase_all     (phase_all),
        .phase_done    (phase_done),
        .phase_flag    (phase_flag),
        .prbs_restart  (prbs_restart),
        .prbs_count    (prbs_count),
        .prbs_clear    (prbs_clear),
        .prbs_valid    (prbs_valid),
        .slicer_error  (slicer_error),
        .prbs_errors   (prbs_errors),
        .manual_write  (ref_write),
        .manual_index  (reg_addr[5:0]),
        .manual_code   (reg_wdata[8:0]),
        .ref_code      (ref_code),
        .source        (source),
        .held_symbol   (held_symbol),
        .busy          (busy),
        .ready         (ready),
        .flags         (flags),
        .state_code    (state_code)
    );

    registers u_registers (
        .clk           (clk_word),
        .rst_n         (word_rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_write     (reg_write),
        .reg_rdata     (reg_rdata),
        .ready         (ready),
        .busy          (busy),
        .flags         (flags),
        .state_code    (state_code),
        .group         (group),
        .pass_count    (pass_count),
        .trim          (trim),
        .ref_code      (ref_code),
        .phase         (phase),
        .error_count   (error_count),
        .restart       (restart),
        .check_limit   (check_limit),
        .settle_words  (settle_words),
        .pass_limit    (pass_limit),
        .pin_limit     (pin_limit),
        .tolerance     (tolerance),
        .sweep_words   (sweep_words),
        .prbs_words    (prbs_words),
        .latency       (latency),
        .bringup_limit (bringup_limit),
        .phase_settle  (phase_settle),
        .phase_words   (phase_words),
        .window_limit  (window_limit),
        .trim_write    (trim_write),
        .ref_write     (ref_write),
        .phase_write   (phase_write)
    );

endmodule
