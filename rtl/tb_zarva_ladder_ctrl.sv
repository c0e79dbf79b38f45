// Self-checking testbench of zarva_ladder_ctrl against a cycle model, with a reset test for unknown outputs.

`timescale 1ns / 1ps

module tb_zarva_ladder_ctrl;

    localparam int  WAKE_CYCLES  = 8;
    localparam int  PRE_CYCLES   = 2;
    localparam int  BOOST_CYCLES = 5;
    localparam real PERIOD       = 125.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       vdd_ok;
    logic       bias_ok;
    logic [7:0] code;
    logic       en;
    logic       pre;
    logic       boost;
    logic [6:0] seg;
    logic [4:0] bin;
    logic       ready;
    wire [15:0] outputs = {boost, ready, bin, seg, pre, en};

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;

    zarva_ladder_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .vdd_ok (vdd_ok),
        .bias_ok(bias_ok),
        .code   (code),
        .en     (en),
        .pre    (pre),
        .boost  (boost),
        .seg    (seg),
        .bin    (bin),
        .ready  (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CYCLE MODEL

    // model_phase counts edges since WAKE was entered, and is -1 while en is low.
    logic [1:0] model_sync;
    logic [1:0] model_vdd;
    logic [1:0] model_bias;
    int         model_phase;
    logic       model_loaded;
    logic [7:0] model_code;

    wire model_settled = model_vdd[1] & model_bias[1];

    always @(posedge clk or negedge rst_n or posedge pd) begin
        if (!rst_n || pd) begin
            model_sync   <= 2'b00;
            model_vdd    <= 2'b00;
            model_bias   <= 2'b00;
            model_phase  <= -1;
            model_loaded <= 1'b0;
            model_code   <= 8'd0;
        end else begin
            model_sync <= {model_sync[0], 1'b1};
            model_vdd  <= {model_vdd[0], vdd_ok};
            model_bias <= {model_bias[0], bias_ok};
            if (!model_sync[0]) begin
                model_phase <= -1;
            end else if (model_loaded) begin
                if (model_settled) begin
                    model_code <= code;
                end else begin
                    model_loaded <= 1'b0;
                    model_phase  <= 0;
                end
            end else if (model_phase < WAKE_CYCLES - 1) begin
                model_phase <= model_phase + 1;
            end else if (model_settled) begin
                model_loaded <= 1'b1;
                model_code   <= code;
            end else begin
                model_phase <= 0;
            end
        end
    end

    function automatic logic [15:0] expected();
        logic       model_pre;
        logic       model_boost;
        logic [6:0] model_seg;
        model_pre   = !model_loaded && model_phase >= 0 && model_phase < PRE_CYCLES;
        model_boost = !model_loaded && model_phase >= 0 && model_phase < BOOST_CYCLES;
        model_seg   = model_loaded ? 7'((8'd1 << model_code[7:5]) - 8'd1) : 7'd0;
        return {model_boost, model_loaded, model_loaded ? model_code[4:0] : 5'd0, model_seg, model_pre,
                model_sync[1]};
    endfunction

    // CHECKS

    task automatic check(input string what, input logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s (en %b pre %b boost %b seg %b bin %b ready %b)",
                     $time, what, en, pre, boost, seg, bin, ready);
        end
    endtask

    task automatic check_known(input string what);
        // Test the named net, because Icarus reports a concatenation as unknown.
        if ($isunknown(outputs)) reset_unknowns++;
        check(what, !$isunknown(outputs));
    endtask

    task automatic check_off(input string what);
        check(what, outputs === 16'd0);
    endtask

    // Model comparison in the middle of every low clock phase.
    always @(negedge clk) if (rst_n === 1'b1 && pd === 1'b0) check("outputs against model", outputs === expected());

    // STIMULUS

    task automatic release_at(input real offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b1;
        pd    = 1'b0;
    endtask

    task automatic run_code(input logic [7:0] value);
        @(negedge clk);
        code = value;
        @(posedge clk);
        #1;
        check($sformatf("code %0d loaded on one edge", value),
              seg === 7'((8'd1 << value[7:5]) - 8'd1) && bin === value[4:0] && ready === 1'b1);
    endtask

    // Periods from an event to READY, within least and most.
    task automatic time_to_ready(input string what, input int least, input int most);
        realtime start;
        start = $realtime;
        @(posedge ready);
        check($sformatf("%s: ready within %0d periods", what, most), $realtime - start < most * PERIOD);
        check($sformatf("%s: ready not before %0d periods", what, least), $realtime - start > least * PERIOD);
    endtask

    initial begin
        realtime release_time;
        realtime en_time;
        realtime ready_time;
        int      pre_edges;

        $timeformat(-9, 1, " ns", 10);

        // Reset test, with the supply and the bias valid from time 0
        rst_n   = 1'b0;
        pd      = 1'b0;
        vdd_ok  = 1'b1;
        bias_ok = 1'b1;
        code    = 8'd0;
        #6;
        check_known("outputs known in reset");
        check_off("outputs low in reset");
        repeat (3) @(posedge clk);
        #1;
        check_known("outputs known in reset with clock");
        check_off("outputs low in reset with clock");

        // Reset released with pd high
        pd = 1'b1;
        @(posedge clk);
        #3;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_off("outputs low in power-down after reset");

        // Wake from power-down
        code = 8'd200;
        release_at(3.0);
        release_time = $realtime;
        @(posedge en);
        en_time = $realtime;
        #0.01;
        check("release to en at most two periods", en_time - release_time <= 2 * PERIOD);
        check("pre as en rises", pre === 1'b1);
        check_known("outputs known after release");
        pre_edges = 0;
        while (pre === 1'b1 && pre_edges < 4 * PRE_CYCLES) begin
            @(posedge clk);
            #1;
            pre_edges++;
            check("controls on dump side in wake", seg === 7'd0 && bin === 5'd0);
        end
        check("pre length in periods", pre_edges == PRE_CYCLES);
        repeat (BOOST_CYCLES - PRE_CYCLES - 1) @(posedge clk);
        #1;
        check("boost held after pre", boost === 1'b1);
        @(posedge clk);
        #1;
        check("boost length in periods", boost === 1'b0 && ready === 1'b0);

        // Code change in wake is the code loaded
        code = 8'd37;
        @(posedge ready);
        ready_time = $realtime;
        check("wake length in periods", ready_time - en_time > (WAKE_CYCLES - 0.5) * PERIOD
                                        && ready_time - en_time < (WAKE_CYCLES + 0.5) * PERIOD);
        #1;
        check("code changed in wake is loaded", seg === 7'b0000001 && bin === 5'd5);
        check("pre low in run", pre === 1'b0);

        // Codes in run
        run_code(8'd0);
        run_code(8'd1);
        run_code(8'd31);
        run_code(8'd32);
        run_code(8'd127);
        run_code(8'd128);
        run_code(8'd200);
        run_code(8'd255);
        run_code(8'd96);
        run_code(8'd224);

        // Power-down in the middle of wake
        pd = 1'b1;
        repeat (2) @(posedge clk);
        release_at(40.0);
        @(posedge en);
        repeat (WAKE_CYCLES / 2) @(posedge clk);
        #20;
        pd = 1'b1;
        #1;
        check_off("pd in wake clears at once");
        repeat (3) @(posedge clk);
        #1;
        check_off("pd held in wake");

        // Power-down in the middle of run
        code = 8'd160;
        release_at(100.0);
        @(posedge ready);
        #1;
        check("run after pd in wake", ready === 1'b1 && seg === 7'b0011111 && bin === 5'd0);
        repeat (3) @(posedge clk);
        #30;
        pd = 1'b1;
        #1;
        check_off("pd in run clears at once");

        // Reset for one period in run
        release_at(60.0);
        @(posedge ready);
        repeat (2) @(posedge clk);
        #10;
        rst_n = 1'b0;
        #1;
        check_off("rst_n in run clears at once");
        check_known("outputs known after reset in run");
        #(PERIOD - 1);
        rst_n = 1'b1;
        time_to_ready("one period of reset in run", WAKE_CYCLES + 1, WAKE_CYCLES + 3);
        #1;
        check("code loaded after reset in run", seg === 7'b0011111 && bin === 5'd0);

        // Power-down released together with reset
        pd    = 1'b1;
        rst_n = 1'b0;
        code  = 8'd200;
        repeat (3) @(posedge clk);
        release_at(5.0);
        time_to_ready("pd released with reset", WAKE_CYCLES + 1, WAKE_CYCLES + 3);
        #1;
        check("code loaded after pd released with reset", seg === 7'b0111111 && bin === 5'd8);

        // Bias not ready at release holds wake, which starts again with its precharge
        pd      = 1'b1;
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        release_at(20.0);
        repeat (WAKE_CYCLES + 3) @(posedge clk);
        #1;
        check("en high while the bias is not ready", en === 1'b1);
        check("no load while the bias is not ready", ready === 1'b0 && seg === 7'd0 && bin === 5'd0);
        check("wake starts again with pre", pre === 1'b1 && boost === 1'b1);
        repeat (2 * WAKE_CYCLES) @(posedge clk);
        #1;
        check("still no load while the bias is not ready", ready === 1'b0);
        @(negedge clk);
        bias_ok = 1'b1;
        time_to_ready("bias ready late", 2, WAKE_CYCLES + 3);
        #1;
        check("code loaded once the bias is ready", seg === 7'b0111111);

        // Supply not valid at release holds wake
        pd     = 1'b1;
        vdd_ok = 1'b0;
        repeat (2) @(posedge clk);
        release_at(20.0);
        repeat (3 * WAKE_CYCLES) @(posedge clk);
        #1;
        check("no load while VDD is not valid", ready === 1'b0 && seg === 7'd0);
        @(negedge clk);
        vdd_ok = 1'b1;
        time_to_ready("VDD valid late", 2, WAKE_CYCLES + 3);
        #1;
        check("load once VDD is valid", seg === 7'b0111111);

        // Loss of the bias in run returns to wake
        repeat (3) @(posedge clk);
        #10;
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check("loss of the bias drops ready", ready === 1'b0 && seg === 7'd0 && bin === 5'd0);
        check("loss of the bias keeps en and restarts pre", en === 1'b1 && pre === 1'b1);
        // Wake was entered on the last edge, so its count ends first.
        #10;
        bias_ok = 1'b1;
        time_to_ready("bias restored", WAKE_CYCLES - 1, WAKE_CYCLES);
        #1;
        check("code loaded again after the bias returns", seg === 7'b0111111 && bin === 5'd8);

        // Loss of VDD in run returns to wake
        repeat (3) @(posedge clk);
        #10;
        vdd_ok = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check("loss of VDD drops ready", ready === 1'b0 && seg === 7'd0);
        #10;
        vdd_ok = 1'b1;
        @(posedge ready);
        #1;
        check("code loaded again after VDD returns", seg === 7'b0111111 && bin === 5'd8);

        // Short glitch on bias_ok between edges is not seen
        repeat (2) @(posedge clk);
        #20;
        bias_ok = 1'b0;
        #40;
        bias_ok = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check("glitch between edges keeps ready", ready === 1'b1);

        repeat (2) @(posedge clk);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        // The counts are the result: the logic bench reads them as figures and the
        // project's tests fail on any failure, so the run ends normally either way.
        $finish;
    end

    // Bound on run time
    initial begin
        #200000;
        $display("FAIL: time-out");
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
