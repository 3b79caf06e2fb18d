// Sweep of the kamphase model over every trim code at one supply and temperature.
`timescale 1ns / 1fs

module model_tb;

    localparam int PERIODS = 4;   // ph0 periods measured a code

    logic [5:0] trim;
    logic       en;
    real        vdd;
    real        temp;
    logic [4:0] ph;

    kamphase_model dut (.trim(trim), .en(en), .vdd(vdd), .temp(temp), .ph(ph));

    localparam int KEPT = PERIODS + 7;  // rises kept a phase, for a chain of five steps of up to a period
    real rises[5][KEPT];
    int  seen[5];

    for (genvar k = 0; k < 5; k++) begin : edges
        always @(posedge ph[k]) if (en && seen[k] < KEPT) begin
            rises[k][seen[k]] = $realtime;
            seen[k]++;
        end
    end

    // SWEEP
    // Spacing is taken in pin order, ph[k] after ph[k-1] and ph0 after ph4, as on the transistors.
    initial begin
        real enabled, period, error, worst, chain, next;
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
            $fatal(1, "model_tb: +vdd= and +temp= are needed");
        en = 1'b0;
        trim = '0;
        #5;

        for (int code = 0; code < 64; code++) begin
            trim = code[5:0];
            for (int k = 0; k < 5; k++) seen[k] = 0;
            #1;
            en = 1'b1;
            enabled = $realtime;
            wait (seen[0] == KEPT && seen[1] == KEPT && seen[2] == KEPT && seen[3] == KEPT && seen[4] == KEPT);
            period = (rises[0][PERIODS + 1] - rises[0][1]) / PERIODS;

            worst = 0.0;
            for (int p = 1; p <= PERIODS; p++) begin
                chain = rises[0][p];
                for (int k = 1; k <= 5; k++) begin
                    next = -1.0;
                    for (int i = 0; i < seen[k % 5] && next < 0.0; i++)
                        if (rises[k % 5][i] > chain) next = rises[k % 5][i];
                    if (next < 0.0) $fatal(1, "model_tb: code %0d has no ph%0d rise after %f ns", code, k % 5, chain);
                    error = ((next - chain) / period - 0.2) * 100.0;
                    if (error < 0.0) error = -error;
                    if (error > worst) worst = error;
                    chain = next;
                end
            end

            $display("model code %0d f_mhz %.9f phase_error_pct %.6f startup_ns %.6f",
                     code, 1.0e3 / period, worst, rises[0][0] - enabled);
            en = 1'b0;
            #1;
        end
        $finish;
    end

    // A table that stops the ring would hang the sweep.
    initial begin
        #100000;
        $fatal(1, "model_tb: the sweep did not finish within 100 us");
    end

endmodule
