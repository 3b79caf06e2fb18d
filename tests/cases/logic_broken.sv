module kamphase_test_tb;
    logic tclk
    initial $finish;
endmodule
