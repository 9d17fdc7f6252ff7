// Sequencer testbench around the macro model

`timescale 1ns/1ps

module sequencer_tb;

    // Least time from PD release to the first sampled access, 15 ns to READY at the worst corner and margin
    localparam real WAKE_NS = 20.0;
    localparam int  MAX_CYCLES = 4000;
    localparam int  DEPTH = 1024;
    localparam int  SEED = 20240611;

    real period_ns = 30.0;

    logic        CLK = 1'b0;
    logic        rst_n;
    logic        req_valid = 1'b0;
    logic        req_write = 1'b0;
    logic [3:0]  req_addr = '0;
    logic [15:0] req_wdata = '0;
    logic        sleep_req = 1'b0;

    wire         req_ready;
    wire [15:0]  rdata;
    wire         rdata_valid;
    wire         asleep;
    wire         CE, WE, PD;
    wire [3:0]   A;
    wire [15:0]  D, Q;

    sequencer dut (
        .CLK, .rst_n, .req_valid, .req_write, .req_addr, .req_wdata, .req_ready, .sleep_req,
        .rdata, .rdata_valid, .asleep, .CE, .WE, .A, .D, .PD, .Q
    );

    oraassistram_model sram (
        .CLK, .CE, .WE, .A, .D, .Q, .ASSIST(2'd3), .PD
    );

    integer failures = 0;
    integer checks = 0;
    integer cycles = 0;
    integer seed = SEED;

    // Reference contents and the queues of accepted accesses and expected reads
    logic [15:0] contents [0:15];
    logic        access_write [0:DEPTH-1];
    logic [3:0]  access_addr [0:DEPTH-1];
    logic [15:0] access_data [0:DEPTH-1];
    integer      access_head = 0;
    integer      access_tail = 0;
    logic [15:0] read_word [0:DEPTH-1];
    integer      read_head = 0;
    integer      read_tail = 0;

    real    last_fall = 0.0;
    real    release_time = -1.0e9;
    logic   read_uncaptured = 1'b0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check(input logic ok, input string what);
        checks = checks + 1;
        if (!ok)
            fail(what);
    endtask

    // Assert reset on an edge of its own, ahead of the first clock edge
    initial #1 rst_n = 1'b0;

    // Run the clock and the watchdog
    initial begin
        if ($value$plusargs("period_ns=%f", period_ns))
            $display("sequencer_tb: clock period %0.1f ns", period_ns);
        forever #(period_ns / 2.0) CLK = ~CLK;
    end

    always @(posedge CLK) begin
        cycles = cycles + 1;
        if (cycles > MAX_CYCLES) begin
            $display("sequencer_tb: watchdog fired after %0d cycles", MAX_CYCLES);
            $finish(0);
        end
    end

    // Check that the macro pins move only at CLK falling
    always @(negedge CLK)
        last_fall = $realtime;

    always @(CE or WE or A or D or PD) begin
        if (rst_n === 1'b1)
            check(CLK === 1'b0 && $realtime == last_fall, "a macro pin changed away from a CLK falling edge");
    end

    // Check that PD rises only after the last read is captured
    always @(posedge PD) begin
        if (rst_n === 1'b1)
            check(!read_uncaptured, "PD rose before the read data was captured");
    end

    always @(negedge PD) begin
        if (rst_n === 1'b1)
            release_time = $realtime;
    end

    // Check each access that the macro samples against the accepted requests
    always @(posedge CLK) begin
        if (rst_n === 1'b1) begin
            check(CE === 1'b0 || CE === 1'b1, "CE unknown at a rising edge");
            check(PD === 1'b0 || PD === 1'b1, "PD unknown at a rising edge");
            read_uncaptured = CE === 1'b1 && WE === 1'b0;
            if (CE === 1'b1) begin
                check(PD === 1'b0, "access while PD is latched high");
                check($realtime - release_time >= WAKE_NS, "access before the wake-up time");
                if (access_head == access_tail) begin
                    fail("access with no accepted request");
                end else begin
                    check(WE === access_write[access_head], "WE differs from the request");
                    check(A === access_addr[access_head], "A differs from the request");
                    if (access_write[access_head])
                        check(D === access_data[access_head], "D differs from the request");
                    access_head = access_head + 1;
                end
            end
        end
    end

    // Compare every read word
    always @(posedge CLK) begin
        if (rst_n === 1'b1) begin
            check(rdata_valid === 1'b0 || rdata_valid === 1'b1, "rdata_valid unknown");
            if (rdata_valid === 1'b1) begin
                if (read_head == read_tail) begin
                    fail("read data with no read request");
                end else begin
                    checks = checks + 1;
                    if (rdata !== read_word[read_head])
                        fail($sformatf("read %0d gave %h, expected %h", read_head, rdata,
                                       read_word[read_head]));
                    read_head = read_head + 1;
                end
            end
        end
    end

    // Present one request from just after a rising edge until it is accepted
    task automatic issue(input logic write, input logic [3:0] addr, input logic [15:0] data);
        req_valid = 1'b1;
        req_write = write;
        req_addr = addr;
        req_wdata = data;
        while (req_ready !== 1'b1) begin
            @(posedge CLK);
            #1;
        end
        access_write[access_tail] = write;
        access_addr[access_tail] = addr;
        access_data[access_tail] = data;
        access_tail = access_tail + 1;
        if (write) begin
            contents[addr] = data;
        end else begin
            read_word[read_tail] = contents[addr];
            read_tail = read_tail + 1;
        end
        @(posedge CLK);
        #1;
    endtask

    task automatic write_word(input logic [3:0] addr, input logic [15:0] data);
        issue(1'b1, addr, data);
    endtask

    task automatic read_word_at(input logic [3:0] addr);
        issue(1'b0, addr, 16'h0000);
    endtask

    task automatic idle(input integer count);
        req_valid = 1'b0;
        repeat (count) begin
            @(posedge CLK);
            #1;
        end
    endtask

    // Wait a bounded number of cycles for asleep
    task automatic wait_asleep(input logic expected, input integer limit, input string what);
        integer count;
        count = 0;
        while (asleep !== expected && count < limit) begin
            @(posedge CLK);
            #1;
            count = count + 1;
        end
        check(asleep === expected, what);
    endtask

    task automatic sleep(input integer count);
        sleep_req = 1'b1;
        idle(1);
        wait_asleep(1'b1, 4, "asleep did not rise");
        check(req_ready === 1'b0, "req_ready high while asleep");
        idle(count);
        sleep_req = 1'b0;
        wait_asleep(1'b0, 2, "asleep did not fall");
    endtask

    task automatic write_all(input logic [15:0] even, input logic [15:0] odd);
        for (int addr = 0; addr < 16; addr++)
            write_word(addr[3:0], addr[0] ? odd : even);
    endtask

    task automatic read_all;
        for (int addr = 0; addr < 16; addr++)
            read_word_at(addr[3:0]);
    endtask

    // Run the sequences
    initial begin : sequences
        logic [15:0] word;
        integer      addr;
        integer      draw;

        #(period_ns * 2.25);
        check(CE === 1'b0 && WE === 1'b0 && A === 4'h0 && D === 16'h0000, "access pins not cleared in reset");
        check(PD === 1'b1 && asleep === 1'b1, "PD not high in reset");
        check(req_ready === 1'b0 && rdata_valid === 1'b0, "client outputs not cleared in reset");
        rst_n = 1'b1;
        @(posedge CLK);
        #1;

        // Checkerboard and its inverse over every word, back to back
        $display("sequencer_tb: checkerboard");
        write_all(16'h5555, 16'haaaa);
        read_all;
        write_all(16'haaaa, 16'h5555);
        read_all;
        idle(3);

        // Write then read the same word in the next cycle
        $display("sequencer_tb: read after write");
        for (addr = 0; addr < 16; addr = addr + 5) begin
            write_word(addr[3:0], 16'h1234 ^ (addr * 16'h1111));
            read_word_at(addr[3:0]);
        end
        idle(2);

        // Power-down requested in the cycle after a read is accepted
        $display("sequencer_tb: sleep after a read");
        read_word_at(4'd3);
        sleep(6);
        read_word_at(4'd3);
        read_word_at(4'd12);
        idle(2);

        // Power-down requested in the same cycle as a read
        $display("sequencer_tb: sleep with a read");
        req_valid = 1'b1;
        sleep_req = 1'b1;
        read_word_at(4'd9);
        idle(0);
        wait_asleep(1'b1, 4, "asleep did not rise");
        idle(5);
        sleep_req = 1'b0;
        wait_asleep(1'b0, 2, "asleep did not fall");
        read_word_at(4'd9);
        idle(2);

        // Back-to-back reads, then power-down
        $display("sequencer_tb: reads then sleep");
        read_word_at(4'd1);
        read_word_at(4'd2);
        read_word_at(4'd14);
        sleep(3);

        // A write right before power-down, read back after wake-up
        $display("sequencer_tb: write then sleep");
        write_word(4'd7, 16'hc3a5);
        sleep(4);
        read_word_at(4'd7);
        idle(1);

        // A request held through power-down is accepted after wake-up
        $display("sequencer_tb: request held through sleep");
        sleep_req = 1'b1;
        idle(1);
        wait_asleep(1'b1, 4, "asleep did not rise");
        fork
            read_word_at(4'd7);
            begin
                idle(4);
                sleep_req = 1'b0;
            end
        join
        idle(2);

        // Mixed traffic with idle gaps and power-downs from a fixed seed
        $display("sequencer_tb: mixed traffic");
        for (int count = 0; count < 300; count++) begin
            draw = {$random(seed)} % 64;
            word = $random(seed);
            addr = draw % 16;
            if (draw < 28)
                write_word(addr[3:0], word);
            else if (draw < 58)
                read_word_at(addr[3:0]);
            else if (draw < 62)
                idle(draw % 3 + 1);
            else
                sleep(draw % 3);
        end

        // Read back every word and let the pipeline drain
        read_all;
        idle(4);
        check(access_head == access_tail, "accepted accesses never reached the macro");
        check(read_head == read_tail, "reads never returned data");
        check(sram.violations == 0, $sformatf("the model counted %0d violations", sram.violations));
        $display("sequencer_tb: %0d reads, %0d accesses, model energy %0.2f pJ", read_tail, access_tail,
                 sram.energy_pj);
        $display("sequencer_tb done: %0d checks, %0d failures", checks, failures);
        $finish(0);
    end

endmodule
