`timescale 1ns / 1ps

module sar_analog (
    input  logic [4:0] code,
    input  logic       half,
    input  logic       cmp_clk,
    output logic       cmp_out
);

    // unit current that gives 12 mA at code 11 with the half step
    localparam real UNIT = 12.0e-3 / 47.5;

    // the latch of trim_cmp fires 17 to 26 ns after the strobe rises
    localparam real DECISION = 26.0;

    // set by the testbench for each case
    real error  = 0.0;
    real offset = 0.0;
    real itrim  = 3.0e-3;

    function automatic real replica(input logic [4:0] dac_code, input logic dac_half);
        return UNIT * (36.0 + dac_code + (dac_half ? 0.5 : 0.0)) * (1.0 + error);
    endfunction

    function automatic logic too_high(input logic [4:0] dac_code, input logic dac_half);
        return replica(dac_code, dac_half) > 4.0 * itrim * (1.0 + offset);
    endfunction

    // decision taken on the strobe and held by the SR stage until the next one
    // an unknown code gives an unknown decision, tested by reduction because
    // $isunknown of a concatenation misreads in Icarus 13
    initial cmp_out = 1'b0;

    always @(posedge cmp_clk)
        cmp_out <= #(DECISION) ((^{code, half}) === 1'bx ? 1'bx : too_high(code, half));

endmodule
