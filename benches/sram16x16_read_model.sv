// Behavioural read model of sram16x16

`timescale 1ns / 1ps

module sram16x16_read_model #(
    parameter real ACCESS_NS = 4.0
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic [2:0]  TRIM
);

    // Failing columns of one part, for a read of 1 and a read of 0 at each code
    logic [15:0] fail_one  [0:7];
    logic [15:0] fail_zero [0:7];

    logic [15:0] words [0:15];
    logic        wrote_last;
    logic [3:0]  written_address;
    logic [2:0]  written_trim;
    integer      violations;

    initial begin
        Q = 'x;
        clear();
    end

    // Forget the part and the stored words
    task automatic clear();
        for (int code = 0; code < 8; code++) begin
            fail_one[code]  = '0;
            fail_zero[code] = '0;
        end
        for (int word = 0; word < 16; word++)
            words[word] = 'x;
        wrote_last = 1'b0;
        violations = 0;
    endtask

    // Count accesses that break the march
    // A read must follow a write of the same word at the same code, because a read at a failing
    // code can leave the cell or the latch in either state.
    always @(posedge CLK) begin
        if (EN === 1'b1 && WE === 1'b1) begin
            words[A]        <= D;
            wrote_last      <= 1'b1;
            written_address <= A;
            written_trim    <= TRIM;
        end else if (EN === 1'b1 && WE === 1'b0) begin
            if (!wrote_last || written_address !== A || written_trim !== TRIM)
                violations++;
            wrote_last <= 1'b0;
            read(A, TRIM);
        end else if (EN !== 1'b0) begin
            violations++;
        end
    end

    // Return the word with its failing columns inverted, unknown until the access time
    task automatic read(input logic [3:0] address, input logic [2:0] code);
        logic [15:0] stored;
        stored = words[address];
        Q = 'x;
        #(ACCESS_NS);
        if (TRIM !== code)
            violations++;
        Q = stored ^ ((stored & fail_one[code]) | (~stored & fail_zero[code]));
    endtask

endmodule
