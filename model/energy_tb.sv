// Model run of a write_energy schedule
`timescale 1ns/1ps

module energy_tb;

    localparam real SETUP_NS = 7.5;

    logic        clk = 1'b0;
    logic        ce = 1'b0, we = 1'b0, pd = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [1:0]  assist;
    wire  [15:0] q;

    real    period_ns, first_edge_ns, edge_ns [$];
    integer word_address [$], word_data [$];

    oraassistram_model dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q), .ASSIST(assist),
                            .PD(pd));

    // read the schedule
    initial begin : schedule
        string file, kind;
        integer handle, fields, code, word_at, word;
        real when;

        if (!$value$plusargs("stimulus=%s", file))
            $fatal(1, "energy_tb: no +stimulus file");
        if (!$value$plusargs("assist=%d", code))
            $fatal(1, "energy_tb: no +assist code");
        assist = code[1:0];
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "energy_tb: cannot open %s", file);
        fields = $fscanf(handle, "period %f first_edge %f\n", period_ns, first_edge_ns);
        if (fields != 2)
            $fatal(1, "energy_tb: %s has no period line", file);
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %d %h %f\n", kind, word_at, word, when);
            if (fields != 4 || kind != "write")
                $fatal(1, "energy_tb: unreadable access in %s", file);
            word_address.push_back(word_at);
            word_data.push_back(word);
            edge_ns.push_back(when);
        end
        $fclose(handle);
        if (edge_ns.size() == 0)
            $fatal(1, "energy_tb: %s holds no write", file);
    end

    // clock
    initial begin
        #1;
        #(first_edge_ns - 1.0);
        forever begin
            clk = 1'b1;
            #(period_ns / 2.0);
            clk = 1'b0;
            #(period_ns / 2.0);
        end
    end

    // pins, each set SETUP_NS ahead of its edge
    initial begin
        #1;
        foreach (edge_ns[index]) begin
            #(edge_ns[index] - SETUP_NS - $realtime);
            ce = 1'b1;
            we = 1'b1;
            address = word_address[index];
            data = word_data[index];
        end
    end

    // energy of each write cycle, from its edge to the next
    initial begin : windows
        real start_pj;

        #1;
        foreach (edge_ns[index]) begin
            #(edge_ns[index] - 0.001 - $realtime);
            start_pj = dut.energy_pj;
            #(period_ns);
            $display("window %.4f %.6f", edge_ns[index], dut.energy_pj - start_pj);
        end
        $display("violations %0d", dut.violations);
        $display("end");
        $finish;
    end

endmodule
