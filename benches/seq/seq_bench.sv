`timescale 1ns / 1ps

module seq_bench;

    localparam int RANDOM_CYCLES = 5000;
    localparam int SEED = 16016;
    localparam int SHOWN = 20;          // failures printed in full
    localparam int HOST_PATIENCE = 8;   // edges a host waits for READY

    typedef enum logic [1:0] {RESET, AWAKE, PARKED, ASLEEP} state_t;

    // host side; rst_n, sleep_req and ce stay unknown until the host drives them
    logic clk = 1'b0;
    logic rst_n, sleep_req, ce;
    logic we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'd0;
    wire [15:0] q;
    wire s_req, park, acc_en, ready, iso_req;

    sleep_seq u_seq (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep_req(sleep_req),
        .ce       (ce),
        .s_req    (s_req),
        .park     (park),
        .acc_en   (acc_en),
        .ready    (ready),
        .iso_req  (iso_req)
    );

    sram16x16 u_mem (
        .CLK   (clk),
        .CE    (ce),
        .WE    (we),
        .A     (a),
        .D     (d),
        .Q     (q),
        .ACC_EN(acc_en),
        .PARK  (park),
        .S_REQ (s_req),
        .ISO   (iso_req)
    );

    // rising edges at 15, 25, ... ns; the host drives at the falling edges
    initial begin
        #15;
        forever begin
            clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    end

    // reference
    state_t state;
    logic [15:0] mem_ref [0:15];
    logic [15:0] q_ref = 'x;
    logic mem_known = 1'b0;
    logic reading = 1'b0;
    logic accepted = 1'b0;

    int failures = 0;
    int unknown_outputs = 0;
    int seed = SEED;

    // coverage of the random part, each bin hit at least once
    int entries = 0, delayed_entries = 0, wakes = 0, wake_accesses = 0;
    int blocked_parked = 0, blocked_asleep = 0, blocked_reset = 0, blocked_release = 0;
    int resets_awake = 0, resets_parked = 0, resets_asleep = 0, pulses = 0;
    int writes_done = 0, iso_falls = 0;
    logic woke = 1'b0;

    // when ISO, READY and ACC_EN last moved
    realtime edge_time = -1.0, iso_fall_time = -1.0;
    realtime ready_rise_time = -1.0, acc_en_rise_time = -1.0;
    always @(posedge clk) edge_time = $realtime;
    always @(negedge iso_req) iso_fall_time = $realtime;
    always @(posedge ready) ready_rise_time = $realtime;
    always @(posedge acc_en) acc_en_rise_time = $realtime;

    function automatic logic [4:0] expected(state_t s);
        // {s_req, park, acc_en, ready, iso_req}
        case (s)
            AWAKE:   return 5'b00110;
            PARKED:  return 5'b01000;
            ASLEEP:  return 5'b11000;
            default: return 5'b00001;
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("fail at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check_outputs(input string where);
        logic [4:0] seen;
        seen = {s_req, park, acc_en, ready, iso_req};
        for (int i = 0; i < 5; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1) unknown_outputs++;
        if (seen !== expected(state))
            fail($sformatf("%s: s_req park acc_en ready iso_req = %b, expected %b (%s)",
                           where, seen, expected(state), state.name()));
    endtask

    // only a reset raises ISO
    always @(posedge iso_req)
        if (rst_n === 1'b1) fail($sformatf("ISO rose to %b with RST_N high", iso_req));

    // ISO clears read_sense's latch
    task automatic enter_reset();
        state = RESET;
        q_ref = '0;
    endtask

    task automatic check_q(input string where);
        if (q_ref !== 'x && q !== q_ref) fail($sformatf("%s: Q = %h, expected %h", where, q, q_ref));
    endtask

    task automatic check_memory();
        if (!mem_known) return;
        for (int i = 0; i < 16; i++)
            if (u_mem.mem[i] !== mem_ref[i])
                fail($sformatf("word %0d holds %h, expected %h", i, u_mem.mem[i], mem_ref[i]));
    endtask

    task automatic note_reset();
        case (state)
            AWAKE:  resets_awake++;
            PARKED: resets_parked++;
            ASLEEP: resets_asleep++;
            default: ;
        endcase
        enter_reset();
    endtask

    // the rising edge: an access is taken only where READY was 1 before it
    task automatic take_edge();
        state_t previous;
        previous = state;
        accepted = (state == AWAKE) && (ce === 1'b1);
        reading = accepted && !we;
        if (state != RESET && rst_n === 1'b1 && (^{sleep_req, ce, we}) === 1'bx)
            fail($sformatf("bench drove an unknown input at an edge outside reset: %b", {sleep_req, ce, we}));
        if (accepted) begin
            if (we) begin
                mem_ref[a] = d;
                writes_done++;
            end else begin
                q_ref = mem_ref[a];
            end
            if (woke) wake_accesses++;
        end else if (ce === 1'b1) begin
            case (state)
                PARKED: blocked_parked++;
                ASLEEP: blocked_asleep++;
                default: if (rst_n === 1'b1) blocked_release++; else blocked_reset++;
            endcase
        end
        woke = 1'b0;

        if (rst_n === 1'b1)
            case (state)
                RESET:  state = AWAKE;
                AWAKE:  if (sleep_req && !ce) state = PARKED;
                default: if (sleep_req) state = ASLEEP; else state = AWAKE;
            endcase

        // ISO falls, and READY and ACC_EN rise, at the first edge after the release
        if (previous == RESET && state == AWAKE) begin
            if (iso_fall_time != edge_time || ready_rise_time != edge_time
                || acc_en_rise_time != edge_time)
                fail($sformatf("release edge %0.1f ns: ISO fell at %0.1f, READY and ACC_EN rose at %0.1f, %0.1f",
                               edge_time, iso_fall_time, ready_rise_time, acc_en_rise_time));
            iso_falls++;
        end

        if (previous == AWAKE && state == PARKED) entries++;
        if (previous == AWAKE && sleep_req === 1'b1 && ce === 1'b1) delayed_entries++;
        if ((previous == PARKED || previous == ASLEEP) && state == AWAKE) begin
            wakes++;
            woke = 1'b1;
        end
    endtask

    // one clock cycle from a falling edge: drive, check, take the edge, check
    task automatic cycle(input logic rst, input logic sleep, input logic access,
                         input logic write, input logic [3:0] addr, input logic [15:0] data,
                         input logic pulse = 1'b0);
        if (rst !== 1'b1 && rst_n === 1'b1) note_reset();
        rst_n = rst;
        sleep_req = sleep;
        ce = access;
        we = write;
        a = addr;
        d = data;
        if (rst_n !== 1'b1) enter_reset();

        #1 check_outputs("fall + 1 ns");
        check_q("fall + 1 ns");

        // reset pulsed inside the low phase, with no edge under it
        if (pulse) begin
            #0.5 note_reset();
            pulses++;
            rst_n = 1'b0;
            #1 check_outputs("inside a reset pulse");
            check_q("inside a reset pulse");
            #0.5 rst_n = 1'b1;
            #1.5;
        end else begin
            #3.5;
        end
        check_outputs("rise - 0.5 ns");
        check_q("rise - 0.5 ns");
        check_memory();

        #1.5 take_edge();
        check_outputs("rise + 1 ns");
        if (!reading) check_q("rise + 1 ns");
        #4;
    endtask

    task automatic idle(input int n, input logic sleep = 1'b0);
        repeat (n) cycle(1'b1, sleep, 1'b0, 1'b0, 4'd0, 16'd0);
    endtask

    task automatic write(input logic [3:0] addr, input logic [15:0] data, input logic sleep = 1'b0);
        cycle(1'b1, sleep, 1'b1, 1'b1, addr, data);
    endtask

    task automatic read(input logic [3:0] addr, input logic sleep = 1'b0);
        cycle(1'b1, sleep, 1'b1, 1'b0, addr, 16'd0);
    endtask

    // the host waits for READY (sampled at the falling edge), then presents its access
    task automatic host_access(input logic write_it, input logic [3:0] addr,
                               input logic [15:0] data, output int waited);
        waited = 0;
        while (ready !== 1'b1 && waited < HOST_PATIENCE) begin
            idle(1);
            waited++;
        end
        if (ready !== 1'b1) fail("host gave up waiting for READY");
        cycle(1'b1, 1'b0, 1'b1, write_it, addr, data);
        if (!accepted) fail($sformatf("host access to word %0d after READY was not taken", addr));
    endtask

    function automatic logic [15:0] pattern(input int word);
        return 16'hA5C3 ^ (16'h1111 * word[3:0]) ^ {word[3:0], 12'h000};
    endfunction

    task automatic read_all();
        int waited;
        for (int i = 0; i < 16; i++) host_access(1'b0, i[3:0], 16'd0, waited);
    endtask

    task automatic coverage(input string bin, input int hits);
        $display("covered %s %0d", bin, hits);
        if (hits == 0) fail($sformatf("random part never hit %s", bin));
    endtask

    // time limit in simulated time: the program below needs about 55 us
    initial begin
        #((RANDOM_CYCLES + 1000) * 10.0);
        $display("seq_bench: simulated time limit reached");
        $fatal(1, "seq_bench did not finish");
    end

    initial begin
        int waited;
        logic sleep, access, write_it, rst;
        int low_left;

        // reset at time 0, before any edge, with SLEEP_REQ and CE unknown;
        // #0 lets every always block reach its event control first
        #0 rst_n = 1'b0;
        enter_reset();
        #1 check_outputs("reset at time 0");
        #9;

        // an edge under reset and the first edge after release with the
        // inputs still unknown: the reset state wakes whatever they are
        cycle(1'b0, 1'bx, 1'bx, 1'b0, 4'd0, 16'd0);
        cycle(1'b1, 1'bx, 1'bx, 1'b0, 4'd0, 16'd0);
        idle(1);

        // pattern
        for (int i = 0; i < 16; i++) write(i[3:0], pattern(i));
        mem_known = 1'b1;
        read(4'd0);
        idle(1);

        // sleep entry at an idle edge, S_REQ one edge later, and accesses
        // while READY = 0: parked, asleep, then at the wake edge
        idle(1, 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 1'b1, 4'd3, ~pattern(3));
        cycle(1'b1, 1'b1, 1'b1, 1'b0, 4'd9, 16'd0);
        idle(2, 1'b1);
        cycle(1'b1, 1'b0, 1'b1, 1'b1, 4'd3, ~pattern(3));
        if (accepted) fail("write at the wake edge was taken");

        // wake: READY at edge k, first access at edge k + 1
        host_access(1'b0, 4'd15, 16'd0, waited);
        if (waited != 0) fail($sformatf("first access after wake waited %0d edges", waited));
        idle(1);

        // a sleep request at access edges waits for an idle edge
        write(4'd7, ~pattern(7), 1'b1);
        read(4'd2, 1'b1);
        read(4'd9, 1'b1);
        idle(3, 1'b1);
        read(4'd5, 1'b1);
        write(4'd5, 16'h0000, 1'b1);
        cycle(1'b1, 1'b0, 1'b1, 1'b0, 4'd12, 16'd0);

        // wake with the host waiting for READY
        host_access(1'b1, 4'd5, pattern(5), waited);
        if (waited != 0) fail($sformatf("first access after wake waited %0d edges", waited));
        write(4'd7, pattern(7));
        read(4'd7);

        // reset while parked, accesses presented under it and at the first edge after release
        idle(1, 1'b1);
        cycle(1'b0, 1'b1, 1'b1, 1'b1, 4'd1, 16'hFFFF);
        cycle(1'b0, 1'b1, 1'b1, 1'b0, 4'd6, 16'd0);
        cycle(1'b1, 1'b1, 1'b1, 1'b1, 4'd1, 16'h0000);
        if (accepted) fail("write at the first edge after reset was taken");
        idle(3, 1'b1);
        read(4'd14, 1'b1);

        // reset while asleep, released with SLEEP_REQ low
        idle(3, 1'b1);
        cycle(1'b0, 1'b1, 1'b0, 1'b0, 4'd0, 16'd0);
        cycle(1'b1, 1'b0, 1'b1, 1'b0, 4'd10, 16'd0);
        host_access(1'b0, 4'd1, 16'd0, waited);

        // reset pulsed inside a sleep's low phase, then inside an awake one
        idle(4, 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 1'b0, 4'd8, 16'd0, 1'b1);
        cycle(1'b1, 1'b0, 1'b1, 1'b1, 4'd8, ~pattern(8));
        host_access(1'b0, 4'd8, 16'd0, waited);
        cycle(1'b1, 1'b0, 1'b1, 1'b0, 4'd4, 16'd0, 1'b1);
        host_access(1'b0, 4'd4, 16'd0, waited);

        // reset while awake, held over several edges
        cycle(1'b0, 1'b0, 1'b1, 1'b1, 4'd2, 16'h1234);
        cycle(1'b0, 1'b0, 1'b0, 1'b0, 4'd0, 16'd0);
        cycle(1'b0, 1'b0, 1'b1, 1'b0, 4'd11, 16'd0);
        host_access(1'b0, 4'd2, 16'd0, waited);
        if (waited != 1) fail($sformatf("first access after reset waited %0d edges, not 1", waited));

        // data kept through sleep and reset
        read_all();
        idle(1);

        // random sequences
        entries = 0; delayed_entries = 0; wakes = 0; wake_accesses = 0;
        blocked_parked = 0; blocked_asleep = 0; blocked_reset = 0; blocked_release = 0;
        resets_awake = 0; resets_parked = 0; resets_asleep = 0; pulses = 0; writes_done = 0;
        iso_falls = 0;
        sleep = 1'b0;
        low_left = 0;
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            if ($urandom(seed) % 12 == 0) sleep = !sleep;
            access = $urandom(seed) % 2;
            write_it = $urandom(seed) % 2;
            if (low_left > 0) low_left--;
            else if ($urandom(seed) % 80 == 0) low_left = 1 + $urandom(seed) % 3;
            rst = (low_left == 0);
            cycle(rst, sleep, access, write_it, $urandom(seed) % 16, $urandom(seed),
                  rst && $urandom(seed) % 150 == 0);
        end

        // read back after the random part
        cycle(1'b1, 1'b0, 1'b0, 1'b0, 4'd0, 16'd0);
        read_all();
        idle(1);

        coverage("entries", entries);
        coverage("entries_after_access", delayed_entries);
        coverage("wakes", wakes);
        coverage("access_after_wake", wake_accesses);
        coverage("blocked_parked", blocked_parked);
        coverage("blocked_asleep", blocked_asleep);
        coverage("blocked_in_reset", blocked_reset);
        coverage("blocked_after_release", blocked_release);
        coverage("reset_awake", resets_awake);
        coverage("reset_parked", resets_parked);
        coverage("reset_asleep", resets_asleep);
        coverage("reset_pulses", pulses);
        coverage("writes", writes_done);
        coverage("iso_falls", iso_falls);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_bench finished");
        $finish;
    end

endmodule
