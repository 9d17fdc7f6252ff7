// Model testbench
`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD_NS = 30.0;
    localparam real SETUP_NS = 7.5;

    logic        clk = 1'b0;
    logic        ce = 1'b0, we = 1'b0, pd = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [1:0]  assist = 2'd3;
    wire  [15:0] q;

    integer failures = 0;
    logic [15:0] expected [16];

    oraassistram_model dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q), .ASSIST(assist),
                            .PD(pd));

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures += 1;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // rising edge half a period after the falling one, pins set SETUP_NS ahead of it
    task automatic rise(input logic enable, input logic write, input logic [3:0] at, input logic [15:0] word);
        #(PERIOD_NS / 2 - SETUP_NS);
        ce = enable;
        we = write;
        address = at;
        data = word;
        #(SETUP_NS);
        clk = 1'b1;
    endtask

    task automatic cycle(input logic enable, input logic write, input logic [3:0] at, input logic [15:0] word);
        rise(enable, write, at, word);
        #(PERIOD_NS / 2);
        clk = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] at, input logic [15:0] word);
        cycle(1'b1, 1'b1, at, word);
        expected[at] = word;
    endtask

    // read, then check Q at the end of the high phase
    task automatic read_word(input logic [3:0] at);
        rise(1'b1, 1'b0, at, data);
        #(PERIOD_NS / 2 - 0.1);
        check(q === expected[at], $sformatf("word %0d read %h, expected %h", at, q, expected[at]));
        #0.1;
        clk = 1'b0;
    endtask

    // raise PD in the high phase, then check Q up to and after the falling edge that latches it
    task automatic power_down(input logic [3:0] word, input string when);
        #1;
        pd = 1'b1;
        #(PERIOD_NS / 2 - 1.1);
        check(q === expected[word], {when, ": Q lost before the falling edge that latches PD"});
        #0.1;
        clk = 1'b0;
        #0.1;
        check(q === 16'h0000, {when, ": Q not clamped after the falling edge that latches PD"});
    endtask

    task automatic idle();
        cycle(1'b0, 1'b0, '0, '0);
    endtask

    initial begin : tests
        real energy_start, write_code0, write_code3, access_start;
        integer violations;

        $display("model_tb: start");
        repeat (2) idle();

        // checkerboard and its inverse on every word
        for (int pass = 0; pass < 2; pass++) begin
            for (int word = 0; word < 16; word++)
                write_word(word, ((word % 2) ^ pass) ? 16'h5555 : 16'haaaa);
            for (int word = 0; word < 16; word++)
                read_word(word);
        end
        $display("model_tb: pattern done");

        // read access from the tables
        rise(1'b1, 1'b0, 4'd0, data);
        access_start = $realtime;
        #0.1;
        check(q !== expected[0], "Q changed at the clock edge, ahead of the read access time");
        #(dut.access_ns);
        check(q === expected[0], "Q did not change within the read access time");
        check(dut.access_ns > 1.0 && dut.access_ns < PERIOD_NS / 2, "read access outside the high phase");
        #(PERIOD_NS / 2 - 0.1 - dut.access_ns);
        clk = 1'b0;

        // write energy rises with the assist code
        assist = 2'd0;
        energy_start = dut.energy_pj;
        write_word(4'd3, ~expected[3]);
        write_code0 = dut.energy_pj - energy_start;
        assist = 2'd3;
        energy_start = dut.energy_pj;
        write_word(4'd3, ~expected[3]);
        write_code3 = dut.energy_pj - energy_start;
        check(write_code0 > 0.1 && write_code3 > write_code0, "code 3 write costs no more than a code 0 write");

        // read, capture Q, then power down: Q clamps from the falling edge that latches PD
        read_word(4'd5);
        rise(1'b0, 1'b0, 4'd0, data);
        power_down(4'd5, "power-down after a captured read");

        // accesses in power-down are ignored and the words kept
        violations = dut.violations;
        cycle(1'b1, 1'b1, 4'd5, 16'h1234);
        cycle(1'b1, 1'b0, 4'd5, 16'h0000);
        check(q === 16'h0000, "Q moved in power-down");
        check(dut.violations == violations, "an access in power-down counted as a violation");

        // wake-up: release at a falling edge, an early access is ignored and flagged
        cycle(1'b1, 1'b0, 4'd5, data);
        pd = 1'b0;
        #(dut.ready_ns / 2);
        clk = 1'b1;
        #1;
        check(dut.violations == violations + 1, "an access before the wake-up time was not flagged");
        check(q === 16'h0000, "an access before the wake-up time was carried out");
        #(dut.ready_ns);
        clk = 1'b0;
        idle();

        // first read after wake-up returns the kept word
        read_word(4'd5);
        for (int word = 0; word < 16; word++)
            read_word(word);

        // read followed by power-down in the same cycle
        rise(1'b1, 1'b0, 4'd9, data);
        power_down(4'd9, "read followed by power-down");
        repeat (2) idle();
        pd = 1'b0;
        repeat (2) idle();

        // code 3 above 1.0 V is flagged
        violations = dut.violations;
        dut.vdd = 1.2;
        write_word(4'd0, 16'hffff);
        check(dut.violations == violations + 1, "code 3 at 1.2 V was not flagged");
        dut.vdd = 0.8;
        assist = 2'd2;
        write_word(4'd0, 16'h0000);
        check(dut.violations == violations + 1, "code 2 at 0.8 V was flagged");
        read_word(4'd0);

        $display("model_tb: %0d failures", failures);
        $finish;
    end

    // watchdog, in cycles
    initial begin
        #(PERIOD_NS * 400);
        $display("FAIL: watchdog");
        $display("model_tb: %0d failures", failures + 1);
        $finish;
    end

endmodule
