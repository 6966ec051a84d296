`timescale 1ps / 1ps

// Self-checking testbench of crav_counter
module counter_tb;

    localparam int RefPeriod = 4000;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  wsel = 4'd0;
    logic        done;
    logic [15:0] count;
    logic        sdo;

    int div_period = 2300;
    bit div_running = 1'b1;
    int failures = 0;
    int cases = 0;

    crav_counter dut (
        .REF_CLK(ref_clk), .RST_N(rst_n), .START(start), .WSEL(wsel),
        .DIV_CLK(div_clk), .TEST_EN(1'b1), .SCLK(1'b0),
        .DONE(done), .COUNT(count), .SDO(sdo)
    );

    always #(RefPeriod / 2) ref_clk = ~ref_clk;

    always begin
        #(div_period / 2);
        if (div_running) div_clk = ~div_clk;
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ps: %s", $time, what);
    endtask

    function automatic int window_cycles(input logic [3:0] select);
        return 8 << (select > 9 ? 9 : select);
    endfunction

    // START with a pulse of three reference cycles
    task automatic pulse_start();
        start = 1'b1;
        #(3 * RefPeriod);
        start = 1'b0;
    endtask

    // One measurement, with an optional second START inside the window
    task automatic measure(input logic [3:0] select, input int period, input int skew,
                           input bit restart = 1'b0);
        longint t_start, t_done, timeout;
        real exact;
        logic [15:0] code;

        cases++;
        wsel = select;
        div_period = period;
        #(skew);
        exact = real'(window_cycles(select)) * RefPeriod / period;
        timeout = longint'(window_cycles(select)) * RefPeriod + 100_000;

        t_start = $time;
        fork
            pulse_start();
        join_none

        // DONE must drop within the START synchroniser latency
        fork : drop
            wait (done === 1'b0);
            #(5 * RefPeriod) fail($sformatf("DONE still high after START (wsel %0d)", select));
        join_any
        disable drop;

        if (restart) begin
            #(window_cycles(select) * RefPeriod / 2);
            pulse_start();
        end

        fork : finish
            wait (done === 1'b1);
            #(timeout) fail($sformatf("no DONE (wsel %0d, period %0d ps)", select, period));
        join_any
        disable finish;
        t_done = $time;

        if (done === 1'b1) begin
            code = count;
            if (t_done - t_start < longint'(window_cycles(select)) * RefPeriod)
                fail($sformatf("DONE after %0d ps, before the window closed", t_done - t_start));
            if ($isunknown(code) || (real'(code) - exact > 1.0) || (exact - real'(code) > 1.0))
                fail($sformatf("code %0d against %.2f (wsel %0d, period %0d ps)",
                               code, exact, select, period));
            $display("case wsel=%0d period_ps=%0d code=%0d exact=%.2f", select, period, code, exact);

            #(20 * RefPeriod);
            if (done !== 1'b1 || count !== code)
                fail($sformatf("result moved after DONE (code %0d, now %0d)", code, count));
        end
    endtask

    initial begin
        #(10 * RefPeriod);
        if (done !== 1'b0 || count !== 16'd0)
            fail($sformatf("outputs during reset: DONE %b COUNT %h", done, count));
        rst_n = 1'b1;
        #(10 * RefPeriod);
        if (done !== 1'b0 || $isunknown(count))
            fail("outputs unknown or DONE high after reset");

        // window lengths and frequencies
        measure(4'd0, 2300, 0);
        measure(4'd0, 2858, 731);
        measure(4'd1, 3334, 1517);
        measure(4'd3, 2300, 263);
        measure(4'd0, 2300, 1999, 1'b1);
        measure(4'd9, 2500, 409);
        measure(4'd12, 3000, 88);
        measure(4'd15, 2300, 3121);
        measure(4'd0, 8000, 1234);

        // a stopped divided clock leaves DONE low until reset
        div_running = 1'b0;
        wsel = 4'd0;
        pulse_start();
        #(200 * RefPeriod);
        if (done !== 1'b0) fail("DONE rose with the divided clock stopped");
        rst_n = 1'b0;
        #(4 * RefPeriod);
        rst_n = 1'b1;
        div_running = 1'b1;
        #(10 * RefPeriod);
        measure(4'd2, 2400, 500);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
