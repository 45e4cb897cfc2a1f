// d_cosim maps the ports in order, each bracketed node list read as one
// vector with its first node at the top bit (found by simulation)
`timescale 1ps / 1ps
module sleep_seq_cosim (
    input  logic [3:0] din,
    output logic [4:0] dout
);
    sleep_seq u_seq (
        .clk      (din[3]),
        .rst_n    (din[2]),
        .sleep_req(din[1]),
        .ce       (din[0]),
        .iso_req  (dout[4]),
        .s_req    (dout[3]),
        .park     (dout[2]),
        .acc_en   (dout[1]),
        .ready    (dout[0])
    );
endmodule
