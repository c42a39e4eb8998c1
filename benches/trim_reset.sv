// Trim engine reset test

`timescale 1ns / 1ps

module trim_reset;

    localparam int PERIOD_NS  = 10;
    localparam int MAX_CYCLES = 60;
    localparam int OUTPUTS    = 7;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        en, we, done, no_code;
    logic [3:0]  addr;
    logic [15:0] d, q;
    logic [2:0]  trim;

    logic [OUTPUTS-1:0] unknown = '0;
    int                 samples = 0;

    trim_engine engine (
        .clk(clk), .reset_n(reset_n),
        .sram_en(en), .sram_we(we), .sram_addr(addr), .sram_d(d), .sram_q(q), .trim(trim),
        .done(done), .no_code(no_code)
    );

    sram16x16_read_model macro (
        .CLK(clk), .EN(en), .WE(we), .A(addr), .D(d), .Q(q), .TRIM(trim)
    );

    // Note every output that holds an unknown bit
    task automatic sample(input string moment);
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(en), $isunknown(we), $isunknown(addr), $isunknown(d),
               $isunknown(trim), $isunknown(done), $isunknown(no_code)};
        if (now != '0)
            $display("unknown %s at %0t ns: en %b we %b addr %h d %h trim %b done %b no_code %b",
                     moment, $time, en, we, addr, d, trim, done, no_code);
        unknown |= now;
        samples++;
    endtask

    // Run the clock for a number of cycles and sample each
    task automatic cycles(input int count, input string moment);
        repeat (count) begin
            @(negedge clk);
            sample(moment);
        end
    endtask

    initial begin
        // Assert reset before the first edge, with Q unknown
        // Drive reset low from unknown at time 0 rather than in the declaration, because an
        // initialised variable gives the engine no falling edge to reset on.
        reset_n = 1'b0;
        #1;
        sample("in reset before any clock edge");
        fork
            forever #(PERIOD_NS / 2.0) clk = ~clk;
        join_none
        cycles(3, "in reset");

        // March to the end of a part that passes at code 0
        reset_n = 1'b1;
        cycles(MAX_CYCLES, "after reset");
        if (done !== 1'b1)
            $display("ERROR: no done within %0d cycles", MAX_CYCLES);

        // Reset again in the middle of a march, away from the clock edge
        reset_n = 1'b0;
        cycles(2, "in the second reset");
        reset_n = 1'b1;
        cycles(12, "after the second reset");
        #3 reset_n = 1'b0;
        #1 sample("one ns into a reset within a march");
        cycles(2, "in the third reset");
        reset_n = 1'b1;
        cycles(MAX_CYCLES, "after the third reset");

        $display("samples=%0d unknown outputs=%0d", samples, $countones(unknown));
        $finish;
    end

endmodule
