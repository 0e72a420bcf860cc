// 2:1 word serialiser

module serialiser (
    input  logic                clk_word,
    input  logic                clk_ser,
    input  logic                word_rst_n,
    input  logic                ser_rst_n,
    input  logic [7:0][15:0]    word,
    output logic [7:0][3:0]     tx_msb,
    output logic [7:0][3:0]     tx_lsb
);

    logic [7:0][15:0] word_q;
    logic             toggle;
    logic             toggle_seen;
    logic [7:0][3:0]  late_msb;
    logic [7:0][3:0]  late_lsb;
    logic [7:0][3:0]  first_msb;
    logic [7:0][3:0]  first_lsb;
    logic [7:0][3:0]  second_msb;
    logic [7:0][3:0]  second_lsb;

    // split each word into its two halves
    for (genvar p = 0; p < 8; p++) begin : pair
        for (genvar j = 0; j < 4; j++) begin : symbol
            assign first_msb[p][j]  = word_q[p][2*j+1];
            assign first_lsb[p][j]  = word_q[p][2*j];
            assign second_msb[p][j] = word_q[p][2*j+9];
            assign second_lsb[p][j] = word_q[p][2*j+8];
        end
    end

    // register the word and mark each word clock
    always_ff @(posedge clk_word)
        word_q <= word;

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) begin
            toggle <= 1'b0;
        end else begin
            toggle <= ~toggle;
        end
    end

    // The first clk_ser edge after a word edge sees the toggle change. It sends symbols 0 to 3
    // and keeps 4 to 7 for the next edge, so word_q is sampled half a word clock after it moves.
    always_ff @(posedge clk_ser or negedge ser_rst_n) begin
        if (!ser_rst_n) begin
            toggle_seen <= 1'b0;
            tx_msb      <= '0;
            tx_lsb      <= '0;
        end else begin
            toggle_seen <= toggle;
            if (toggle != toggle_seen) begin
                tx_msb   <= first_msb;
                tx_lsb   <= first_lsb;
            end else begin
                tx_msb <= late_msb;
                tx_lsb <= late_lsb;
            end
        end
    end

    // Clear the kept half with the synchronised reset, because the first clk_ser edges after
    // its release send it before any word has arrived.
    always_ff @(posedge clk_ser) begin
        if (!ser_rst_n) begin
            late_msb <= '0;
            late_lsb <= '0;
        end else if (toggle != toggle_seen) begin
            late_msb <= second_msb;
            late_lsb <= second_lsb;
        end
    end

endmodule
