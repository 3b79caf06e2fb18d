// The production tester's frequency read of kamphase, on the model and the test logic.
`timescale 1ns / 1fs

module tester_tb;

    localparam real TCLK_NS = 100.0;
    localparam real TESTER_DELAY_NS = 1.0;   // test moves this long after a falling tclk edge
    localparam int  START_PERIODS = 2;       // tclk periods from en to test
    localparam int  LOAD_EDGE = 276;         // tclk rise that puts bit 13 on sdo
    localparam int  COUNT_BITS = 14;

    logic       tclk = 1'b0;
    logic       test = 1'b0;
    logic       en = 1'b0;
    logic [5:0] trim;
    real        vdd;
    real        temp;
    logic [4:0] ph;
    logic       sdo;

    always #(TCLK_NS / 2) tclk = !tclk;

    kamphase_model model (.trim, .en, .vdd, .temp, .ph);
    kamphase_test dut (.ph0(ph[0]), .tclk, .test, .sdo);

    // TEST SEQUENCE
    // test rises just after a falling edge, the rising edges are counted from the next one,
    // and sdo is sampled on the falling edge after each of the last 14.
    initial begin
        int                    code;
        logic [COUNT_BITS-1:0] count;
        if (!$value$plusargs("trim=%d", code) || !$value$plusargs("vdd=%f", vdd)
            || !$value$plusargs("temp=%f", temp))
            $fatal(1, "tester_tb: +trim=, +vdd= and +temp= are needed");
        if (code < 0 || code > 63) $fatal(1, "tester_tb: trim %0d is outside 0 to 63", code);
        trim = code[5:0];

        repeat (2) @(negedge tclk);
        en = 1'b1;
        repeat (START_PERIODS) @(negedge tclk);
        #(TESTER_DELAY_NS);
        test = 1'b1;

        repeat (LOAD_EDGE) @(posedge tclk);
        for (int bit_index = COUNT_BITS - 1; bit_index >= 0; bit_index--) begin
            @(negedge tclk);
            count[bit_index] = sdo;
            if (bit_index > 0) @(posedge tclk);
        end
        #(TESTER_DELAY_NS);
        test = 1'b0;

        if ($isunknown(count)) $fatal(1, "tester_tb: count %b has unknown bits", count);
        $display("count = %0d", count);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "tester_tb: no count within 100 us");
    end

endmodule
