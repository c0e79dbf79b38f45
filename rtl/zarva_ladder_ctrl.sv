// Wake-up sequencer, code register and thermometer decode of the zarva-ladder steering controls.

module zarva_ladder_ctrl #(
    parameter int WAKE_CYCLES       = 8,
    parameter int PRE_START         = 0,   // wake periods before precharge
    parameter int PRE_CYCLES        = 2,
    parameter int POWER_GOOD_CYCLES = 64   // periods of valid VDD before EN may rise
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       vdd_ok,             // asynchronous, from the VDD domain
    input  logic [7:0] code,
    output logic       en,
    output logic       pre,
    output logic [6:0] seg,
    output logic [4:0] bin,
    output logic       ready
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + 1);
    localparam int GOOD_WIDTH  = $clog2(POWER_GOOD_CYCLES + 1);

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        WAKE = 2'd1,
        RUN  = 2'd2
    } state_t;

    state_t                 state;
    logic                   clear_n;
    logic [1:0]             sync;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             segments;
    logic [6:0]             seg_next;
    logic [1:0]             vdd_sync;
    logic [GOOD_WIDTH-1:0]  good_count;
    logic                   power_good;

    // SUPPLY VALID

    // Cleared by reset only, not by pd, so a release from power-down with VDD long
    // valid does not wait for the count again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) vdd_sync <= 2'b00;
        else        vdd_sync <= {vdd_sync[0], vdd_ok};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)              good_count <= '0;
        else if (!vdd_sync[1])   good_count <= '0;
        else if (!power_good)    good_count <= good_count + 1'b1;
    end

    assign power_good = (int'(good_count) == POWER_GOOD_CYCLES);

    // RELEASE SYNCHRONISER

    // Assertion of pd or reset is asynchronous. Release is safe for every register below,
    // because each one still sees its cleared value at its input until sync[0] has gone
    // high a clock later. power_good is already synchronous and enters the same chain.
    assign clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], power_good};
    end

    assign en = sync[1];

    // THERMOMETER DECODE

    assign segments = code[7:5];

    always_comb begin
        for (int k = 0; k < 7; k++) seg_next[k] = (segments > k);
    end

    // SEQUENCER

    // WAKE is entered on the same edge that raises en; pre follows PRE_START periods later.
    // A loss of valid VDD returns the sequencer to OFF on the edge that lowers en.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
            pre   <= 1'b0;
            seg   <= '0;
            bin   <= '0;
            ready <= 1'b0;
        end else if (!sync[0]) begin
            state <= OFF;
            count <= '0;
            pre   <= 1'b0;
            seg   <= '0;
            bin   <= '0;
            ready <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state <= WAKE;
                    pre   <= (PRE_START == 0 && PRE_CYCLES > 0);
                end

                WAKE: begin
                    count <= count + 1'b1;
                    pre   <= (int'(count) + 1 >= PRE_START) && (int'(count) + 1 < PRE_START + PRE_CYCLES);
                    if (int'(count) >= WAKE_CYCLES - 1) begin
                        state <= RUN;
                        pre   <= 1'b0;
                        seg   <= seg_next;
                        bin   <= code[4:0];
                        ready <= 1'b1;
                    end
                end

                RUN: begin
                    seg <= seg_next;
                    bin <= code[4:0];
                end

                default: state <= OFF;
            endcase
        end
    end

endmodule
