`timescale 1ps / 1fs

// Reset test of crav_counter: every output bit must be 0 or 1 once RST_N has been asserted
module crav_counter_reset_tb;

    localparam realtime RefPeriod = 4000.0;
    localparam realtime DivPeriod = 2782.6;
    localparam realtime SclkPeriod = 99_731.0;
    localparam int MaxMessages = 40;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  wsel = 4'd0;
    logic        test_en = 1'b1;
    logic        sclk = 1'b0;
    logic        done;
    logic [15:0] count;
    logic        sdo;

    bit div_running = 1'b1;
    bit sclk_running = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    // sampling times after the release
    realtime after_release[7] = '{1_000.0, 5_000.0, 13_000.0, 31_000.0, 97_000.0, 411_000.0, 2_003_000.0};

    crav_counter dut (
        .REF_CLK(ref_clk), .RST_N(rst_n), .START(start), .WSEL(wsel),
        .DIV_CLK(div_clk), .TEST_EN(test_en), .SCLK(sclk),
        .DONE(done), .COUNT(count), .SDO(sdo)
    );

    always #(RefPeriod / 2.0) ref_clk = ~ref_clk;

    always begin
        #(DivPeriod / 2.0);
        if (div_running) div_clk = ~div_clk;
    end

    always begin
        #(SclkPeriod / 2.0);
        if (sclk_running) sclk = ~sclk;
        else              sclk = 1'b0;
    end

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic check_bit(input logic value, input string name, input string scenario);
        samples++;
        if (!known(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= MaxMessages)
                $display("UNKNOWN at %0.3f ns: %s = %b (%s)", $realtime / 1000.0, name, value, scenario);
        end
    endtask

    task automatic sample(input string scenario);
        check_bit(done, "DONE", scenario);
        check_bit(sdo, "SDO", scenario);
        for (int position = 0; position < 16; position++)
            check_bit(count[position], $sformatf("COUNT[%0d]", position), scenario);
    endtask

    // RST_N low for a while, sampled during it and at times after its release
    task automatic reset_and_sample(input realtime width, input string scenario);
        rst_n = 1'b0;
        #(100.0);
        sample(scenario);
        #(width - 200.0);
        sample(scenario);
        #(100.0);
        rst_n = 1'b1;
        foreach (after_release[index]) begin
            #(after_release[index] - (index > 0 ? after_release[index - 1] : 0.0));
            sample(scenario);
        end
    endtask

    task automatic pulse_start();
        start = 1'b1;
        #(3 * RefPeriod);
        start = 1'b0;
    endtask

    initial begin
        #(1_300.0);

        reset_and_sample(5 * RefPeriod, "idle, TEST_EN high");

        test_en = 1'b0;
        reset_and_sample(5 * RefPeriod, "idle, TEST_EN low");

        test_en = 1'b1;
        wsel = 4'd6;
        pulse_start();
        #(100_000.0);
        reset_and_sample(7 * RefPeriod, "inside a window");

        wsel = 4'd0;
        pulse_start();
        #(200_000.0);
        sclk_running = 1'b1;
        #(230_000.0);
        reset_and_sample(3 * RefPeriod, "during a readout");
        sclk_running = 1'b0;

        test_en = 1'b0;
        fork
            reset_and_sample(4 * RefPeriod, "TEST_EN rising just after the release");
            #(4 * RefPeriod + 2_000.0) test_en = 1'b1;
        join

        wsel = 4'd9;
        pulse_start();
        #(1_000_000.0);
        reset_and_sample(1_500.0, "RST_N pulse shorter than a REF_CLK cycle");

        test_en = 1'b0;
        #(20_000.0);
        div_running = 1'b0;
        reset_and_sample(6 * RefPeriod, "divided clock stopped, TEST_EN low");
        test_en = 1'b1;
        #(30_000.0);
        div_running = 1'b1;

        start = 1'b1;
        reset_and_sample(5 * RefPeriod, "START held high through the release");
        start = 1'b0;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
