`timescale 1ps / 1ps

// Counts divided-clock edges over a window of the reference clock. A rising
// START, ignored while a window is in progress, opens a window of 8 x 2^WSEL
// REF_CLK cycles (4096 at most) that a two-flop synchroniser carries into the
// DIV_CLK domain, where every DIV_CLK edge that sees it counts. The DIV_CLK copy
// of the window comes back to the REF_CLK domain the same way. DONE rises once
// it has closed there too, so COUNT is stable whenever DONE is high.

// d_cosim binds the ports in this order, so benches/counter.inc must follow it.
module crav_counter (
    input  logic        REF_CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  WSEL,
    input  logic        DIV_CLK,
    output logic        DONE,
    output logic [15:0] COUNT
);

    typedef enum logic [1:0] {IDLE, OPEN, CLOSING, READY} state_t;

    state_t      state;
    logic [1:0]  ref_reset;
    logic [1:0]  div_reset;
    logic [1:0]  start_sync;
    logic        start_last;
    logic        window;
    logic [11:0] remaining;
    logic [1:0]  echo_sync;
    logic        echo_seen;
    logic [1:0]  window_sync;
    logic        window_last;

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

    // reference domain
    always_ff @(posedge REF_CLK or negedge ref_reset[1]) begin
        if (!ref_reset[1]) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            echo_sync  <= 2'b00;
            echo_seen  <= 1'b0;
            window     <= 1'b0;
            remaining  <= '0;
            state      <= IDLE;
        end else begin
            start_sync <= {start_sync[0], START};
            start_last <= start_sync[1];
            echo_sync  <= {echo_sync[0], window_sync[1]};

            case (state)
                IDLE, READY:
                    if (start_sync[1] && !start_last) begin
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

                // A window that the divided clock never saw leaves DONE low
                // until reset, so a dead divider can never report a stale code.
                CLOSING:
                    if (echo_sync[1]) echo_seen <= 1'b1;
                    else if (echo_seen) state <= READY;

                default: state <= IDLE;
            endcase
        end
    end

    assign DONE = (state == READY);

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
