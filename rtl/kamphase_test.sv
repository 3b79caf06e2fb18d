// Frequency test of the kamphase ring, counted against the tester clock and shifted out on sdo.
module kamphase_test (
    input  logic ph0,   // ring clock
    input  logic tclk,  // tester clock, 10 MHz
    input  logic test,  // 0 holds the block in reset
    output logic sdo    // count, MSB first
);

    localparam int COUNT_BITS = 14;
    localparam int WINDOW = 256;           // tclk periods counted
    localparam int WAIT = 16;              // tclk periods for the ring side to freeze
    localparam int CYCLE_BITS = 9;
    localparam logic [CYCLE_BITS-1:0] LOAD_CYCLE = CYCLE_BITS'(WINDOW + WAIT + 1);
    localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = '1;

    // RESET SYNCHRONISER
    // test clears both flops at once but is released through them, so every tclk flop
    // leaves reset on the same edge whatever the phase of test against tclk.
    logic [1:0] release_sync;
    logic       tclk_rst_n;

    always_ff @(posedge tclk or negedge test) begin
        if (!test) release_sync <= '0;
        else       release_sync <= {release_sync[0], 1'b1};
    end

    assign tclk_rst_n = release_sync[1];

    // TESTER SEQUENCE
    logic [CYCLE_BITS-1:0] cycle;
    logic                  window;

    always_ff @(posedge tclk or negedge tclk_rst_n) begin
        if (!tclk_rst_n) begin
            cycle  <= '0;
            window <= 1'b0;
        end else begin
            if (cycle != LAST_CYCLE) cycle <= cycle + 1'b1;
            window <= cycle < CYCLE_BITS'(WINDOW);
        end
    end

    // DIVIDE BY 4
    logic [1:0] divider;
    logic       ring_clk;

    always_ff @(posedge ph0 or negedge tclk_rst_n) begin
        if (!tclk_rst_n) divider <= '0;
        else             divider <= divider + 1'b1;
    end

    // The flow defines the divided clock on this buffer's output, because the clock tree
    // builder fails on a generated clock at the output of the divider register.
`ifdef SG13G2_CELLS
    sg13g2_buf_1 ring_clock_buffer (.A(divider[1]), .X(ring_clk));
`else
    assign ring_clk = divider[1];
`endif

    // RING COUNTER
    // The ring flops leave reset at any phase of the ring. Only the divider's own phase
    // depends on it, because the count holds while the synchronised window is low.
    logic [1:0]            window_sync;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge ring_clk or negedge tclk_rst_n) begin
        if (!tclk_rst_n) begin
            window_sync <= '0;
            count       <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            if (window_sync[1] && count != '1) count <= count + 1'b1;
        end
    end

    // SHIFT OUT
    // The count has been frozen for WAIT tclk periods when it is loaded, so it crosses
    // into the tclk domain without a synchroniser.
    logic [COUNT_BITS-1:0] shift;

    always_ff @(posedge tclk or negedge tclk_rst_n) begin
        if (!tclk_rst_n)              shift <= '0;
        else if (cycle == LOAD_CYCLE) shift <= count;
        else                          shift <= {shift[COUNT_BITS-2:0], 1'b0};
    end

    assign sdo = shift[COUNT_BITS-1];

endmodule
