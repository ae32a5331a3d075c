// Trim search for ngspice d_cosim

// Compile with iverilog -g2012 and give the model the compiled file's full name,
// sim_args=["NAME.vvp"], because ivlng hands the name to vvp unchanged.

`timescale 1ns/1ps

module scoria_trim_search_cosim #(
    parameter int SAMPLE_BITS   = 10,
    parameter int PHASE_BITS    = 9,
    parameter int TONE_STEP     = 65,
    parameter int DWELL_LOG2    = 14,
    parameter int POWER_UP_WAIT = 1024,
    parameter int CODE_WAIT     = 256,
    parameter int WAKE_WAIT     = 1024
) (
    input  logic [SAMPLE_BITS+7:0] controls,  // {en, rst_n, clk, search, trim_pins[3:0], sample}
    output logic [4:0]             status     // {done, trim[3:0]}
);

    scoria_trim_search #(
        .SAMPLE_BITS  (SAMPLE_BITS),
        .PHASE_BITS   (PHASE_BITS),
        .TONE_STEP    (TONE_STEP),
        .DWELL_LOG2   (DWELL_LOG2),
        .POWER_UP_WAIT(POWER_UP_WAIT),
        .CODE_WAIT    (CODE_WAIT),
        .WAKE_WAIT    (WAKE_WAIT)
    ) search (
        .clk      (controls[SAMPLE_BITS+5]),
        .rst_n    (controls[SAMPLE_BITS+6]),
        .en       (controls[SAMPLE_BITS+7]),
        .search   (controls[SAMPLE_BITS+4]),
        .trim_pins(controls[SAMPLE_BITS+3:SAMPLE_BITS]),
        .sample   (controls[SAMPLE_BITS-1:0]),
        .trim     (status[3:0]),
        .done     (status[4])
    );

endmodule
