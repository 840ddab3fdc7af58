`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD = 200.0;
    localparam int  OUTPUTS = 11;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       trim_start = 1'b0;
    logic       cmp_out    = 1'b0;
    logic       code_load  = 1'b0;
    logic [4:0] code_in    = 5'd0;
    logic [4:0] code;
    logic       half;
    logic       trim_en;
    logic       cmp_clk;
    logic       trim_busy;
    logic       trim_done;
    logic       trim_sat;

    sar_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_start(trim_start),
        .cmp_out(cmp_out),
        .code_in(code_in),
        .code_load(code_load),
        .code(code),
        .half(half),
        .trim_en(trim_en),
        .cmp_clk(cmp_clk),
        .trim_busy(trim_busy),
        .trim_done(trim_done),
        .trim_sat(trim_sat)
    );

    logic [OUTPUTS-1:0] unknown = '0;

    function automatic string bit_name(input int index);
        case (index)
            10, 9, 8, 7, 6: return $sformatf("code[%0d]", index - 6);
            5:              return "half";
            4:              return "trim_en";
            3:              return "cmp_clk";
            2:              return "trim_busy";
            1:              return "trim_done";
            default:        return "trim_sat";
        endcase
    endfunction

    // each output bit is counted once, at the first check that finds it unknown
    task automatic look(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {code, half, trim_en, cmp_clk, trim_busy, trim_done, trim_sat};
        for (int index = OUTPUTS - 1; index >= 0; index--)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("UNKNOWN %s is %b %s", bit_name(index), outputs[index], when);
            end
    endtask

    initial begin
        int count;

        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        look("in reset before any clock edge");

        // the clock starts while reset is held
        repeat (2) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 4.0);
            look("in reset after a clock edge");
            #(PERIOD / 4.0) clk = 1'b0;
        end

        #(PERIOD / 4.0);
        rst_n = 1'b1;
        look("at the release of reset");

        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            #(PERIOD / 4.0) clk = 1'b1;
            #(PERIOD / 4.0);
            look($sformatf("after clock edge %0d out of reset", edge_count));
            #(PERIOD / 4.0) clk = 1'b0;
            #(PERIOD / 4.0);
        end

        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            count += unknown[index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
