module sleep_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_req,
    input  logic ce,
    output logic s_req,
    output logic park,
    output logic acc_en,
    output logic ready,
    output logic iso_req
);

    // the state after reset (all 0, iso_req 1) wakes at the next edge
    logic enter, stay;

    assign enter = acc_en && sleep_req && !ce;  // idle edge, awake
    assign stay  = park && sleep_req;           // parked or asleep

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_req   <= 1'b0;
            park    <= 1'b0;
            acc_en  <= 1'b0;
            ready   <= 1'b0;
            iso_req <= 1'b1;
        end else begin
            park    <= enter || stay;
            s_req   <= stay;
            acc_en  <= !(enter || stay);
            ready   <= !(enter || stay);
            iso_req <= 1'b0;
        end
    end

endmodule
