// oraassistram access sequencer

`timescale 1ns/1ps

// WAKE_CYCLES rising edges are skipped after PD is released, from 1 to 7. Two put the first access
// 2.5 periods after release (25 ns at a 10 ns clock, 75 ns at 30 ns), against about 15 ns from
// release to READY at the worst corner.
module sequencer #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic        CLK,
    input  logic        rst_n,

    input  logic        req_valid,
    input  logic        req_write,
    input  logic [3:0]  req_addr,
    input  logic [15:0] req_wdata,
    output logic        req_ready,
    input  logic        sleep_req,
    output logic [15:0] rdata,
    output logic        rdata_valid,
    output logic        asleep,

    output logic        CE,
    output logic        WE,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        PD,
    input  logic [15:0] Q
);

    logic       accept;
    logic       read_sampled;
    logic [2:0] wake_count;
    logic [2:0] wake_next;

    assign accept = req_valid & req_ready;
    assign asleep = PD;

    // Launch the macro pins at CLK falling
    // The macro's input latches close at CLK rising, so every pin is held from one falling edge to
    // the next and stands still for half a period either side of the sampling edge.
    // Reset leaves the macro in power-down, so that the first access after reset waits for the
    // same wake-up count as every other and never meets a periphery rail of unknown state.
    always_ff @(negedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            CE <= 1'b0;
            WE <= 1'b0;
            A  <= '0;
            D  <= '0;
            PD <= 1'b1;
        end else begin
            CE <= accept;
            if (accept) begin
                WE <= req_write;
                A  <= req_addr;
            end
            if (accept && req_write)
                D <= req_wdata;

            // Raise PD only with no access on the pins, which is two falling edges after the last
            // launch, so a read's Q has been captured at the rising edge before
            if (PD)
                PD <= sleep_req;
            else
                PD <= sleep_req & ~accept & ~CE;
        end
    end

    // Count the rising edges skipped after release
    always_comb begin
        if (PD)
            wake_next = 3'(WAKE_CYCLES);
        else if (wake_count != 3'd0)
            wake_next = wake_count - 3'd1;
        else
            wake_next = 3'd0;
    end

    // Admit requests and capture read data at CLK rising
    // Q of a read sampled at one rising edge is captured at the next, where it has settled and is
    // held until the following read.
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            wake_count   <= 3'(WAKE_CYCLES);
            req_ready    <= 1'b0;
            read_sampled <= 1'b0;
            rdata_valid  <= 1'b0;
            rdata        <= '0;
        end else begin
            wake_count   <= wake_next;
            req_ready    <= ~PD & ~sleep_req & (wake_next == 3'd0);
            read_sampled <= CE & ~WE;
            rdata_valid  <= read_sampled;
            if (read_sampled)
                rdata <= Q;
        end
    end

endmodule
