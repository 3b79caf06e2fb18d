// Self-checking Icarus bench of kamphase_test, clocked by the real-number model's ph0.
`timescale 1ns / 1fs

module kamphase_test_tb;

    localparam real TCLK_NS = 100.0;
    localparam int  WINDOW_PERIODS = 256;
    localparam int  LOAD_EDGE = 276;                    // tclk rise that puts bit 13 on sdo
    localparam int  COUNT_BITS = 14;
    localparam int  COUNT_MAX = 2 ** COUNT_BITS - 1;
    localparam int  TAIL_EDGES = 4;                     // zeros checked after bit 0
    localparam int  LAST_EDGE = LOAD_EDGE + COUNT_BITS + TAIL_EDGES - 1;
    localparam real FUZZ = 1.0e-9;                      // counts
    localparam real TESTER_DELAY_NS = 1.0;              // test moves this long after a falling tclk edge

    // PINS
    // The bench table runs the ring at 1 MHz a volt, so vdd carries each case's frequency in MHz.
    logic       tclk = 1'b0;
    logic       test = 1'b0;
    logic       en = 1'b0;
    logic [5:0] trim = '0;
    real        vdd = 400.0;
    real        temp = 27.0;
    logic [4:0] ph;
    logic       sdo;

    always #(TCLK_NS / 2) tclk = !tclk;

    kamphase_model model (.trim, .en, .vdd, .temp, .ph);
    kamphase_test dut (.ph0(ph[0]), .tclk, .test, .sdo);

    // RESULTS
    int  cases = 0;
    int  failures = 0;
    int  unknowns = 0;
    int  samples = 0;
    bit  watching = 1'b0;
    real time_limit_ns = 5.0e6;                         // simulated, +time_limit_ns=N

    function automatic void fail(input string name, input string what);
        failures++;
        $display("FAIL %s: %s", name, what);
    endfunction

    // OUTPUT WATCH
    // The flops power up unknown and test is low from time zero without an edge, so the first
    // tclk rise is the first reset. From then on every falling edge is sampled, and sdo must
    // be known throughout and 0 while test is low.
    initial begin
        @(posedge tclk);
        watching = 1'b1;
    end

    always @(negedge tclk) begin
        if (watching) begin
            samples++;
            if ($isunknown(sdo)) begin
                unknowns++;
                $display("UNKNOWN sdo = %b at %0.6f ns", sdo, $realtime);
            end else if (!test && sdo) begin
                fail("reset", $sformatf("sdo = 1 with test low at %0.6f ns", $realtime));
            end
        end
    end

    // EXPECTED COUNT
    function automatic real ideal_count(input real mhz);
        return mhz * 1.0e-3 * WINDOW_PERIODS * TCLK_NS / 4.0;
    endfunction

    function automatic int lowest_count(input real mhz);
        int low;
        low = $rtoi($ceil(ideal_count(mhz) - 1.0 - FUZZ));
        if (low < 0) low = 0;
        return low > COUNT_MAX ? COUNT_MAX : low;
    endfunction

    function automatic int highest_count(input real mhz);
        int high;
        high = $rtoi($floor(ideal_count(mhz) + 1.0 + FUZZ));
        return high > COUNT_MAX ? COUNT_MAX : high;
    endfunction

    // RING
    task automatic start_ring(input real mhz, input bit running);
        en = 1'b0;
        #10;
        vdd = mhz;
        en = running;
    endtask

    // TESTER
    task automatic raise_test(input string name, input real after_fall_ns);
        if (after_fall_ns <= 0.0 || after_fall_ns >= TCLK_NS || after_fall_ns == TCLK_NS / 2)
            $fatal(1, "%s: test must not move on a tclk edge (%0.6f ns after a fall)", name, after_fall_ns);
        @(negedge tclk);
        #(after_fall_ns);
        test = 1'b1;
    endtask

    // Edges are numbered from the first tclk rise after test rose. A sample follows each rise,
    // at the next falling edge.
    task automatic read_frame(input string name, input int last, output logic [COUNT_BITS-1:0] count);
        count = 'x;
        for (int edge_number = 1; edge_number <= last; edge_number++) begin
            @(posedge tclk);
            @(negedge tclk);
            if (!test) fail(name, $sformatf("test low at edge %0d", edge_number));
            if (edge_number >= LOAD_EDGE && edge_number < LOAD_EDGE + COUNT_BITS)
                count[LOAD_EDGE + COUNT_BITS - 1 - edge_number] = sdo;
            else if (sdo !== 1'b0)
                fail(name, $sformatf("sdo = %b after edge %0d, 0 expected", sdo, edge_number));
        end
    endtask

    task automatic check_count(input string name, input logic [COUNT_BITS-1:0] count,
                               input int low, input int high);
        logic [COUNT_BITS-1:0] nearest;
        nearest = COUNT_BITS'(low);
        if (!$isunknown(count) && count > high) nearest = COUNT_BITS'(high);
        if (!$isunknown(count) && count >= low && count <= high) nearest = count;
        for (int bit_number = COUNT_BITS - 1; bit_number >= 0; bit_number--)
            if (count[bit_number] !== nearest[bit_number])
                fail(name, $sformatf("count bit %0d = %b", bit_number, count[bit_number]));
    endtask

    task automatic measure(input string name, input real mhz, input bit running = 1'b1,
                           input real after_fall_ns = TESTER_DELAY_NS,
                           input int typed_low = -1, input int typed_high = -1);
        logic [COUNT_BITS-1:0] count;
        int low;
        int high;

        cases++;
        low = running ? lowest_count(mhz) : 0;
        high = running ? highest_count(mhz) : 0;
        raise_test(name, after_fall_ns);
        read_frame(name, LAST_EDGE, count);
        check_count(name, count, low, high);
        if (typed_low >= 0 && ($isunknown(count) || count < typed_low || count > typed_high))
            fail(name, $sformatf("count %0d outside the typed %0d to %0d", count, typed_low, typed_high));
        $display("case %s: %0.3f MHz, count %0d, expected %0d to %0d", name,
                 running ? mhz : 0.0, count, low, high);

        #(TESTER_DELAY_NS);
        test = 1'b0;
    endtask

    // CASES
    task automatic frequency_case(input string name, input real mhz,
                                  input int typed_low = -1, input int typed_high = -1);
        start_ring(mhz, 1'b1);
        measure(name, mhz, 1'b1, TESTER_DELAY_NS, typed_low, typed_high);
    endtask

    // test is raised at arbitrary phases of tclk, including 1 fs either side of a rising edge,
    // and the ring starts at a different phase each time
    real raise_phases_ns[12] = '{1.0e-6, 0.001, 1.0, 12.5, 25.0, 37.5, 49.999999,
                                 50.000001, 62.5, 75.0, 87.5, 99.999999};

    task automatic phase_case(input real after_fall_ns, input real ring_delay_ns);
        #(ring_delay_ns);
        start_ring(394.0, 1'b1);
        measure($sformatf("phase%0.6f", after_fall_ns), 394.0, 1'b1, after_fall_ns, 2521, 2522);
    endtask

    // sdo must clear as soon as test falls, here while it shows a 1
    task automatic drop_during_shift(input string name);
        cases++;
        start_ring(400.0, 1'b1);
        raise_test(name, TESTER_DELAY_NS);
        for (int edge_number = 1; edge_number < LOAD_EDGE + COUNT_BITS; edge_number++) begin
            @(posedge tclk);
            @(negedge tclk);
            if (edge_number >= LOAD_EDGE && sdo === 1'b1) break;
        end
        if (sdo !== 1'b1) fail(name, "no 1 shifted out at 400 MHz");
        #(TESTER_DELAY_NS);
        test = 1'b0;
        #0.001;
        if ($isunknown(sdo)) begin
            unknowns++;
            $display("UNKNOWN sdo = %b right after test fell", sdo);
        end else if (sdo) begin
            fail(name, "sdo = 1 right after test fell");
        end
        $display("case %s: sdo = %b after test fell", name, sdo);
    endtask

    // test dropped inside the window and raised again: the second count is a whole one
    task automatic abort_case(input string name);
        start_ring(400.0, 1'b1);
        raise_test(name, TESTER_DELAY_NS);
        repeat (100) @(negedge tclk);
        #(TESTER_DELAY_NS);
        test = 1'b0;
        measure(name, 400.0, 1'b1, TESTER_DELAY_NS, 2560, 2560);
    endtask

    initial begin
        if (!$test$plusargs("kamphase_table")) $fatal(1, "no +kamphase_table=PATH given");

        // power-up with the ring running and test low
        #10;
        en = 1'b1;
        repeat (8) @(negedge tclk);

        frequency_case("f8", 8.0);
        frequency_case("f250", 250.0);
        frequency_case("f318", 318.0);
        frequency_case("f394", 394.0, 2521, 2522);
        frequency_case("f399.84", 399.84, 2558, 2559);
        frequency_case("f400", 400.0, 2560, 2560);
        frequency_case("f406", 406.0, 2598, 2599);
        frequency_case("f600", 600.0);
        frequency_case("f645", 645.0);
        frequency_case("f987.5", 987.5);
        frequency_case("f2555", 2555.0);
        frequency_case("f2600", 2600.0, COUNT_MAX, COUNT_MAX);

        foreach (raise_phases_ns[i]) phase_case(raise_phases_ns[i], 0.23 * i);

        start_ring(400.0, 1'b0);
        measure("stopped", 0.0, 1'b0);

        start_ring(400.0, 1'b1);
        measure("repeat_first", 400.0, 1'b1, TESTER_DELAY_NS, 2560, 2560);
        measure("repeat_second", 400.0, 1'b1, TESTER_DELAY_NS, 2560, 2560);

        abort_case("abort");
        drop_during_shift("drop");

        en = 1'b0;
        repeat (4) @(negedge tclk);
        $display("cases = %0d", cases);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        void'($value$plusargs("time_limit_ns=%f", time_limit_ns));
        #(time_limit_ns);
        $fatal(1, "simulated time limit of %0.0f ns reached", time_limit_ns);
    end

endmodule
