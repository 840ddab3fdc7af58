`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD = 200.0;
    localparam real TARGET = 12.0e-3;
    localparam real ITRIM  = 3.0e-3;

    // clock cycles
    localparam int START_CYCLES  = 3;
    localparam int SEARCH_CYCLES = 25;
    localparam int SETTLE_CYCLES = 4;
    localparam int STROBES       = 5;
    localparam int WATCH_CYCLES  = 40;
    localparam int CYCLE_LIMIT   = 10000;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       trim_start = 1'b0;
    logic       code_load  = 1'b0;
    logic [4:0] code_in    = 5'd0;
    logic       cmp_out;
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

    sar_analog analog (
        .code(code),
        .half(half),
        .cmp_clk(cmp_clk),
        .cmp_out(cmp_out)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    integer     seed     = 1;
    int         failures = 0;
    bit  [31:0] reached  = '0;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // errors past the ends of the DAC's range
    function automatic real beyond(input int index);
        case (index)
            0:       return 0.35;
            1:       return 0.45;
            2:       return -0.32;
            default: return -0.40;
        endcase
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string name, input string text);
        failures++;
        $display("FAIL %s: %s", name, text);
    endtask

    task automatic report();
        $display("failures = %0d", failures);
    endtask

    // the model's own search, for the code that sar_trim must reach
    function automatic logic [4:0] model_search();
        logic [4:0] trial = 5'd0;
        for (int index = 4; index >= 0; index--) begin
            trial[index] = 1'b1;
            if (analog.too_high(trial, 1'b0))
                trial[index] = 1'b0;
        end
        return trial;
    endfunction

    // idle outputs, checked after reset and after a reload
    task automatic check_idle(input string name, input logic [4:0] expected, input string when);
        if (code !== expected || half !== 1'b1)
            fail(name, $sformatf("%s code %0d and half %b, expected code %0d with half high", when, code, half, expected));
        if (trim_en !== 1'b0 || cmp_clk !== 1'b0 || trim_busy !== 1'b0)
            fail(name, $sformatf("%s trim_en %b, cmp_clk %b, trim_busy %b, expected all low", when, trim_en, cmp_clk, trim_busy));
    endtask

    // one search, observed a quarter period after every clock edge
    task automatic search(input string name, input bit disturb, output logic [4:0] result, output int length);
        int start = 0;
        int finish = 0;
        int changed = 0;
        int strobes = 0;
        int unsettled = 0;
        int half_wrong = 0;
        int enable_wrong = 0;
        int busy_wrong = 0;
        int strobe_outside = 0;
        int unknown = 0;
        bit searching;
        logic [4:0] last_code;
        logic last_half;
        logic last_strobe;
        logic last_done;

        // trim_start is not timed to clk
        #(uniform(5.0, PERIOD - 5.0));
        trim_start = 1'b1;
        last_code   = code;
        last_half   = half;
        last_strobe = cmp_clk;
        last_done   = trim_done;

        // watched until three cycles after trim_done rises
        for (int cycle = 1; cycle <= WATCH_CYCLES && (finish == 0 || cycle <= finish + 3); cycle++) begin
            @(posedge clk);
            #(PERIOD / 4.0);

            if ((^{code, half, trim_en, cmp_clk, trim_busy, trim_done, trim_sat}) === 1'bx)
                unknown++;
            if (start == 0 && trim_en === 1'b1)
                start = cycle;
            if (finish == 0 && trim_done === 1'b1 && last_done !== 1'b1)
                finish = cycle;
            if (code !== last_code || half !== last_half)
                changed = cycle;

            searching = start != 0 && finish == 0;
            if (cmp_clk === 1'b1 && last_strobe !== 1'b1) begin
                strobes++;
                if (cycle - changed < SETTLE_CYCLES)
                    unsettled++;
            end
            if (half !== !searching)
                half_wrong++;
            if (trim_en !== searching)
                enable_wrong++;
            if (trim_busy !== searching)
                busy_wrong++;
            if (!searching && cmp_clk !== 1'b0)
                strobe_outside++;

            // a second request and a stored code while the search runs
            if (cycle == 6)
                trim_start = 1'b0;
            if (disturb && cycle == 12)
                trim_start = 1'b1;
            if (disturb && cycle == 16) begin
                code_in   = ~code;
                code_load = 1'b1;
            end
            if (disturb && cycle == 17)
                code_load = 1'b0;
            if (disturb && cycle == 20)
                trim_start = 1'b0;

            last_code   = code;
            last_half   = half;
            last_strobe = cmp_clk;
            last_done   = trim_done;
        end
        trim_start = 1'b0;
        code_load  = 1'b0;

        result = code;
        length = finish - start;
        if (start == 0)
            fail(name, "trim_en never rose after trim_start");
        else if (start < START_CYCLES || start > START_CYCLES + 1)
            fail(name, $sformatf("search began %0d cycles after trim_start, expected %0d or %0d", start, START_CYCLES, START_CYCLES + 1));
        if (finish == 0)
            fail(name, "trim_done never rose");
        else if (start != 0 && length != SEARCH_CYCLES)
            fail(name, $sformatf("search took %0d cycles, expected %0d", length, SEARCH_CYCLES));
        if (trim_done !== 1'b1)
            fail(name, "trim_done low after the search");
        if (strobes != STROBES)
            fail(name, $sformatf("%0d strobes, expected %0d", strobes, STROBES));
        if (unsettled != 0)
            fail(name, $sformatf("%0d strobes less than %0d cycles after the code changed", unsettled, SETTLE_CYCLES));
        if (half_wrong != 0)
            fail(name, $sformatf("half wrong in %0d cycles (low only during the search)", half_wrong));
        if (enable_wrong != 0)
            fail(name, $sformatf("trim_en wrong in %0d cycles (high only during the search)", enable_wrong));
        if (busy_wrong != 0)
            fail(name, $sformatf("trim_busy wrong in %0d cycles (high only during the search)", busy_wrong));
        if (strobe_outside != 0)
            fail(name, $sformatf("cmp_clk high in %0d cycles outside the search", strobe_outside));
        if (unknown != 0)
            fail(name, $sformatf("an output unknown in %0d cycles", unknown));
    endtask

    task automatic trim_case(input string name, input real error, input real offset, input real itrim, input bit disturb,
                             output logic [4:0] result);
        int length;
        logic [4:0] expected;
        bit at_end;
        real current;
        real step;
        real bound;

        analog.error  = error;
        analog.offset = offset;
        analog.itrim  = itrim;
        expected = model_search();
        search(name, disturb, result, length);

        if (result !== expected)
            fail(name, $sformatf("code %0d, the model's search gives %0d", result, expected));
        at_end = result === 5'd0 || result === 5'd31;
        if (trim_sat !== at_end)
            fail(name, $sformatf("trim_sat %b at code %0d", trim_sat, result));

        if (itrim == 0.0) begin
            if (result !== 5'd0 || trim_sat !== 1'b1)
                fail(name, $sformatf("without itrim the search ended at code %0d with trim_sat %b", result, trim_sat));
        end else begin
            current = analog.replica(result, half);
            step    = analog.replica(5'd1, 1'b0) - analog.replica(5'd0, 1'b0);
            // a small margin covers the rounding of the real arithmetic
            bound   = step / 2.0 + TARGET * magnitude(offset) + 1e-9 * TARGET;
            if (magnitude(current - TARGET) > bound && !(at_end && trim_sat === 1'b1))
                fail(name, $sformatf("%.4f mA at code %0d, %.2f%% from 12 mA against half a step of %.2f%%",
                                     current * 1e3, result, 100.0 * (current - TARGET) / TARGET, 100.0 * bound / TARGET));
        end

        if ((^result) !== 1'bx)
            reached[result] = 1'b1;
    endtask

    // reset at an arbitrary point of the clock period, then the stored code as at power-up
    task automatic reset_reload(input string name, input logic [4:0] stored, input bit in_search);
        if (in_search) begin
            #(uniform(5.0, PERIOD - 5.0));
            trim_start = 1'b1;
            repeat (14) @(posedge clk);
            if (trim_en !== 1'b1)
                fail(name, "no search running when reset was asserted");
        end
        #(uniform(5.0, PERIOD - 5.0));
        rst_n = 1'b0;
        #1;
        check_idle(name, 5'd11, "in reset");
        if (trim_done !== 1'b0 || trim_sat !== 1'b0)
            fail(name, $sformatf("in reset trim_done %b and trim_sat %b, expected low", trim_done, trim_sat));

        repeat (2) @(posedge clk);
        #(PERIOD / 4.0);
        check_idle(name, 5'd11, "in reset with the clock running");
        @(negedge clk);
        rst_n      = 1'b1;
        trim_start = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4.0);
        check_idle(name, 5'd11, "after reset");

        code_in   = stored;
        code_load = 1'b1;
        @(posedge clk);
        #(PERIOD / 4.0);
        code_load = 1'b0;
        code_in   = ~stored;
        check_idle(name, stored, "after the reload");
        repeat (4) @(posedge clk);
        #(PERIOD / 4.0);
        check_idle(name, stored, "four cycles after the reload");
    endtask

    // a runaway bench is a failure, so the cycles are limited
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        fail("bench", $sformatf("not finished after %0d clock cycles", CYCLE_LIMIT));
        report();
        $finish;
    end

    initial begin
        logic [4:0] result;
        logic [4:0] stored;
        real error;
        real offset;
        int number;
        string name;

        number = 0;

        // power-up
        reset_reload("power-up", 5'd7, 1'b0);

        // one case for every final code
        // the exact code is drawn at least a fifth of a step from either neighbour, which is more than
        // the offset of 0.2% can move at code 31, so the offsets never merge two targets
        for (int target = 0; target < 32; target++) begin
            error  = 47.5 / (36.0 + target + uniform(0.2, 0.8)) - 1.0;
            offset = uniform(-2e-3, 2e-3);
            trim_case($sformatf("case %0d (e %+.2f%%, offset %+.3f%%)", number++, 100.0 * error, 100.0 * offset),
                      error, offset, ITRIM, 1'b0, result);
            if (target == 23)
                stored = result;
        end

        // random errors over the range
        repeat (12) begin
            error  = uniform(-0.32, 0.32);
            offset = uniform(-2e-3, 2e-3);
            trim_case($sformatf("case %0d (e %+.2f%%, offset %+.3f%%)", number++, 100.0 * error, 100.0 * offset),
                      error, offset, ITRIM, 1'b0, result);
        end

        // beyond both ends of the DAC
        for (int index = 0; index < 4; index++) begin
            error  = beyond(index);
            offset = uniform(-2e-3, 2e-3);
            name   = $sformatf("case %0d (e %+.2f%%, offset %+.3f%%, beyond the range)", number++, 100.0 * error, 100.0 * offset);
            trim_case(name, error, offset, ITRIM, 1'b0, result);
            if (result !== (error > 0.0 ? 5'd0 : 5'd31))
                fail(name, $sformatf("code %0d, expected the end of the range", result));
        end

        // no itrim
        trim_case($sformatf("case %0d (itrim absent)", number++), 0.0, 0.0, 0.0, 1'b0, result);

        // trim_start and code_load while a search runs
        for (int target = 3; target < 32; target += 9) begin
            error  = 47.5 / (36.0 + target + uniform(0.2, 0.8)) - 1.0;
            offset = uniform(-2e-3, 2e-3);
            trim_case($sformatf("case %0d (e %+.2f%%, offset %+.3f%%, trim_start and code_load during the search)",
                                number++, 100.0 * error, 100.0 * offset), error, offset, ITRIM, 1'b1, result);
        end

        // reset during a search and at rest, each followed by a reload (the first of the code trimmed for 23)
        reset_reload("reset during a search", stored, 1'b1);
        reset_reload("reset, reload of code 0", 5'd0, 1'b0);
        reset_reload("reset, reload of code 31", 5'd31, 1'b0);

        for (int value = 0; value < 32; value++)
            if (!reached[value])
                fail("coverage", $sformatf("no case ended at code %0d", value));

        report();
        $finish;
    end

endmodule
