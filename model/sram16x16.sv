// real-number model of the sram16x16 macro, for Icarus (iverilog -g2012)
// parameter file (+model_params=FILE): one "name value" pair a line, '#' opens a comment line
module sram16x16 (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        ACC_EN,
    input  logic        PARK,
    input  logic        S_REQ,
    input  logic        ISO,
    output real         ACCESS_NS,
    output real         ARRAY_SLEEP_PA
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam int WORDS = 16;
    localparam int BITS = 16;

    // stage parameters of one corner, from the block benches' fit
    real t_decode_ns;           // CLK to the read wordline
    real t_onset_ns;            // read wordline to the start of the bitline's fall
    real v_precharge;           // read bitline before the read, V
    real v_trip;                // read bitline where the sense trips, V
    real discharge_v_per_ns;    // bitline fall, I/C of the read port and the column
    real t_sense_ns;            // sense trip to Q, through the output latch
    real leak_bit_pa;           // sleep leakage of one bit

    real t_bitline_ns;
    real t_access_ns;

    logic [BITS-1:0] mem [WORDS];

    // parameter file
    localparam int PARAMETERS = 7;

    function automatic int parameter_index(input string name);
        if (name == "t_decode_ns") return 0;
        if (name == "t_onset_ns") return 1;
        if (name == "v_precharge") return 2;
        if (name == "v_trip") return 3;
        if (name == "discharge_v_per_ns") return 4;
        if (name == "t_sense_ns") return 5;
        if (name == "leak_bit_pa") return 6;
        return -1;
    endfunction

    task automatic load_parameters();
        string path, line, name, rest;
        real value;
        real values [PARAMETERS];
        logic [PARAMETERS-1:0] seen = '0;
        int fd, fields, k;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sram16x16: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sram16x16: cannot read %s", path);
        while ($fgets(line, fd) > 0) begin
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "sram16x16: %s: not a name and a number: %s", path, line);
            k = parameter_index(name);
            if (k < 0)
                $fatal(1, "sram16x16: %s: unknown parameter %s", path, name);
            if (seen[k])
                $fatal(1, "sram16x16: %s: %s given twice", path, name);
            seen[k] = 1'b1;
            values[k] = value;
        end
        $fclose(fd);
        if (seen != '1)
            $fatal(1, "sram16x16: %s: a parameter is missing (given: %b)", path, seen);
        t_decode_ns = values[0];
        t_onset_ns = values[1];
        v_precharge = values[2];
        v_trip = values[3];
        discharge_v_per_ns = values[4];
        t_sense_ns = values[5];
        leak_bit_pa = values[6];
        if (discharge_v_per_ns <= 0.0 || v_trip <= 0.0 || v_precharge <= v_trip)
            $fatal(1, "sram16x16: %s: no bitline fall from %g V to %g V at %g V/ns",
                   path, v_precharge, v_trip, discharge_v_per_ns);
        if (t_decode_ns < 0.0 || t_sense_ns < 0.0 || leak_bit_pa < 0.0)
            $fatal(1, "sram16x16: %s: a negative delay or leakage", path);
    endtask

    initial begin
        load_parameters();
        t_bitline_ns = t_onset_ns + (v_precharge - v_trip) / discharge_v_per_ns;
        t_access_ns = t_decode_ns + t_bitline_ns + t_sense_ns;
        if (t_access_ns <= 0.0)
            $fatal(1, "sram16x16: access time %g ns", t_access_ns);
        ACCESS_NS = t_access_ns;
    end

    assign ARRAY_SLEEP_PA = (S_REQ === 1'b1) ? WORDS * BITS * leak_bit_pa : 0.0;

    // accesses: CE, WE, A, D and ACC_EN as ctl's input latches hold them at
    // the rising edge, none while ISO is 1. Q keeps the last read through
    // writes, blocked accesses and sleep. An access while parked or asleep,
    // or with an unknown control input, leaves the word written and Q unknown.
    int unsigned reads = 0;
    realtime read_edge, last_fall;
    logic [31+BITS:0] delivered;

    initial Q = 'x;

    always @(negedge CLK) last_fall = $realtime;

    always @(posedge CLK) begin
        logic take, legal;
        take = CE & ACC_EN & ~ISO;
        legal = take === 1'b1 && PARK === 1'b0 && S_REQ === 1'b0
                && !$isunknown(WE) && !$isunknown(A);
        if (legal && WE) begin
            mem[A] <= D;
        end else if (legal) begin
            reads = reads + 1;
            read_edge = $realtime;
            Q <= 'x;
            delivered <= #(t_access_ns) {reads, mem[A]};
        end else if (take !== 1'b0) begin
            if (WE !== 1'b0) begin
                if ($isunknown(A))
                    for (int w = 0; w < WORDS; w++) mem[w] <= 'x;
                else
                    mem[A] <= 'x;
            end
            if (WE !== 1'b1) begin
                reads = reads + 1;
                Q <= 'x;
            end
        end
    end

    // ISO clears read_sense's latch (Q = 0) and drops a read in flight
    always @(ISO)
        if (ISO !== 1'b0) begin
            reads = reads + 1;
            Q = (ISO === 1'b1) ? '0 : 'x;
        end

    // a read's word reaches Q unless a later read has begun. The macro's
    // output latch closes after CLK falls, so a word arriving later than
    // that would be lost there: it is flagged here and still delivered
    always @(delivered)
        if (delivered[31+BITS:BITS] == reads) begin
            if (last_fall > read_edge && $realtime > last_fall)
                $warning("sram16x16: read at %g ns delivered %g ns after CLK fell", read_edge,
                         $realtime - last_fall);
            Q = delivered[BITS-1:0];
        end

endmodule
