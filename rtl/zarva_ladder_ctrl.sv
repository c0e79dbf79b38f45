// Wake-up sequencer, code register and thermometer decode of the zarva-ladder steering controls.

module zarva_ladder_ctrl #(
    parameter int WAKE_CYCLES  = 8,
    parameter int PRE_CYCLES   = 2,
    parameter int BOOST_CYCLES = 5    // wake periods with the reference loop's start-up bias
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       vdd_ok,     // asynchronous, filtered supply valid from the VDD domain
    input  logic       bias_ok,    // asynchronous, reference loop regulating
    input  logic [7:0] code,
    output logic       en,
    output logic       pre,
    output logic       boost,
    output logic [6:0] seg,
    output logic [4:0] bin,
    output logic       ready
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + 1);

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        WAKE = 2'd1,
        RUN  = 2'd2
    } state_t;

    state_t                 state;
    logic                   clear_n;
    logic [1:0]             sync;
    logic [1:0]             vdd_sync;
    logic [1:0]             bias_sync;
    logic                   settled;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             segments;
    logic [6:0]             seg_next;

    // RELEASE SYNCHRONISER

    // Assertion of pd or reset is asynchronous and clears every register. Release is
    // safe for the registers below, because each one still sees its cleared value at
    // its input until sync[0] has gone high a clock later.
    assign clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign en = sync[1];

    // SUPPLY AND BIAS SYNCHRONISERS

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            vdd_sync  <= 2'b00;
            bias_sync <= 2'b00;
        end else begin
            vdd_sync  <= {vdd_sync[0], vdd_ok};
            bias_sync <= {bias_sync[0], bias_ok};
        end
    end

    assign settled = vdd_sync[1] & bias_sync[1];

    // THERMOMETER DECODE

    assign segments = code[7:5];

    always_comb begin
        for (int k = 0; k < 7; k++) seg_next[k] = (segments > k);
    end

    // SEQUENCER

    // WAKE is entered on the same edge that raises en, and again from RUN when the
    // supply or the bias is lost; pre is high for its first PRE_CYCLES periods and
    // boost for its first BOOST_CYCLES. The code loads once WAKE has lasted
    // WAKE_CYCLES periods with both inputs settled; a WAKE that ends unsettled starts
    // again, precharge included, so a late bias never loads the code unprecharged.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
            pre   <= 1'b0;
            boost <= 1'b0;
            seg   <= '0;
            bin   <= '0;
            ready <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (sync[0]) begin
                        state <= WAKE;
                        pre   <= (PRE_CYCLES > 0);
                        boost <= (BOOST_CYCLES > 0);
                    end
                end

                WAKE: begin
                    if (int'(count) < WAKE_CYCLES - 1) begin
                        count <= count + 1'b1;
                        pre   <= (int'(count) + 1 < PRE_CYCLES);
                        boost <= (int'(count) + 1 < BOOST_CYCLES);
                    end else if (settled) begin
                        state <= RUN;
                        pre   <= 1'b0;
                        boost <= 1'b0;
                        seg   <= seg_next;
                        bin   <= code[4:0];
                        ready <= 1'b1;
                    end else begin
                        count <= '0;
                        pre   <= (PRE_CYCLES > 0);
                        boost <= (BOOST_CYCLES > 0);
                    end
                end

                RUN: begin
                    if (settled) begin
                        seg <= seg_next;
                        bin <= code[4:0];
                    end else begin
                        state <= WAKE;
                        count <= '0;
                        pre   <= (PRE_CYCLES > 0);
                        boost <= (BOOST_CYCLES > 0);
                        seg   <= '0;
                        bin   <= '0;
                        ready <= 1'b0;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

endmodule
