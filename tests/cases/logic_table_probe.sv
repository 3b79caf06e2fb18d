`timescale 1ns / 1fs

module logic_table_probe;
    logic [5:0] trim = '0;
    logic       en = 1'b0;
    real        vdd = 0.0;
    real        temp = 27.0;
    logic [4:0] ph;
    int         rises = 0;
    bit         counting = 1'b0;

    kamphase_model model (.trim, .en, .vdd, .temp, .ph);

    always @(posedge ph[0]) if (counting) rises++;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd=V given");
        if (!$value$plusargs("temp=%f", temp)) $fatal(1, "no +temp=C given");
        void'($value$plusargs("trim=%d", trim));
        #10 en = 1'b1;
        #100 counting = 1'b1;
        #1000 counting = 1'b0;
        $display("rises = %0d", rises);
        $finish;
    end
endmodule
