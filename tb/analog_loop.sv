`timescale 1ns/1ps

// Behavioural trim loop for the controller's testbenches, voltages as V(IFP) - V(IFN) in mV
module analog_loop #(
    parameter real LSB_MV        = 1.32,
    parameter real HALF_MV       = 0.66,
    parameter int  NOISE_UV      = 100,
    parameter int  NOISE_CLIP    = 4,
    parameter real SETTLE_NS     = 20.0,
    parameter int  SEED          = 11
) (
    input  logic       clk,
    input  logic       cmp_en,
    input  logic [5:0] trim,
    input  real        offset_mv,
    input  real        cmp_offset_mv,
    output logic       cmp
);

    logic [5:0] code_settled;
    logic       half_settled;
    logic       clock_gated;
    real        if_mv;
    real        noise_mv;
    integer     seed = SEED;
    int         decisions = 0;

    // DAC settling
    // Transport delays, so a code that moves on a rising edge is still old when the comparator fires.
    always @(trim)   code_settled <= #(SETTLE_NS) trim;
    always @(cmp_en) half_settled <= #(SETTLE_NS) cmp_en;

    // IF voltage
    // Code 0 steers every DAC unit into IFP, and the half-LSB cell feeds IFP while it is on, so
    // offset_mv is the IF offset at code 32 with the cell on.
    always @*
        if_mv = offset_mv + (31.5 - $itor(code_settled)) * LSB_MV + (half_settled === 1'b1 ? HALF_MV : 0.0);

    // comparator clock gate
    assign clock_gated = clk & cmp_en;

    // decision, held like the SR latch until the next one
    always @(posedge clock_gated) begin
        noise_mv = $dist_normal(seed, 0, NOISE_UV) / 1000.0;
        if (noise_mv >  NOISE_CLIP * NOISE_UV / 1000.0) noise_mv =  NOISE_CLIP * NOISE_UV / 1000.0;
        if (noise_mv < -NOISE_CLIP * NOISE_UV / 1000.0) noise_mv = -NOISE_CLIP * NOISE_UV / 1000.0;
        decisions <= decisions + 1;
        if ($isunknown(code_settled) || $isunknown(half_settled))
            cmp <= 1'bx;
        else
            cmp <= if_mv > cmp_offset_mv + noise_mv;
    end

endmodule
