`timescale 1ps / 1fs

// Self-checking testbench of crav_counter against a model of the window and the serial readout
module crav_counter_tb;

    localparam realtime RefPeriod = 4000.0;
    localparam realtime SclkPeriod = 99_731.0;
    localparam realtime SdoSetup = 10_000.0;
    localparam int DoneLatency = 20;
    localparam int StartLatency = 5;
    localparam int TestEnLatency = 4;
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
    logic [17:0] outputs;

    realtime div_period = 2800.0;
    bit      div_running = 1'b1;
    bit      checking = 1'b0;
    int      failures = 0;
    int      cases = 0;
    realtime sdo_changed = 0.0;
    realtime test_en_fell = 0.0;
    bit      test_en_flagged = 1'b0;
    bit      unknown_flagged = 1'b0;

    crav_counter dut (
        .REF_CLK(ref_clk), .RST_N(rst_n), .START(start), .WSEL(wsel),
        .DIV_CLK(div_clk), .TEST_EN(test_en), .SCLK(sclk),
        .DONE(done), .COUNT(count), .SDO(sdo)
    );

    // Icarus 13 can find a known concatenation unknown, so $isunknown gets one vector
    assign outputs = {done, count, sdo};

    always #(RefPeriod / 2.0) ref_clk = ~ref_clk;

    always begin
        #(div_period / 2.0);
        if (div_running) div_clk = ~div_clk;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= MaxMessages) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
    endtask

    // reference model
    function automatic int window_cycles(input logic [3:0] select);
        return 8 << (select > 9 ? 9 : select);
    endfunction

    function automatic real exact_code(input logic [3:0] select, input realtime period);
        return real'(window_cycles(select)) * RefPeriod / period;
    endfunction

    function automatic realtime band_period(input real f_ghz);
        return 64_000.0 / f_ghz;
    endfunction

    // readout rule: SDO changes only while SCLK is low, and settles before it rises
    always @(sdo) begin
        sdo_changed = $realtime;
        if (checking && sclk === 1'b1) fail("SDO changed while SCLK was high");
    end

    always @(posedge sclk)
        if (checking && $realtime - sdo_changed < SdoSetup)
            fail($sformatf("SDO changed %0.3f ns before a rising SCLK edge",
                           ($realtime - sdo_changed) / 1000.0));

    // DONE stays low while TEST_EN is low, past its synchroniser
    always @(negedge test_en) begin
        test_en_fell = $realtime;
        test_en_flagged = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (checking && test_en === 1'b0 && !test_en_flagged && done !== 1'b0
                && $realtime - test_en_fell > TestEnLatency * RefPeriod) begin
            test_en_flagged = 1'b1;
            fail("DONE high while TEST_EN was low");
        end
        if (checking && !unknown_flagged && $isunknown(outputs)) begin
            unknown_flagged = 1'b1;
            fail($sformatf("unknown output: DONE %b COUNT %b SDO %b", done, count, sdo));
        end
    end

    task automatic pulse_start();
        start = 1'b1;
        #(3 * RefPeriod);
        start = 1'b0;
    endtask

    // the tester: 16 rising SCLK edges, sampling SDO at each
    task automatic read_serial(input realtime delay, output logic [15:0] word);
        #(delay);
        for (int position = 15; position >= 0; position--) begin
            #(SclkPeriod / 2.0);
            word[position] = sdo;
            sclk = 1'b1;
            #(SclkPeriod / 2.0);
            sclk = 1'b0;
        end
    endtask

    task automatic expect_done_low(input realtime span, input string what);
        fork : watch
            wait (done !== 1'b0);
            #(span);
        join_any
        disable watch;
        if (done !== 1'b0) fail($sformatf("DONE rose %s", what));
    endtask

    // One measurement with START at a phase against REF_CLK. A second START
    // can follow restart_after later with the divided clock changed, and the
    // tester can hold SCLK high from shortly before the window closes until
    // sclk_hold after it.
    task automatic measure(input logic [3:0] select, input realtime period, input realtime phase,
                           input realtime restart_after = 0.0, input realtime restart_period = 0.0,
                           input realtime sclk_hold = 0.0);
        realtime t_start, t_done, t_sclk_low, window, late;
        real exact, settled_period;
        logic [15:0] code, word;

        cases++;
        wsel = select;
        div_period = period;
        window = window_cycles(select) * RefPeriod;
        @(posedge ref_clk);
        #(phase);

        t_start = $realtime;
        fork
            pulse_start();
        join_none

        fork : drop
            wait (done === 1'b0);
            #(StartLatency * RefPeriod) fail($sformatf("DONE still high after START (wsel %0d)", select));
        join_any
        disable drop;

        settled_period = period;
        if (restart_after > 0.0) begin
            #(restart_after - ($realtime - t_start));
            div_period = restart_period;
            settled_period = restart_period;
            t_start = $realtime;
            pulse_start();
        end

        t_sclk_low = t_start;
        if (sclk_hold > 0.0) begin
            #(window - 8 * RefPeriod - ($realtime - t_start));
            sclk = 1'b1;
            expect_done_low(8 * RefPeriod + sclk_hold, "while SCLK was high");
            sclk = 1'b0;
            t_sclk_low = $realtime;
        end

        late = window + sclk_hold + DoneLatency * RefPeriod;
        fork : finish
            wait (done === 1'b1);
            #(late - ($realtime - t_start));
        join_any
        disable finish;
        t_done = $realtime;

        exact = exact_code(select, settled_period);
        if (done !== 1'b1) begin
            fail($sformatf("no DONE (wsel %0d, period %0.1f ps)", select, settled_period));
            return;
        end

        #1;
        code = count;
        if (t_done - t_start < window)
            fail($sformatf("DONE %0.1f ns after START, before the %0.1f ns window closed",
                           (t_done - t_start) / 1000.0, window / 1000.0));
        if ($isunknown(code) || real'(code) - exact > 1.0 || exact - real'(code) > 1.0)
            fail($sformatf("code %0d against %0.2f (wsel %0d, period %0.1f ps)",
                           code, exact, select, settled_period));
        if (t_done < t_sclk_low)
            fail("DONE rose while SCLK was high");
        if (sdo !== code[15])
            fail($sformatf("SDO %b when DONE rose, MSB %b", sdo, code[15]));

        read_serial(37_000.0 + phase * 5.3, word);
        if (word !== code)
            fail($sformatf("serial word %0d, parallel code %0d (wsel %0d)", word, code, select));
        if (done !== 1'b1 || count !== code)
            fail($sformatf("result moved during the readout (code %0d, now %0d)", code, count));

        $display("case wsel=%0d period_ps=%0.1f code=%0d serial=%0d exact=%0.2f",
                 select, settled_period, code, word, exact);
    endtask

    real     band_ghz[5] = '{21.0, 21.9, 22.85, 23.7, 24.5};
    real     long_ghz[3] = '{21.0, 22.85, 24.5};
    realtime phase;
    int      step = 0;

    function automatic realtime next_phase(input int index);
        return RefPeriod * ((index * 0.6180339887) - $floor(index * 0.6180339887));
    endfunction

    initial begin
        #(RefPeriod * 2.3);
        rst_n = 1'b0;
        #(RefPeriod * 4);
        rst_n = 1'b1;
        #(RefPeriod * 10);
        checking = 1'b1;

        // every WSEL across the band, fewer frequencies on the long windows
        for (int select = 0; select < 16; select++) begin
            if (select < 9) begin
                foreach (band_ghz[index])
                    measure(4'(select), band_period(band_ghz[index]), next_phase(step++));
            end else begin
                foreach (long_ghz[index])
                    measure(4'(select), band_period(long_ghz[index]), next_phase(step++));
            end
        end

        // a second START while a window runs restarts it at the new frequency
        measure(4'd2, band_period(21.0), next_phase(step++), 32 * RefPeriod, band_period(24.5));
        measure(4'd6, band_period(24.5), next_phase(step++), 256 * RefPeriod, band_period(21.0));
        measure(4'd10, band_period(23.0), next_phase(step++), 2048 * RefPeriod, band_period(21.5));

        // a restart before the first window's echo has come back, also with a
        // divided clock slower than REF_CLK
        for (int delay = 4; delay < 10; delay++) begin
            measure(4'd1, band_period(22.0), next_phase(step++), delay * RefPeriod, band_period(24.0));
            measure(4'd1, 7100.0, next_phase(step++), delay * RefPeriod, 7300.0);
        end

        // SCLK high as the window closes holds the load, and DONE, until it falls
        measure(4'd4, band_period(23.3), next_phase(step++), 0.0, 0.0, 250_000.0);

        // codes with the upper bits set, far above the band, for the readout
        measure(4'd12, 450.0, next_phase(step++));
        measure(4'd11, 1150.0, next_phase(step++));

        // T5: the divider stops inside a WSEL 15 window with TEST_EN low, and a
        // START given then is ignored. Neither TEST_EN returning nor the
        // original window's end may raise DONE, and a new START measures again.
        wsel = 4'd15;
        div_period = band_period(23.0);
        fork
            pulse_start();
        join_none
        #(4_000_000.0);
        test_en = 1'b0;
        #(20_000.0);
        div_running = 1'b0;
        #(2_000_000.0);
        pulse_start();
        expect_done_low(14_000_000.0, "with TEST_EN low");
        test_en = 1'b1;
        #(30_000.0);
        div_running = 1'b1;
        expect_done_low(20_000_000.0, "after TEST_EN returned, with no new START");
        measure(4'd15, band_period(23.0), next_phase(step++));

        // TEST_EN low for 1 us inside a WSEL 12 window, the divider restarting
        // before the window would have closed
        wsel = 4'd12;
        div_period = band_period(22.0);
        fork
            pulse_start();
        join_none
        #(3_000_000.0);
        test_en = 1'b0;
        #(15_000.0);
        div_running = 1'b0;
        #(1_000_000.0);
        test_en = 1'b1;
        #(25_000.0);
        div_running = 1'b1;
        expect_done_low(20_000_000.0, "after a window interrupted by TEST_EN");
        measure(4'd12, band_period(22.0), next_phase(step++));

        // TEST_EN low with a result waiting drops DONE and SDO. The fast divided
        // clock sets the MSB, so SDO is high until then.
        wsel = 4'd12;
        div_period = 450.0;
        fork
            pulse_start();
        join_none
        #((4096 + DoneLatency) * RefPeriod);
        if (done !== 1'b1 || sdo !== 1'b1)
            fail($sformatf("no result waiting before TEST_EN fell: DONE %b SDO %b", done, sdo));
        test_en = 1'b0;
        #(TestEnLatency * RefPeriod);
        if (done !== 1'b0 || sdo !== 1'b0) fail($sformatf("TEST_EN low left DONE %b SDO %b", done, sdo));
        #(50 * RefPeriod);
        test_en = 1'b1;
        expect_done_low(100 * RefPeriod, "after TEST_EN returned over a finished result");
        measure(4'd5, band_period(24.0), next_phase(step++));

        // a stopped divider leaves DONE low, and a START once it runs again measures
        div_running = 1'b0;
        wsel = 4'd3;
        fork
            pulse_start();
        join_none
        #(StartLatency * RefPeriod);
        expect_done_low(400 * RefPeriod, "with the divided clock stopped");
        div_running = 1'b1;
        expect_done_low(100 * RefPeriod, "after the divided clock restarted, with no new START");
        measure(4'd3, band_period(21.5), next_phase(step++));

        checking = 1'b0;
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // hang guard, in simulated time
    initial begin
        #(5.0e9);
        $fatal(1, "crav_counter_tb did not finish");
    end

endmodule
