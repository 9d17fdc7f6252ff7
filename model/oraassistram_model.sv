// oraassistram behavioural model
`timescale 1ns/1ps

module oraassistram_model #(
    parameter string TABLES = "model/tables_tt_0v8.txt"
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic [1:0]  ASSIST,
    input  logic        PD
);

    localparam int WORDS = 16;
    localparam int BITS = 16;
    localparam int LATCHES = 22;
    localparam real CODE3_VDD_MAX = 1.0;

    // block tables, energies in pJ a cycle and delays in ns
    real vdd;
    real control_write[4], decoder_write[4], assist_write[4], power_write[4];
    real latch_static[4], latch_toggle[4];
    real address_toggle, predecode_lower, predecode_upper;
    real column_flip_0[4], column_flip_1[4], column_keep[4];
    real control_read, decoder_read, assist_read, power_read, column_read_0, column_read_1;
    real control_idle, decoder_idle, assist_idle, power_idle, column_idle;
    real read_control_ns, read_wordline_ns, read_column_rise_ns, read_column_fall_ns, ready_ns;

    // state
    logic [BITS-1:0] memory [WORDS];
    logic            pd_latched;
    realtime         ready_at;
    logic [BITS-1:0] data_seen;
    logic [3:0]      address_seen;
    real             energy_pj;
    real             access_ns;
    integer          accesses;
    integer          violations;
    integer          loaded;

    // read the tables
    initial begin : load_tables
        string file, name, line;
        integer handle, code, fields;
        real value;

        if (!$value$plusargs("tables=%s", file))
            file = TABLES;
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "oraassistram_model: cannot open tables %s", file);
        loaded = 0;
        while ($fgets(line, handle)) begin
            if (line.len() > 1 && line.substr(0, 0) != "#") begin
                fields = $sscanf(line, "%s %d %f", name, code, value);
                if (fields != 3)
                    $fatal(1, "oraassistram_model: unreadable line in %s: %s", file, line);
                store(name, code, value);
                loaded = loaded + 1;
            end
        end
        $fclose(handle);
        if (loaded != 56)
            $fatal(1, "oraassistram_model: %s holds %0d entries, expected 56", file, loaded);
    end

    task automatic store(input string name, input integer code, input real value);
        if (code < -1 || code > 3)
            $fatal(1, "oraassistram_model: entry %s has code %0d", name, code);
        if (name == "vdd")
            vdd = value;
        else if (name == "control_write")
            control_write[code] = value;
        else if (name == "decoder_write")
            decoder_write[code] = value;
        else if (name == "assist_write")
            assist_write[code] = value;
        else if (name == "power_write")
            power_write[code] = value;
        else if (name == "latch_static")
            latch_static[code] = value;
        else if (name == "latch_toggle")
            latch_toggle[code] = value;
        else if (name == "column_flip_0")
            column_flip_0[code] = value;
        else if (name == "column_flip_1")
            column_flip_1[code] = value;
        else if (name == "column_keep")
            column_keep[code] = value;
        else if (name == "control_read")
            control_read = value;
        else if (name == "decoder_read")
            decoder_read = value;
        else if (name == "assist_read")
            assist_read = value;
        else if (name == "power_read")
            power_read = value;
        else if (name == "column_read_0")
            column_read_0 = value;
        else if (name == "column_read_1")
            column_read_1 = value;
        else if (name == "control_idle")
            control_idle = value;
        else if (name == "decoder_idle")
            decoder_idle = value;
        else if (name == "assist_idle")
            assist_idle = value;
        else if (name == "power_idle")
            power_idle = value;
        else if (name == "column_idle")
            column_idle = value;
        else if (name == "read_control_ns")
            read_control_ns = value;
        else if (name == "read_wordline_ns")
            read_wordline_ns = value;
        else if (name == "read_column_rise_ns")
            read_column_rise_ns = value;
        else if (name == "read_column_fall_ns")
            read_column_fall_ns = value;
        else if (name == "ready_ns")
            ready_ns = value;
        else if (name == "address_toggle")
            address_toggle = value;
        else if (name == "predecode_lower")
            predecode_lower = value;
        else if (name == "predecode_upper")
            predecode_upper = value;
        else
            $fatal(1, "oraassistram_model: unknown table entry %s", name);
    endtask

    initial begin
        pd_latched = 1'b0;
        ready_at = 0.0;
        energy_pj = 0.0;
        access_ns = 0.0;
        accesses = 0;
        violations = 0;
        data_seen = '0;
        address_seen = '0;
        Q = '0;
    end

    // PD latch, transparent while CLK is low
    always @(CLK or PD)
        if (CLK === 1'b0)
            pd_latched <= PD;

    // clamp Q and start the ready delay
    always @(posedge pd_latched)
        Q <= '0;
    always @(negedge pd_latched)
        ready_at = $realtime + ready_ns;

    function automatic bit awake();
        return pd_latched === 1'b0 && $realtime >= ready_at;
    endfunction

    // input latches toggle while CLK is low
    always @(D or negedge CLK)
        if (CLK === 1'b0 && awake() && !$isunknown(ASSIST)) begin
            energy_pj += $countones(D ^ data_seen) * latch_toggle[ASSIST];
            data_seen = D;
        end

    // address latches and predecoders follow A while CLK is low
    always @(A or negedge CLK)
        if (CLK === 1'b0 && awake() && !$isunknown(A)) begin
            energy_pj += $countones(A ^ address_seen) * address_toggle;
            if (A[1:0] != address_seen[1:0])
                energy_pj += predecode_lower;
            if (A[3:2] != address_seen[3:2])
                energy_pj += predecode_upper;
            address_seen = A;
        end

    // one access a rising edge
    always @(posedge CLK) begin : access
        integer code;
        logic [BITS-1:0] stored, word;
        real column_pj, column_ns;

        code = $isunknown(ASSIST) ? 0 : ASSIST;
        if (pd_latched !== 1'b0) begin
            // periphery collapsed: its energy is the standby current, which these tables leave out
        end else if (!awake()) begin
            if (CE !== 1'b0) begin
                violations += 1;
                $display("%t oraassistram_model: access during wake-up ignored", $realtime);
            end
        end else if (CE === 1'b0) begin
            energy_pj += control_idle + decoder_idle + assist_idle + power_idle + BITS * column_idle
                         + LATCHES * latch_static[0];
        end else if (CE !== 1'b1 || WE === 1'bx || WE === 1'bz || $isunknown(A)) begin
            violations += 1;
            $display("%t oraassistram_model: unknown CE, WE or A at an access, every word lost", $realtime);
            foreach (memory[w])
                memory[w] = 'x;
        end else if (WE) begin
            if ($isunknown(ASSIST)) begin
                violations += 1;
                $display("%t oraassistram_model: unknown ASSIST at a write, taken as code 3", $realtime);
                code = 3;
            end
            if (code == 3 && vdd > CODE3_VDD_MAX) begin
                violations += 1;
                $display("%t oraassistram_model: assist code 3 at %.2f V, above %.1f V", $realtime, vdd,
                         CODE3_VDD_MAX);
            end
            stored = memory[A];
            column_pj = 0.0;
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (stored[bit_index] === D[bit_index])
                    column_pj += column_keep[code];
                else if (D[bit_index])
                    column_pj += column_flip_1[code];
                else
                    column_pj += column_flip_0[code];
            energy_pj += control_write[code] + decoder_write[code] + assist_write[code] + power_write[code]
                         + LATCHES * latch_static[code] + column_pj;
            memory[A] = D;
            accesses += 1;
        end else begin
            word = memory[A];
            column_pj = 0.0;
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                column_pj += word[bit_index] ? column_read_1 : column_read_0;
            energy_pj += control_read + decoder_read + assist_read + power_read + LATCHES * latch_static[0]
                         + column_pj;
            // slowest output that changes
            column_ns = 0.0;
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (word[bit_index] !== Q[bit_index])
                    column_ns = word[bit_index] === 1'b1 ? (read_column_rise_ns > column_ns ? read_column_rise_ns
                                                                                             : column_ns)
                                                         : (read_column_fall_ns > column_ns ? read_column_fall_ns
                                                                                             : column_ns);
            access_ns = read_control_ns + read_wordline_ns + column_ns;
            Q <= #(access_ns) word;
            accesses += 1;
        end
    end

endmodule
