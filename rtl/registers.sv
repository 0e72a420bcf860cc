// Register block

module registers (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_write,
    output logic [15:0]          reg_rdata,

    input  logic                 ready,
    input  logic                 busy,
    input  logic [15:0]          flags,
    input  logic [4:0]           state_code,
    input  logic [1:0]           group,
    input  logic [7:0]           pass_count,
    input  logic [7:0][2:0][5:0] trim,
    input  logic [7:0][5:0][8:0] ref_code,
    input  logic [3:0][6:0]      phase,
    input  logic [7:0][15:0]     error_count,

    output logic                 restart,
    output logic [15:0]          check_limit,
    output logic [3:0]           settle_words,
    output logic [7:0]           pass_limit,
    output logic [3:0]           pin_limit,
    output logic [7:0]           tolerance,
    output logic [7:0]           sweep_words,
    output logic [15:0]          prbs_words,
    output logic [3:0]           latency,
    output logic [15:0]          bringup_limit,
    output logic [7:0]           phase_settle,
    output logic [7:0]           phase_words,
    output logic [7:0]           window_limit,
    output logic                 trim_write,
    output logic                 ref_write,
    output logic                 phase_write
);

    localparam logic [7:0] CONTROL       = 8'h00;
    localparam logic [7:0] STATUS        = 8'h01;
    localparam logic [7:0] FLAGS         = 8'h02;
    localparam logic [7:0] PASS          = 8'h03;
    localparam logic [7:0] CHECK_LIMIT   = 8'h10;
    localparam logic [7:0] SETTLE_WORDS  = 8'h11;
    localparam logic [7:0] PASS_LIMIT    = 8'h12;
    localparam logic [7:0] PIN_LIMIT     = 8'h13;
    localparam logic [7:0] TOLERANCE     = 8'h14;
    localparam logic [7:0] SWEEP_WORDS   = 8'h15;
    localparam logic [7:0] PRBS_WORDS    = 8'h16;
    localparam logic [7:0] LATENCY       = 8'h17;
    localparam logic [7:0] BRINGUP_LIMIT = 8'h18;
    localparam logic [7:0] PHASE_SETTLE  = 8'h19;
    localparam logic [7:0] PHASE_WORDS   = 8'h1A;
    localparam logic [7:0] WINDOW_LIMIT  = 8'h1B;

    logic [2:0][5:0] pair_trim;
    logic [5:0][8:0] pair_codes;

    assign pair_trim  = trim[reg_addr[4:2]];
    assign pair_codes = ref_code[reg_addr[5:3]];

    // write strobes for the code registers, which their owners hold
    assign restart    = reg_write && reg_addr == CONTROL && reg_wdata[0];
    assign trim_write = reg_write && reg_addr[7:5] == 3'b001;
    assign ref_write  = reg_write && reg_addr[7:6] == 2'b01;
    assign phase_write = reg_write && reg_addr[7:2] == 6'b100010;

    // limits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_limit   <= 16'd1024;
            settle_words  <= 4'd8;
            pass_limit    <= 8'd80;
            pin_limit     <= 4'd3;
            tolerance     <= 8'd6;
            sweep_words   <= 8'd32;
            prbs_words    <= 16'd1024;
            latency       <= 4'd4;
            bringup_limit <= 16'd2048;
            phase_settle  <= 8'd8;
            phase_words   <= 8'd32;
            window_limit  <= 8'd24;
        end else if (reg_write) begin
            case (reg_addr)
                CHECK_LIMIT:   check_limit   <= reg_wdata;
                SETTLE_WORDS:  settle_words  <= reg_wdata[3:0];
                PASS_LIMIT:    pass_limit    <= reg_wdata[7:0];
                PIN_LIMIT:     pin_limit     <= reg_wdata[3:0];
                TOLERANCE:     tolerance     <= reg_wdata[7:0];
                SWEEP_WORDS:   sweep_words   <= reg_wdata[7:0];
                PRBS_WORDS:    prbs_words    <= reg_wdata;
                LATENCY:       latency       <= reg_wdata[3:0];
                BRINGUP_LIMIT: bringup_limit <= reg_wdata;
                PHASE_SETTLE:  phase_settle  <= reg_wdata[7:0];
                PHASE_WORDS:   phase_words   <= reg_wdata[7:0];
                WINDOW_LIMIT:  window_limit  <= reg_wdata[7:0];
                default: ;
            endcase
        end
    end

    // registered read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            reg_rdata <= '0;
            case (reg_addr)
                STATUS:        reg_rdata <= {5'd0, group, state_code, 2'd0, busy, ready};
                FLAGS:         reg_rdata <= flags;
                PASS:          reg_rdata <= {8'd0, pass_count};
                CHECK_LIMIT:   reg_rdata <= check_limit;
                SETTLE_WORDS:  reg_rdata <= {12'd0, settle_words};
                PASS_LIMIT:    reg_rdata <= {8'd0, pass_limit};
                PIN_LIMIT:     reg_rdata <= {12'd0, pin_limit};
                TOLERANCE:     reg_rdata <= {8'd0, tolerance};
                SWEEP_WORDS:   reg_rdata <= {8'd0, sweep_words};
                PRBS_WORDS:    reg_rdata <= prbs_words;
                LATENCY:       reg_rdata <= {12'd0, latency};
                BRINGUP_LIMIT: reg_rdata <= bringup_limit;
                PHASE_SETTLE:  reg_rdata <= {8'd0, phase_settle};
                PHASE_WORDS:   reg_rdata <= {8'd0, phase_words};
                WINDOW_LIMIT:  reg_rdata <= {8'd0, window_limit};
                default: begin
                    if (reg_addr[7:5] == 3'b001 && reg_addr[1:0] != 2'd3)
                        reg_rdata <= {10'd0, pair_trim[reg_addr[1:0]]};
                    else if (reg_addr[7:6] == 2'b01 && reg_addr[2:0] < 3'd6)
                        reg_rdata <= 16'($signed(pair_codes[reg_addr[2:0]]));
                    else if (reg_addr[7:3] == 5'b10000)
                        reg_rdata <= error_count[reg_addr[2:0]];
                    else if (reg_addr[7:2] == 6'b100010)
                        reg_rdata <= {9'd0, phase[reg_addr[1:0]]};
                end
            endcase
        end
    end

endmodule
