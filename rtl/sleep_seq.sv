// sleep_seq: sleep sequencer of the sram16x16 macro (hand-written,
// synthesisable SystemVerilog).
//
// It drives the array's sleep request (S_REQ, to the S/SB buffers), parks
// the bitlines (PARK), gates accesses (ACC_EN, latched by the ctl block at
// the rising edge) and tells the host when accesses are accepted (READY:
// 1 when an access is accepted at the next rising edge).
//
// Every output is a flop on the rising edge of clk with an asynchronous,
// active-low reset; no output is decoded combinationally.
//
//   awake    ready = 1, acc_en = 1, park = 0, s_req = 0
//   entry    sleep_req = 1 at an edge with no access (ce = 0): ready = 0,
//            acc_en = 0, park = 1 at that edge (precharge off, bitlines
//            low); s_req = 1 at the next edge. An edge with ce = 1 is an
//            access, and sleep waits.
//   wake     sleep_req = 0 at edge k while parked or asleep: s_req = 0,
//            park = 0, ready = 1, acc_en = 1, all at edge k. The read
//            bitlines precharge in cycle k's low phase; the first legal
//            access is at edge k + 1.
//   reset    rst_n = 0 clears all four at once; ready and acc_en rise at
//            the first edge after its release, so a precharge low phase
//            always comes before the first access.
module sleep_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_req,
    input  logic ce,
    output logic s_req,
    output logic park,
    output logic acc_en,
    output logic ready
);

    // Next state, from the registered state alone: awake (acc_en = 1),
    // parked (park = 1, s_req = 0), asleep (park = 1, s_req = 1), or the
    // state that reset leaves (all 0), which always wakes at the next edge.
    logic enter, stay;

    assign enter = acc_en && sleep_req && !ce;  // awake, and an idle edge asks for sleep
    assign stay  = park && sleep_req;           // parked or asleep, and still asked to sleep

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_req  <= 1'b0;
            park   <= 1'b0;
            acc_en <= 1'b0;
            ready  <= 1'b0;
        end else begin
            park   <= enter || stay;
            s_req  <= stay;
            acc_en <= !(enter || stay);
            ready  <= !(enter || stay);
        end
    end

endmodule
