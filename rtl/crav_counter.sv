`timescale 1ps / 1ps

// Counts divided-clock edges over a window of the reference clock and shifts
// the result out on SDO. A rising START opens a window of 8 x 2^WSEL REF_CLK
// cycles (4096 at most), which two-flop synchronisers carry into the DIV_CLK
// domain, where it gates the count, and back again. DONE rises once the window
// has closed in both domains, and COUNT is then loaded into a shift register
// that steps on falling SCLK edges seen through a REF_CLK synchroniser. While
// TEST_EN is low the logic idles with DONE low, and with TEST_EN high a START
// restarts it from any state.

// d_cosim binds the ports in this order, so benches/counter.inc must follow it.
module crav_counter (
    input  logic        REF_CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  WSEL,
    input  logic        DIV_CLK,
    input  logic        TEST_EN,
    input  logic        SCLK,
    output logic        DONE,
    output logic [15:0] COUNT,
    output logic        SDO
);

    typedef enum logic [2:0] {IDLE, ARMED, OPEN, CLOSING, READY} state_t;

    // REF_CLK cycles the window must stay low before the echo is trusted
    localparam logic [2:0] QuietCycles = 3'd4;

    state_t      state;
    logic [1:0]  ref_reset;
    logic [1:0]  div_reset;
    logic [1:0]  test_sync;
    logic [1:0]  start_sync;
    logic        start_last;
    logic [1:0]  sclk_sync;
    logic        sclk_last;
    logic        window;
    logic [11:0] remaining;
    logic [2:0]  quiet;
    logic [1:0]  echo_sync;
    logic        echo_seen;
    logic [15:0] shift;
    logic [1:0]  window_sync;
    logic        window_last;

    logic start_edge;
    logic sclk_fall;
    logic settled;

    // WSEL 9 and above all give 4096 cycles
    function automatic logic [11:0] last_tick(input logic [3:0] select);
        return 12'((13'd8 << (select > 4'd9 ? 4'd9 : select)) - 13'd1);
    endfunction

    // reset synchronisers, asserted at once, released on the clock
    always_ff @(posedge REF_CLK or negedge RST_N)
        if (!RST_N) ref_reset <= 2'b00;
        else        ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge DIV_CLK or negedge RST_N)
        if (!RST_N) div_reset <= 2'b00;
        else        div_reset <= {div_reset[0], 1'b1};

    // SDO follows a falling SCLK edge by two to three REF_CLK cycles, so the
    // tester's SCLK must stay low for more than 12 ns before each sample.
    assign start_edge = start_sync[1] && !start_last;
    assign sclk_fall  = sclk_last && !sclk_sync[1];

    // A new window may open only once the DIV_CLK domain has seen the last one
    // close. The echo is a few cycles late, so it is trusted only after the
    // window has been low for QuietCycles; otherwise a restart could find the
    // counter still running and add the old count to the new one.
    assign settled = (quiet == QuietCycles) && !echo_sync[1];

    // reference domain
    always_ff @(posedge REF_CLK or negedge ref_reset[1]) begin
        if (!ref_reset[1]) begin
            test_sync  <= 2'b00;
            start_sync <= 2'b00;
            start_last <= 1'b0;
            sclk_sync  <= 2'b00;
            sclk_last  <= 1'b0;
            echo_sync  <= 2'b00;
            echo_seen  <= 1'b0;
            window     <= 1'b0;
            remaining  <= '0;
            // no window has run since reset, so none can still be echoing
            quiet      <= QuietCycles;
            shift      <= '0;
            state      <= IDLE;
        end else begin
            test_sync  <= {test_sync[0], TEST_EN};
            start_sync <= {start_sync[0], START};
            start_last <= start_sync[1];
            sclk_sync  <= {sclk_sync[0], SCLK};
            sclk_last  <= sclk_sync[1];
            echo_sync  <= {echo_sync[0], window_sync[1]};

            if (window)                    quiet <= '0;
            else if (quiet != QuietCycles) quiet <= quiet + 1'b1;

            // A divider switched off inside a window leaves a partial count,
            // so TEST_EN low drops the measurement and only a new START after
            // it returns can raise DONE again.
            if (!test_sync[1]) begin
                window <= 1'b0;
                shift  <= '0;
                state  <= IDLE;
            end else if (start_edge) begin
                shift <= '0;
                if (settled) begin
                    window    <= 1'b1;
                    remaining <= last_tick(WSEL);
                    echo_seen <= 1'b0;
                    state     <= OPEN;
                end else begin
                    window <= 1'b0;
                    state  <= ARMED;
                end
            end else begin
                case (state)
                    IDLE: ;

                    ARMED:
                        if (settled) begin
                            window    <= 1'b1;
                            remaining <= last_tick(WSEL);
                            echo_seen <= 1'b0;
                            state     <= OPEN;
                        end

                    OPEN: begin
                        if (echo_sync[1]) echo_seen <= 1'b1;
                        if (remaining == '0) begin
                            window <= 1'b0;
                            state  <= CLOSING;
                        end else begin
                            remaining <= remaining - 1'b1;
                        end
                    end

                    // A window that the divided clock never saw leaves DONE
                    // low, so a dead divider can never report a stale code.
                    // COUNT is loaded only while SCLK is low, so the tester's
                    // first rising edge always finds the MSB.
                    CLOSING:
                        if (echo_sync[1]) begin
                            echo_seen <= 1'b1;
                        end else if (echo_seen && !sclk_sync[1]) begin
                            shift <= COUNT;
                            state <= READY;
                        end

                    READY:
                        if (sclk_fall) shift <= {shift[14:0], 1'b0};

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign DONE = (state == READY);
    assign SDO  = shift[15];

    // divided-clock domain
    always_ff @(posedge DIV_CLK or negedge div_reset[1]) begin
        if (!div_reset[1]) begin
            window_sync <= 2'b00;
            window_last <= 1'b0;
            COUNT       <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            window_last <= window_sync[1];
            if (window_sync[1] && !window_last) COUNT <= 16'd1;
            else if (window_sync[1])            COUNT <= COUNT + 1'b1;
        end
    end

endmodule
