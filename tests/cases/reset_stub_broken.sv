// Top that does not compile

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

    assign tx_msb    = '0;
    assign tx_lsb    = '0;
    assign trim      = '0;
    assign ref_code  = '0;
    assign phase     = '0;
    assign reg_rdata = '0;
    assign ready     = 1'b0 +;

endmodule
