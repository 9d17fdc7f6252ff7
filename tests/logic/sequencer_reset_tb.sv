// Sequencer reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 30.0;
    localparam int  HELD_CYCLES = 4;
    localparam int  RUN_CYCLES = 12;
    localparam int  MAX_CYCLES = 40;

    logic        CLK = 1'b0;
    logic        rst_n;
    logic [15:0] Q = 'x;

    wire         req_ready;
    wire [15:0]  rdata;
    wire         rdata_valid;
    wire         asleep;
    wire         CE, WE, PD;
    wire [3:0]   A;
    wire [15:0]  D;

    // Keep the client quiet, and leave Q unknown as a macro in power-down may
    sequencer dut (
        .CLK, .rst_n, .req_valid(1'b0), .req_write(1'b0), .req_addr(4'h0), .req_wdata(16'h0000),
        .req_ready, .sleep_req(1'b0), .rdata, .rdata_valid, .asleep, .CE, .WE, .A, .D, .PD, .Q
    );

    wire [41:0] outputs = {req_ready, rdata, rdata_valid, asleep, CE, WE, A, D, PD};
    logic [41:0] unknown = '0;
    integer cycles = 0;
    integer samples = 0;

    initial #1 rst_n = 1'b0;
    initial forever #(PERIOD_NS / 2.0) CLK = ~CLK;

    always @(posedge CLK) begin
        cycles = cycles + 1;
        if (cycles > MAX_CYCLES) begin
            $display("sequencer_reset_tb: watchdog fired after %0d cycles", MAX_CYCLES);
            $finish(0);
        end
    end

    // Mark each output bit seen as x or z
    task automatic sample;
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 42; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        // Let reset act on one edge of each polarity, then sample while it is held
        @(posedge CLK);
        @(negedge CLK);
        #1;
        repeat (HELD_CYCLES) begin
            sample;
            @(posedge CLK);
            #1;
            sample;
            @(negedge CLK);
            #1;
        end

        // Release between edges, then sample at every edge
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(posedge CLK);
            #1;
            sample;
            @(negedge CLK);
            #1;
            sample;
        end

        if (unknown != '0)
            $display("sequencer_reset_tb: unknown bits %b of {req_ready, rdata, rdata_valid, asleep, CE, WE, A, D, PD}",
                     unknown);
        $display("sequencer_reset_tb done: %0d samples, %0d unknown outputs", samples, $countones(unknown));
        $finish(0);
    end

endmodule
