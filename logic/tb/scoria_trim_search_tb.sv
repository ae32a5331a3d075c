// Trim search functional testbench

`timescale 1ns/1ps

module scoria_trim_search_tb;

    localparam int  SAMPLE_BITS   = 10;
    localparam int  PHASE_BITS    = 7;
    localparam int  TONE_STEP     = 17;
    localparam int  DWELL_LOG2    = 10;
    localparam int  POWER_UP_WAIT = 300;
    localparam int  CODE_WAIT     = 96;
    localparam int  CODE_CLOCKS   = CODE_WAIT + 2 ** DWELL_LOG2;
    localparam int  SEARCH_LIMIT  = 17 * CODE_CLOCKS + 200;
    localparam real PI            = 3.14159265358979;
    localparam real TONE_LSB      = 200.0;
    localparam int  MID_SCALE     = 2 ** (SAMPLE_BITS - 1);

    logic                   clk = 1'b0;
    logic                   rst_n = 1'b0;
    logic                   en = 1'b1;
    logic                   search = 1'b0;
    logic [3:0]             trim_pins = 4'd5;
    logic [SAMPLE_BITS-1:0] sample = MID_SCALE;
    logic [3:0]             trim;
    logic                   done;
    int                     failures = 0;

    scoria_trim_search #(
        .SAMPLE_BITS  (SAMPLE_BITS),
        .PHASE_BITS   (PHASE_BITS),
        .TONE_STEP    (TONE_STEP),
        .DWELL_LOG2   (DWELL_LOG2),
        .POWER_UP_WAIT(POWER_UP_WAIT),
        .CODE_WAIT    (CODE_WAIT)
    ) dut (.*);

    always #6.25 clk = ~clk;

    // converter model, second harmonic set per code
    real hd2_db    [16];
    real hd2_phase [16];
    real offset_lsb = 0.0;
    real tone_lsb   = TONE_LSB;
    int  index = 0;
    int  seed = 11;

    // The tone runs on from time 0, as a calibration source would.
    always @(negedge clk) begin
        real angle, value;
        angle = 2.0 * PI * TONE_STEP * index / 2.0 ** PHASE_BITS;
        value = MID_SCALE + offset_lsb + tone_lsb * $cos(angle)
              + tone_lsb * 10.0 ** (hd2_db[trim] / 20.0) * $cos(2.0 * angle + hd2_phase[trim]);
        sample <= SAMPLE_BITS'($rtoi($floor(value + 0.5)));
        index++;
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL: %s (trim %0d, done %b, at %0t)", message, trim, done, $time);
        end
    endtask

    task automatic tick(input int clocks = 1);
        repeat (clocks) @(posedge clk);
        #1;
    endtask

    // plant a V of HD2 against code, 1 dB a code, at random phases
    task automatic plant(input int minimum, input real floor_db);
        for (int code = 0; code < 16; code++) begin
            hd2_db[code]    = floor_db + (code > minimum ? code - minimum : minimum - code);
            hd2_phase[code] = 2.0 * PI * ($unsigned($random(seed)) % 1000) / 1000.0;
        end
    endtask

    task automatic flatten(input real level_db);
        for (int code = 0; code < 16; code++) begin
            hd2_db[code]    = level_db;
            hd2_phase[code] = 0.7;
        end
    endtask

    // reset with the mode pin given, and wait out the power-up delay
    task automatic restart(input bit mode);
        rst_n  = 1'b0;
        search = mode;
        tick(3);
        check(trim === 4'd8 && done === 1'b0, "reset state");
        rst_n = 1'b1;
        tick(POWER_UP_WAIT + 4);
    endtask

    // enter the search and follow codes 0 to 15 to the result
    task automatic search_for(input int expected, input string name);
        int clocks;
        search = 1'b1;
        clocks = 0;
        while (trim !== 4'd0 && clocks < 40) begin
            tick();
            clocks++;
        end
        check(trim === 4'd0 && done === 1'b0, {name, ": search starts at code 0"});
        for (int code = 1; code < 16; code++) begin
            clocks = 0;
            while (trim === 4'(code - 1) && clocks <= CODE_CLOCKS) begin
                tick();
                clocks++;
            end
            check(trim === 4'(code) && clocks == CODE_CLOCKS,
                  $sformatf("%s: code %0d after %0d clocks", name, code, clocks));
        end
        clocks = 0;
        while (!done && clocks < 2 * CODE_CLOCKS) begin
            tick();
            clocks++;
        end
        check(done === 1'b1 && trim === 4'(expected),
              $sformatf("%s: result %0d, expected %0d", name, trim, expected));
        $display("%s: trim %0d, done %b", name, trim, done);
        tick(50);
        check(done === 1'b1 && trim === 4'(expected), {name, ": result held"});
    endtask

    // leave the search and check that the pins take over
    task automatic leave(input logic [3:0] pins);
        trim_pins = pins;
        search    = 1'b0;
        tick(4);
        check(trim === pins && done === 1'b0, "pins after leaving the search");
    endtask

    initial begin
        int clocks;

        // power up on the pins
        plant(3, -40.0);
        restart(1'b0);
        check(trim === 4'd5 && done === 1'b0, "pins after power-up");
        trim_pins = 4'd12;
        tick(4);
        check(trim === 4'd12, "pins followed");

        // move the pins from 7 to 8 with bit 3 late across an edge
        trim_pins = 4'd7;
        tick(6);
        #11.4 trim_pins[2:0] = 3'd0;
        #0.2  trim_pins[3] = 1'b1;
        #0.8;
        repeat (8) begin
            check(trim === 4'd7 || trim === 4'd8, "no code between pin codes 7 and 8");
            tick();
        end
        check(trim === 4'd8, "pins followed across a skewed change");

        // search from the pins, planted minima
        trim_pins = 4'd5;
        tick(3);
        search_for(3, "minimum at 3");
        leave(4'd6);
        plant(11, -40.0);
        search_for(11, "minimum at 11");
        leave(4'd6);
        plant(0, -40.0);
        search_for(0, "minimum at 0");
        leave(4'd6);
        plant(15, -40.0);
        search_for(15, "minimum at 15");
        leave(4'd6);
        plant(9, -58.0);
        search_for(9, "minimum at 9, -58 dB");
        leave(4'd6);

        // flat input and ties
        flatten(-40.0);
        search_for(8, "flat");
        leave(4'd6);
        flatten(-300.0);
        offset_lsb = 37.0;
        tone_lsb   = 0.0;
        search_for(8, "offset alone");
        leave(4'd6);
        offset_lsb = 0.0;
        tone_lsb   = TONE_LSB;
        flatten(-30.0);
        hd2_db[7] = -40.0;
        hd2_db[9] = -40.0;
        search_for(7, "tie of 7 and 9");
        leave(4'd6);
        hd2_db[7] = -30.0;
        hd2_db[6] = -40.0;
        search_for(9, "tie of 6 and 9");
        leave(4'd6);

        // power up in the search mode
        plant(2, -40.0);
        rst_n  = 1'b0;
        search = 1'b1;
        tick(3);
        rst_n = 1'b1;
        tick(POWER_UP_WAIT - 10);
        check(trim === 4'd8 && done === 1'b0, "nominal code during power-up");
        search = 1'b0;
        tick(20);
        search_for(2, "search after power-up");
        leave(4'd6);

        // drop the mode in mid-search, with a deep minimum already seen at code 2
        plant(2, -70.0);
        search = 1'b1;
        clocks = 0;
        while (trim !== 4'd9 && clocks < SEARCH_LIMIT) begin
            tick();
            clocks++;
        end
        tick(CODE_WAIT + 100);
        leave(4'd10);
        check(trim === 4'd10, "pins during the interruption");
        plant(13, -40.0);
        hd2_db[2] = -20.0;
        search_for(13, "re-entry after a mode drop");
        leave(4'd6);

        // reset in mid-search
        plant(2, -70.0);
        search = 1'b1;
        clocks = 0;
        while (trim !== 4'd7 && clocks < SEARCH_LIMIT) begin
            tick();
            clocks++;
        end
        plant(12, -40.0);
        hd2_db[2] = -20.0;
        rst_n = 1'b0;
        tick(3);
        check(trim === 4'd8 && done === 1'b0, "nominal code in reset");
        rst_n = 1'b1;
        tick(POWER_UP_WAIT - 10);
        check(trim === 4'd8 && done === 1'b0, "nominal code after reset in mid-search");
        search_for(12, "search after reset in mid-search");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
