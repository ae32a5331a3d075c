// Trim search functional testbench

`timescale 1ns/1ps

module scoria_trim_search_tb;

    localparam int  SAMPLE_BITS   = 10;
    localparam int  PHASE_BITS    = 7;
    localparam int  TONE_STEP     = 17;
    localparam int  DWELL_LOG2    = 10;
    localparam int  POWER_UP_WAIT = 300;
    localparam int  CODE_WAIT     = 256;
    localparam int  WAKE_WAIT     = 400;
    localparam int  DWELL         = 2 ** DWELL_LOG2;
    localparam int  CODE_CLOCKS   = CODE_WAIT + DWELL;
    localparam int  SEARCH_LIMIT  = 17 * CODE_CLOCKS + 200;
    // en passes two synchroniser stages, and leaving the pause takes a clock more
    localparam int  SYNC_CLOCKS   = 2;
    localparam int  RESUME_CLOCKS = SYNC_CLOCKS + 1 + WAKE_WAIT + DWELL;
    // a search entered after a power-down on the pins goes to sleep and wakes first
    localparam int  ENTRY_CLOCKS  = 2 + WAKE_WAIT + DWELL;
    // The shortest burst of en in which a paused search completes a dwell.
    localparam int  BURST_CLOCKS  = WAKE_WAIT + DWELL + 1;
    localparam int  LOW_CLOCKS    = 100;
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
        .CODE_WAIT    (CODE_WAIT),
        .WAKE_WAIT    (WAKE_WAIT)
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

    // enter the search from the pins and wait for code 0
    task automatic enter(input string name);
        int clocks = 0;
        search = 1'b1;
        while (trim !== 4'd0 && clocks < 40) begin
            tick();
            clocks++;
        end
        check(trim === 4'd0 && done === 1'b0, {name, ": search starts at code 0"});
    endtask

    // wait for the given code, which must follow the one before it after exactly these clocks
    task automatic advance(input int code, input int expected_clocks, input string name);
        int clocks = 0;
        while (trim === 4'(code - 1) && clocks <= expected_clocks) begin
            tick();
            clocks++;
        end
        check(trim === 4'(code) && done === 1'b0 && clocks == expected_clocks,
              $sformatf("%s: code %0d after %0d clocks, %0d expected", name, code, clocks,
                        expected_clocks));
    endtask

    // wait for done and check the result and that it is held
    task automatic finish(input int expected, input string name);
        int clocks = 0;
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

    // enter the search and follow codes 0 to 15 to the result
    task automatic search_for(input int expected, input string name);
        enter(name);
        for (int code = 1; code < 16; code++)
            advance(code, CODE_CLOCKS, name);
        finish(expected, name);
    endtask

    // enter the search with a wake-up due, so that code 0 dwells only after the wake wait
    task automatic search_after_wake(input int expected, input string name);
        enter(name);
        advance(1, ENTRY_CLOCKS, name);
        for (int code = 2; code < 16; code++)
            advance(code, CODE_CLOCKS, name);
        finish(expected, name);
    endtask

    // hold en low, with trim and done standing still
    task automatic power_down(input int clocks, input string name);
        logic [3:0] code;
        logic       flag;
        bit         moved;
        code  = trim;
        flag  = done;
        moved = 0;
        en    = 1'b0;
        repeat (clocks) begin
            tick();
            moved |= trim !== code || done !== flag;
        end
        check(!moved, $sformatf("%s: trim %0d and done %b hold while en is low", name, code, flag));
        en = 1'b1;
    endtask

    // Pause a search once: the logic first sees en low at the given clock of the
    // paused code's wait and dwell, counted from the code change.
    task automatic pause_search(input int expected, input int paused, input int seen,
                                input string name);
        enter(name);
        for (int code = 1; code <= paused; code++)
            advance(code, CODE_CLOCKS, name);
        tick(seen - SYNC_CLOCKS);
        power_down(500, name);
        if (paused < 15)
            advance(paused + 1, RESUME_CLOCKS, name);
        for (int code = paused + 2; code < 16; code++)
            advance(code, CODE_CLOCKS, name);
        finish(expected, name);
    endtask

    // leave the search and check that the pins take over
    task automatic leave(input logic [3:0] pins);
        trim_pins = pins;
        search    = 1'b0;
        tick(4);
        check(trim === pins && done === 1'b0, "pins after leaving the search");
    endtask

    // Pause points count clocks from the paused code's change: in the comparison of
    // the code before, later in the wait, in mid-dwell and on the dwell's last clock.
    localparam int PAUSED_CODE = 6;
    int pause_clocks [4] = '{40, 200, CODE_WAIT + DWELL / 2, CODE_CLOCKS - 1};
    int best_codes   [4] = '{PAUSED_CODE - 1, PAUSED_CODE, PAUSED_CODE + 1, 0};

    initial begin
        int clocks;
        bit moved;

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
        leave(4'd6);

        // pause at each point, with the best code before, at and after the paused one, and at 0
        foreach (pause_clocks[point])
            foreach (best_codes[index]) begin
                plant(best_codes[index], -40.0);
                pause_search(best_codes[index], PAUSED_CODE, pause_clocks[point],
                             $sformatf("pause at clock %0d of code %0d, best %0d",
                                       pause_clocks[point], PAUSED_CODE, best_codes[index]));
                leave(4'd6);
            end

        // pause in the first and the last code
        plant(0, -40.0);
        pause_search(0, 0, 200, "pause at clock 200 of code 0, best 0");
        leave(4'd6);
        plant(15, -40.0);
        pause_search(15, 15, CODE_CLOCKS - 1, "pause on the last dwell clock of code 15, best 15");
        leave(4'd6);

        // bursts of en one clock too short to finish a dwell hold the search at its code
        plant(4, -40.0);
        enter("short bursts");
        for (int code = 1; code <= 4; code++)
            advance(code, CODE_CLOCKS, "short bursts");
        tick(200 - SYNC_CLOCKS);
        en = 1'b0;
        tick(LOW_CLOCKS);
        moved = 0;
        repeat (5) begin
            en = 1'b1;
            repeat (BURST_CLOCKS - 1) begin
                tick();
                moved |= trim !== 4'd4 || done !== 1'b0;
            end
            en = 1'b0;
            repeat (LOW_CLOCKS) begin
                tick();
                moved |= trim !== 4'd4 || done !== 1'b0;
            end
        end
        check(!moved, "short bursts: search held at code 4");
        en = 1'b1;
        advance(5, RESUME_CLOCKS, "short bursts");
        for (int code = 6; code < 16; code++)
            advance(code, CODE_CLOCKS, "short bursts");
        finish(4, "short bursts");
        leave(4'd6);

        // bursts just long enough step one code a burst to the planted minimum
        plant(9, -40.0);
        enter("long bursts");
        tick(200 - SYNC_CLOCKS);
        en = 1'b0;
        tick(LOW_CLOCKS);
        for (int code = 1; code <= 16; code++) begin
            en = 1'b1;
            tick(BURST_CLOCKS);
            en = 1'b0;
            tick(LOW_CLOCKS);
            if (code < 16)
                check(trim === 4'(code) && done === 1'b0,
                      $sformatf("long bursts: code %0d after burst %0d", trim, code));
        end
        finish(9, "long bursts");

        // a power-down keeps a held result
        power_down(3000, "held result");
        tick(2 * WAKE_WAIT);
        check(done === 1'b1 && trim === 4'd9, "held result after a power-down");

        // on the pins trim follows them whatever en does, and a search entered
        // after that power-down waits for the wake-up before code 0's dwell
        trim_pins = 4'd3;
        search    = 1'b0;
        en        = 1'b0;
        tick(4);
        check(trim === 4'd3 && done === 1'b0, "pins followed while en is low");
        trim_pins = 4'd13;
        tick(4);
        check(trim === 4'd13 && done === 1'b0, "pin change followed while en is low");
        en = 1'b1;
        tick(4);
        check(trim === 4'd13 && done === 1'b0, "pins kept as en rises");
        plant(12, -40.0);
        search_after_wake(12, "search after a power-down on the pins");

        // a mode drop during a pause hands trim to the pins, and the next search starts afresh
        plant(2, -70.0);
        leave(4'd6);
        enter("mode drop in a pause");
        for (int code = 1; code <= 7; code++)
            advance(code, CODE_CLOCKS, "mode drop in a pause");
        tick(CODE_WAIT + 300);
        en = 1'b0;
        tick(LOW_CLOCKS);
        leave(4'd11);
        en = 1'b1;
        plant(10, -40.0);
        hd2_db[2] = -20.0;
        search_after_wake(10, "search after a mode drop in a pause");
        leave(4'd6);

        // en low across reset release holds the power-up wait until en rises
        plant(5, -40.0);
        rst_n  = 1'b0;
        search = 1'b1;
        en     = 1'b0;
        tick(3);
        check(trim === 4'd8 && done === 1'b0, "nominal code in reset with en low");
        rst_n = 1'b1;
        moved = 0;
        repeat (2 * POWER_UP_WAIT) begin
            tick();
            moved |= trim !== 4'd8 || done !== 1'b0;
        end
        check(!moved, "nominal code while en is low after reset");
        en = 1'b1;
        clocks = 0;
        while (trim !== 4'd0 && clocks < POWER_UP_WAIT + 40) begin
            tick();
            clocks++;
        end
        check(trim === 4'd0 && clocks == POWER_UP_WAIT + 3,
              $sformatf("en low across reset: code 0 %0d clocks after en rises", clocks));
        for (int code = 1; code < 16; code++)
            advance(code, CODE_CLOCKS, "en low across reset");
        finish(5, "en low across reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
