// read access of the model: a word of ones written at the far row and read back
module model_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 10.0;
    localparam logic [3:0] FAR = 4'd15;

    logic CLK = 0, CE = 0, WE = 0, ACC_EN = 1, PARK = 0, S_REQ = 0, ISO = 0;
    logic [3:0] A = 0;
    logic [15:0] D = 0;
    logic [15:0] Q;
    real ACCESS_NS, ARRAY_SLEEP_PA;

    sram16x16 dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    realtime edge_time;

    // inputs change at the falling edge
    task automatic cycle(input logic ce, we, input logic [3:0] addr, input logic [15:0] data);
        @(negedge CLK);
        CE = ce;
        WE = we;
        A = addr;
        D = data;
        @(posedge CLK);
        edge_time = $realtime;
    endtask

    initial begin
        cycle(1, 1, FAR, 16'hffff);
        cycle(1, 1, FAR - 1, 16'h0000);
        cycle(1, 0, FAR - 1, 'x);
        cycle(1, 0, FAR, 'x);
        #0.001;
        if (Q !== 'x)
            $fatal(1, "model_tb: Q is %h right after the read's edge, not unknown", Q);
        wait (Q === 16'hffff);
        $display("access_ns = %.4f", $realtime - edge_time);
        cycle(0, 0, 0, 'x);
        #(PERIOD);
        $finish;
    end

    // a read that never completes ends the run without a figure
    initial begin
        #(20 * PERIOD);
        $fatal(1, "model_tb: no read of the far word within %0d cycles", 20);
    end

endmodule
