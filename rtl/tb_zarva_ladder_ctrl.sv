// Self-checking testbench of zarva_ladder_ctrl against a cycle model, with a reset test for unknown outputs.

`timescale 1ns / 1ps

module tb_zarva_ladder_ctrl;

    localparam int    WAKE_CYCLES       = 8;
    localparam int    PRE_START         = 0;
    localparam int    PRE_CYCLES        = 2;
    localparam int    POWER_GOOD_CYCLES = 6;
    localparam real   PERIOD            = 125.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       vdd_ok;
    logic [7:0] code;
    logic       en;
    logic       pre;
    logic [6:0] seg;
    logic [4:0] bin;
    logic       ready;
    wire [14:0] outputs = {ready, bin, seg, pre, en};

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;

    zarva_ladder_ctrl #(
        .WAKE_CYCLES (WAKE_CYCLES),
        .PRE_START   (PRE_START),
        .PRE_CYCLES  (PRE_CYCLES),
        .POWER_GOOD_CYCLES (POWER_GOOD_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .vdd_ok(vdd_ok),
        .code  (code),
        .en    (en),
        .pre   (pre),
        .seg   (seg),
        .bin   (bin),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CYCLE MODEL

    // Edges counted from the one that raises en; -1 while en is low.
    logic [1:0] model_vdd;
    int         model_good;
    logic [1:0] model_sync;
    logic       model_loaded;
    int         model_edges;
    logic [7:0] model_code;

    wire model_power_good = (model_good == POWER_GOOD_CYCLES);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_vdd  <= 2'b00;
            model_good <= 0;
        end else begin
            model_vdd  <= {model_vdd[0], vdd_ok};
            model_good <= !model_vdd[1] ? 0 : (model_power_good ? model_good : model_good + 1);
        end
    end

    always @(posedge clk or negedge rst_n or posedge pd) begin
        if (!rst_n || pd) begin
            model_sync   <= 2'b00;
            model_edges  <= -1;
            model_loaded <= 1'b0;
            model_code   <= 8'd0;
        end else begin
            model_sync <= {model_sync[0], model_power_good};
            if (!model_sync[0]) begin
                model_edges  <= -1;
                model_loaded <= 1'b0;
            end else begin
                model_edges <= model_edges + 1;
                if (model_loaded || model_edges >= WAKE_CYCLES - 1) begin
                    model_loaded <= 1'b1;
                    model_code   <= code;
                end
            end
        end
    end

    function automatic logic [14:0] expected();
        logic       model_en;
        logic       model_pre;
        logic [6:0] model_seg;
        model_en  = (model_edges >= 0);
        model_pre = model_en && !model_loaded && (model_edges >= PRE_START) && (model_edges < PRE_START + PRE_CYCLES);
        model_seg = model_loaded ? 7'((8'd1 << model_code[7:5]) - 8'd1) : 7'd0;
        return {model_loaded, model_loaded ? model_code[4:0] : 5'd0, model_seg, model_pre, model_en};
    endfunction

    // CHECKS

    task automatic check(input string what, input logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s (en %b pre %b seg %b bin %b ready %b)",
                     $time, what, en, pre, seg, bin, ready);
        end
    endtask

    task automatic check_model(input string what);
        check(what, outputs === expected());
    endtask

    task automatic check_known(input string what);
        // Test the named net, because Icarus reports a concatenation as unknown.
        if ($isunknown(outputs)) reset_unknowns++;
        check(what, !$isunknown(outputs));
    endtask

    task automatic check_off(input string what);
        check(what, outputs === 15'd0);
    endtask

    // Model comparison in the middle of every low clock phase.
    always @(negedge clk) if (rst_n === 1'b1 && pd === 1'b0) check_model("outputs against model");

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

    initial begin
        realtime release_time;
        realtime en_time;
        realtime ready_time;
        int      pre_edges;

        $timeformat(-9, 1, " ns", 10);

        // Reset test
        #1;
        rst_n  = 1'b0;
        pd     = 1'b0;
        vdd_ok = 1'b1;
        code   = 8'd0;
        #6;
        check_known("outputs known in reset");
        check_off("outputs low in reset");
        repeat (3) @(posedge clk);
        #1;
        check_known("outputs known in reset with clock");
        check_off("outputs low in reset with clock");

        // Reset released with pd high, so the supply count completes first
        pd = 1'b1;
        @(posedge clk);
        #3;
        rst_n = 1'b1;
        repeat (POWER_GOOD_CYCLES + 3) @(posedge clk);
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
        check("pre as en rises only without start periods", pre === (PRE_START == 0));
        check_known("outputs known after release");
        repeat (PRE_START) @(posedge clk);
        #1;
        check("pre rises after its start periods", pre === 1'b1);
        pre_edges = 0;
        while (pre === 1'b1 && pre_edges < 4 * PRE_CYCLES) begin
            @(posedge clk);
            #1;
            pre_edges++;
            check("controls on dump side in wake", seg === 7'd0 && bin === 5'd0);
        end
        check("pre length in periods", pre_edges == PRE_CYCLES);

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

        // Reset in run, with pd released first
        release_at(60.0);
        @(posedge ready);
        repeat (2) @(posedge clk);
        #10;
        rst_n = 1'b0;
        #1;
        check_off("rst_n in run clears at once");
        check_known("outputs known after reset in run");

        // Release before VDD is valid
        rst_n  = 1'b0;
        vdd_ok = 1'b0;
        code   = 8'd200;
        repeat (2) @(posedge clk);
        release_at(20.0);
        repeat (2 * POWER_GOOD_CYCLES + 4) @(posedge clk);
        #1;
        check_off("en held low while VDD is not valid");
        vdd_ok = 1'b1;
        repeat (POWER_GOOD_CYCLES + 2) @(posedge clk);
        #1;
        check("en still low before the count completes", en === 1'b0);
        @(posedge en);
        @(posedge ready);
        #1;
        check("code load once VDD has been valid for the count", ready === 1'b1 && seg === 7'b0111111);

        // Loss of VDD in run, then its return
        repeat (3) @(posedge clk);
        #10;
        vdd_ok = 1'b0;
        repeat (5) @(posedge clk);
        #1;
        check_off("loss of VDD returns to off");
        #10;
        vdd_ok = 1'b1;
        @(posedge ready);
        #1;
        check("code loaded again after VDD returns", seg === 7'b0111111 && bin === 5'd8);

        // Glitch on VDD_OK restarts the count
        vdd_ok = 1'b0;
        repeat (3) @(posedge clk);
        #10;
        vdd_ok = 1'b1;
        repeat (POWER_GOOD_CYCLES / 2) @(posedge clk);
        #10;
        vdd_ok = 1'b0;
        repeat (3) @(posedge clk);
        #10;
        vdd_ok = 1'b1;
        repeat (POWER_GOOD_CYCLES) @(posedge clk);
        #1;
        check("short valid interval does not load", ready === 1'b0);
        @(posedge ready);
        #1;
        check("load after a full valid interval", ready === 1'b1);

        repeat (2) @(posedge clk);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "zarva_ladder_ctrl testbench failed");
        $finish;
    end

    // Bound on run time
    initial begin
        #200000;
        $display("FAIL: time-out");
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "zarva_ladder_ctrl testbench timed out");
    end

endmodule
