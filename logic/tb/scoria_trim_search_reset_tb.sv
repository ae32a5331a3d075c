// Trim search reset test

`timescale 1ns/1ps

module scoria_trim_search_reset_tb;

    localparam int POWER_UP_WAIT = 40;
    localparam int CODE_WAIT     = 80;
    localparam int WAKE_WAIT     = 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       search = 1'b0;
    logic [3:0] trim_pins = 4'd5;
    logic [9:0] sample = 10'd512;
    logic [3:0] trim;
    logic       done;
    logic [4:0] unknown = '0;
    int         checks = 0;

    scoria_trim_search #(
        .DWELL_LOG2   (9),
        .POWER_UP_WAIT(POWER_UP_WAIT),
        .CODE_WAIT    (CODE_WAIT),
        .WAKE_WAIT    (WAKE_WAIT)
    ) dut (.*);

    always #6.25 clk = ~clk;

    // vary the sample like a converter would
    always @(negedge clk)
        sample <= sample + 10'd37;

    // note every output bit that is X or Z
    task automatic check(input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #1;
            checks++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if ($isunknown(trim[bit_index]) && !unknown[bit_index]) begin
                    unknown[bit_index] = 1'b1;
                    $display("unknown output: trim[%0d] at %0t", bit_index, $time);
                end
            if ($isunknown(done) && !unknown[4]) begin
                unknown[4] = 1'b1;
                $display("unknown output: done at %0t", $time);
            end
        end
    endtask

    initial begin
        // hold reset with every input known, en low across the release
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b1;
        check(20);
        en = 1'b1;

        // through the power-up wait on the pins
        check(POWER_UP_WAIT + 10);

        // a few clocks in each mode
        search = 1'b1;
        check(CODE_WAIT + 20);
        search = 1'b0;
        check(10);
        trim_pins = 4'd10;
        check(10);

        // a whole search to its held result, through every register of the ranking,
        // with a power-down in the dwell of code 3
        search = 1'b1;
        check(3 * (CODE_WAIT + 2 ** 9) + CODE_WAIT + 100);
        en = 1'b0;
        check(50);
        en = 1'b1;
        check(16 * (CODE_WAIT + 2 ** 9) + WAKE_WAIT + 200);
        if (done !== 1'b1)
            $fatal(1, "the search did not finish");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
