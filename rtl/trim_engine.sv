// Sense timing trim engine

`timescale 1ns / 1ps

module trim_engine #(
    parameter logic [3:0]  ADDRESS = 4'd15,
    parameter logic [15:0] PATTERN = 16'hFFFF
) (
    input  logic        clk,
    input  logic        reset_n,

    output logic        sram_en,
    output logic        sram_we,
    output logic [3:0]  sram_addr,
    output logic [15:0] sram_d,
    input  logic [15:0] sram_q,
    output logic [2:0]  trim,

    output logic        done,
    output logic        no_code
);

    localparam logic [2:0] START            = 3'd0;
    localparam logic [2:0] WRITE_WORD       = 3'd1;
    localparam logic [2:0] READ_WORD        = 3'd2;
    localparam logic [2:0] WRITE_COMPLEMENT = 3'd3;
    localparam logic [2:0] READ_COMPLEMENT  = 3'd4;
    localparam logic [2:0] CHECK            = 3'd5;
    localparam logic [2:0] FINISHED         = 3'd6;

    logic [2:0] state;
    logic       word_correct;

    // Drive the macro from the state
    // An access driven in one state is sampled by the macro at the edge that ends it, and its Q is
    // read one edge later, so the word's Q is read at the end of WRITE_COMPLEMENT and the
    // complement's at the end of CHECK.
    assign sram_en   = (state == WRITE_WORD) || (state == READ_WORD)
                    || (state == WRITE_COMPLEMENT) || (state == READ_COMPLEMENT);
    assign sram_we   = (state == WRITE_WORD) || (state == WRITE_COMPLEMENT);
    assign sram_addr = ADDRESS;
    assign sram_d    = (state == WRITE_COMPLEMENT) ? ~PATTERN : PATTERN;

    // March the codes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= START;
            word_correct <= 1'b0;
            trim         <= 3'd0;
            done         <= 1'b0;
            no_code      <= 1'b0;
        end else begin
            case (state)
                START:            state <= WRITE_WORD;
                WRITE_WORD:       state <= READ_WORD;
                READ_WORD:        state <= WRITE_COMPLEMENT;
                WRITE_COMPLEMENT: begin
                    word_correct <= (sram_q == PATTERN);
                    state        <= READ_COMPLEMENT;
                end
                READ_COMPLEMENT:  state <= CHECK;
                CHECK: begin
                    // Take the code after the first pass, and keep code 7 when none is left
                    if (word_correct && (sram_q == ~PATTERN)) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                        if (trim == 3'd7)
                            no_code <= 1'b1;
                        else
                            trim <= trim + 3'd1;
                    end else if (trim == 3'd7) begin
                        state   <= FINISHED;
                        done    <= 1'b1;
                        no_code <= 1'b1;
                    end else begin
                        state <= WRITE_WORD;
                        trim  <= trim + 3'd1;
                    end
                end
                default:          state <= FINISHED;
            endcase
        end
    end

endmodule
