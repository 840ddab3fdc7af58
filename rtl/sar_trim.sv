`timescale 1ns / 1ps

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       cmp_out,
    input  logic [4:0] code_in,
    input  logic       code_load,
    output logic [4:0] code,
    output logic       half,
    output logic       trim_en,
    output logic       cmp_clk,
    output logic       trim_busy,
    output logic       trim_done,
    output logic       trim_sat
);

    localparam logic [4:0] CODE_RESET = 5'd11;
    localparam logic [2:0] LAST_PHASE = 3'd4;

    // start request
    // trim_start is not timed to clk, so it is resynchronised before its
    // rising edge is taken
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], trim_start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // step sequencing
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic [4:0] bit_mask;
    logic [4:0] code_next;
    logic       step_end;
    logic       search_end;

    assign step_end   = trim_busy && (phase == LAST_PHASE);
    assign search_end = step_end && (bit_index == 3'd0);

    // drop the bit under test on a high decision, then try the next one
    // cmp_out needs no synchroniser, because the SR latch has held it since
    // the strobe fell on the same edge
    assign bit_mask  = 5'b00001 << bit_index;
    assign code_next = (cmp_out ? (code & ~bit_mask) : code) | (bit_mask >> 1);

    // code, flags and strobe
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= CODE_RESET;
            half      <= 1'b1;
            trim_en   <= 1'b0;
            cmp_clk   <= 1'b0;
            trim_busy <= 1'b0;
            trim_done <= 1'b0;
            trim_sat  <= 1'b0;
            phase     <= 3'd0;
            bit_index <= 3'd0;
        end else if (trim_busy) begin
            cmp_clk <= (phase == LAST_PHASE - 3'd1);

            if (step_end) begin
                phase <= 3'd0;
                code  <= code_next;

                if (search_end) begin
                    half      <= 1'b1;
                    trim_en   <= 1'b0;
                    trim_busy <= 1'b0;
                    trim_done <= 1'b1;
                    trim_sat  <= (code_next == 5'd0) || (code_next == 5'd31);
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end else begin
                phase <= phase + 3'd1;
            end
        end else if (start_edge) begin
            code      <= 5'b10000;
            half      <= 1'b0;
            trim_en   <= 1'b1;
            trim_busy <= 1'b1;
            trim_done <= 1'b0;
            trim_sat  <= 1'b0;
            phase     <= 3'd0;
            bit_index <= 3'd4;
        end else if (code_load) begin
            // taken without resynchronising, so the loader must meet setup to clk
            code      <= code_in;
            half      <= 1'b1;
            trim_done <= 1'b0;
            trim_sat  <= 1'b0;
        end
    end

endmodule
