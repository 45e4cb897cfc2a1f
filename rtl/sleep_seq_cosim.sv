// sleep_seq_cosim: the wrapper that ngspice's d_cosim loads through Icarus
// (hand-written; simulation only, not part of the synthesised logic).
//
// d_cosim maps the ports of the top module in order: one input vector and
// one output vector keep that mapping fixed. Each vector is the XSPICE
// instance's bracketed node list read as a concatenation, first node at
// the top bit (benches/inc/sleep_seq.sp; found by simulation):
//   [clk rst_n sleep_req ce]    = din  = {clk, rst_n, sleep_req, ce}
//   [s_req park acc_en ready]   = dout = {s_req, park, acc_en, ready}
// The timescale is d_cosim's time step (1 ps). The clock-to-output delay is
// d_cosim's own `delay` parameter, not a delay in this file.
`timescale 1ps / 1ps
module sleep_seq_cosim (
    input  logic [3:0] din,
    output logic [3:0] dout
);
    sleep_seq u_seq (
        .clk      (din[3]),
        .rst_n    (din[2]),
        .sleep_req(din[1]),
        .ce       (din[0]),
        .s_req    (dout[3]),
        .park     (dout[2]),
        .acc_en   (dout[1]),
        .ready    (dout[0])
    );
endmodule
