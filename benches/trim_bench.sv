// Trim engine bench

`timescale 1ns / 1ps

module trim_bench;

    localparam int PERIOD_NS   = 10;
    localparam int WORDS       = 18;
    localparam int MAX_PARTS   = 4096;
    localparam int MAX_CYCLES  = 60;
    localparam int IDLE_CYCLES = 4;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        en, we, done, no_code;
    logic [3:0]  addr;
    logic [15:0] d, q;
    logic [2:0]  trim;

    logic [15:0] parts [0:WORDS * MAX_PARTS - 1];
    string       path;
    int          count, failures, cycles;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    trim_engine engine (
        .clk(clk), .reset_n(reset_n),
        .sram_en(en), .sram_we(we), .sram_addr(addr), .sram_d(d), .sram_q(q), .trim(trim),
        .done(done), .no_code(no_code)
    );

    sram16x16_read_model macro (
        .CLK(clk), .EN(en), .WE(we), .A(addr), .D(d), .Q(q), .TRIM(trim)
    );

    // Report one wrong result
    task automatic fail(input int part, input string what);
        failures++;
        $display("FAIL part %0d: %s", part, what);
    endtask

    // Run the engine on one part and check its result
    task automatic run_part(input int part);
        logic [2:0] code;
        logic       flag;
        int         base;

        base = part * WORDS;
        reset_n = 1'b0;
        repeat (2) begin
            @(negedge clk);
            if (en !== 1'b0)
                fail(part, "an access in reset");
        end
        macro.clear();
        for (int index = 0; index < 8; index++) begin
            macro.fail_one[index]  = parts[base + 2 * index];
            macro.fail_zero[index] = parts[base + 2 * index + 1];
        end
        code = parts[base + 16][2:0];
        flag = parts[base + 17][0];

        @(negedge clk);
        reset_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < MAX_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            fail(part, $sformatf("no done after %0d cycles", MAX_CYCLES));
            return;
        end

        // Hold the result while the engine idles
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            if (done !== 1'b1 || en !== 1'b0)
                fail(part, "done fell or an access followed it");
        end
        if (trim !== code || no_code !== flag)
            fail(part, $sformatf("code %0d flag %b, expected code %0d flag %b", trim, no_code, code, flag));
        if (macro.violations != 0)
            fail(part, $sformatf("%0d accesses broke the march", macro.violations));
    endtask

    initial begin
        if (!$value$plusargs("parts=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("ERROR: give +parts=FILE and +count=N");
            $fatal(1);
        end
        if (count < 1 || count > MAX_PARTS) begin
            $display("ERROR: %0d parts, from 1 to %0d can be run", count, MAX_PARTS);
            $fatal(1);
        end
        for (int index = 0; index < WORDS * count; index++)
            parts[index] = 'x;
        $readmemh(path, parts, 0, WORDS * count - 1);
        for (int index = 0; index < WORDS * count; index++)
            if ($isunknown(parts[index])) begin
                $display("ERROR: %s holds fewer than %0d parts", path, count);
                $fatal(1);
            end

        failures = 0;
        for (int part = 0; part < count; part++) begin
            run_part(part);
            if ((part + 1) % 100 == 0)
                $display("trim_bench: %0d parts run, %0d failures", part + 1, failures);
        end
        $display("checked parts=%0d failures=%0d", count, failures);
        $finish;
    end

endmodule
