module seq_bench;
    initial begin
        $display("failures = 3");
        $display("unknown_outputs = 1");
        $display("seq_bench finished");
        $finish;
    end
endmodule
