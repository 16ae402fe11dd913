`timescale 1ns/1ps

// Self-checking testbench of sar_ctrl on one behavioural trim loop per channel
module sar_ctrl_tb #(
    parameter int CHANNELS = 1
);

    localparam int  WAIT_CLOCKS = 4;

    // trim DAC at tt, from the trim_range bench
    localparam real LSB_MV      = 1.32;
    localparam real HALF_MV     = 0.66;

    // comparator noise, sigma and clip
    localparam int  NOISE_UV    = 100;
    localparam int  NOISE_CLIP  = 4;

    // offset sweep, past the reach of about 41 mV each way
    localparam real SWEEP_MV    = 48.0;
    localparam real STEP_MV     = 0.25;
    localparam int  STEPS       = $rtoi(2.0 * SWEEP_MV / STEP_MV + 0.5);

    // Each further channel sits 37 mV (28 codes) above the one before, wrapped into the sweep, so two
    // channels always differ by 37 or 59 mV, often with opposite signs, and each still crosses both
    // ends of the reach. A channel that follows the other's comparator or code ends far from its own.
    localparam real CHANNEL_SHIFT_MV = 37.0;

    // The comparator trips at its offset plus a noise clipped at 4 sigma (0.4 mV), so a decision
    // can only go wrong on a trial whose IF lies within 0.4 mV of that offset. The final code must
    // then lie between the ideal codes for the two ends of this band, which is 0.6 LSB wide, so
    // we allow one code, or two near a step. A wrong sense, bit order or edge puts most codes outside.
    localparam real BAND_MV = NOISE_CLIP * NOISE_UV / 1000.0;

    logic                     clk = 1'b0;
    logic                     rst_n = 1'b1;
    logic [CHANNELS-1:0]      cmp;
    logic                     cmp_en;
    logic [CHANNELS-1:0][5:0] trim;
    logic                     done;
    real                      offset_mv [CHANNELS];
    real                      cmp_offset_mv [CHANNELS];
    int                       decisions [CHANNELS];

    // measured comparator sigma at tt, either sign
    real        cmp_offsets_mv [2] = '{1.14, -1.14};

    int         cases = 0;
    int         failures = 0;
    int         rise_moves = 0;
    string      errors;

    sar_ctrl #(.CHANNELS(CHANNELS), .WAIT_CLOCKS(WAIT_CLOCKS)) dut (
        .clk, .rst_n, .cmp, .cmp_en, .trim, .done
    );

    // one loop per channel, each with its own noise
    for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
        analog_loop #(
            .LSB_MV(LSB_MV), .HALF_MV(HALF_MV), .NOISE_UV(NOISE_UV), .NOISE_CLIP(NOISE_CLIP),
            .SEED(11 + channel)
        ) loop (
            .clk, .cmp_en, .trim(trim[channel]), .offset_mv(offset_mv[channel]),
            .cmp_offset_mv(cmp_offset_mv[channel]), .cmp(cmp[channel])
        );
        assign decisions[channel] = loop.decisions;
    end

    // 10 MHz, rising at 50 ns + k * 100 ns
    always #50 clk = ~clk;

    // outputs may only move on a falling edge or under reset
    always @(trim or cmp_en or done)
        if (rst_n === 1'b1 && clk !== 1'b0)
            rise_moves++;

    // largest code whose trial leaves the IF above the threshold, else 0
    function automatic int ideal_code(real x_mv, real threshold_mv);
        int code = 0;
        for (int c = 1; c < 64; c++)
            if (x_mv + (31.5 - c) * LSB_MV + HALF_MV > threshold_mv)
                code = c;
        return code;
    endfunction

    // offsets of every channel from the first one's
    function automatic void set_offsets(real first_mv);
        foreach (offset_mv[channel]) begin
            offset_mv[channel] = first_mv + channel * CHANNEL_SHIFT_MV;
            while (offset_mv[channel] > SWEEP_MV)
                offset_mv[channel] -= 2.0 * SWEEP_MV;
        end
    endfunction

    function automatic void note(string text);
        errors = {errors, errors.len() == 0 ? "" : "; ", text};
    endfunction

    function automatic void check_reset_state();
        if (trim !== {CHANNELS{6'd32}} || cmp_en !== 1'b0 || done !== 1'b0)
            note($sformatf("under reset trim %p cmp_en %b done %b", trim, cmp_en, done));
    endfunction

    // reset asserted now, released 20 ns after the next rising edge
    task automatic reset_pulse();
        rst_n = 1'b0;
        #1 check_reset_state();
        @(posedge clk);
        #20 check_reset_state();
        rst_n = 1'b1;
    endtask

    // Follows one search from the release of reset, edge by edge, then checks every final code.
    // With stop_after set, it returns that many falling edges into the search for a reset.
    task automatic follow_search(int stop_after = 0, bit stop_while_high = 1'b0);
        int start_decisions [CHANNELS];
        int start_rise_moves = rise_moves;
        int last_edge = WAIT_CLOCKS + 6;
        logic [CHANNELS-1:0][5:0] final_codes;

        foreach (start_decisions[channel])
            start_decisions[channel] = decisions[channel];

        for (int edge_index = 1; edge_index <= last_edge + 3; edge_index++) begin
            @(negedge clk);
            #1;

            // waiting at mid-scale
            if (edge_index < WAIT_CLOCKS) begin
                if (trim !== {CHANNELS{6'd32}} || cmp_en !== 1'b0 || done !== 1'b0)
                    note($sformatf("edge %0d of the wait: trim %p cmp_en %b done %b",
                                   edge_index, trim, cmp_en, done));
            end

            // trial bits, MSB first
            else if (edge_index < last_edge) begin
                int bit_index = 5 - (edge_index - WAIT_CLOCKS);
                logic [5:0] low_mask = (6'd2 << bit_index) - 6'd1;
                if (cmp_en !== 1'b1 || done !== 1'b0)
                    note($sformatf("edge %0d: cmp_en %b done %b during the search", edge_index, cmp_en, done));
                for (int channel = 0; channel < CHANNELS; channel++) begin
                    logic [5:0] code = trim[channel];
                    if ((code & low_mask) !== (6'd1 << bit_index))
                        note($sformatf("edge %0d: channel %0d trim %b while trying bit %0d",
                                       edge_index, channel, code, bit_index));
                    if (bit_index < 5 && code[bit_index + 1] !== cmp[channel])
                        note($sformatf("edge %0d: channel %0d bit %0d is %b after a decision of %b",
                                       edge_index, channel, bit_index + 1, code[bit_index + 1], cmp[channel]));
                end
            end

            // search ends
            else if (edge_index == last_edge) begin
                final_codes = trim;
                if (cmp_en !== 1'b0 || done !== 1'b1)
                    note($sformatf("edge %0d: cmp_en %b done %b at the end", edge_index, cmp_en, done));
                for (int channel = 0; channel < CHANNELS; channel++) begin
                    logic [5:0] code = trim[channel];
                    if (code[0] !== cmp[channel])
                        note($sformatf("channel %0d bit 0 is %b after a decision of %b", channel, code[0], cmp[channel]));
                end
            end

            // frozen
            else if (trim !== final_codes || cmp_en !== 1'b0 || done !== 1'b1)
                note($sformatf("edge %0d after the end: trim %p cmp_en %b done %b",
                               edge_index, trim, cmp_en, done));

            // leave for a reset 25 ns after this edge, or 25 ns after the next rising one
            if (edge_index == stop_after) begin
                if (stop_while_high) @(posedge clk);
                #24;
                return;
            end
        end

        if (rise_moves != start_rise_moves)
            note("an output moved while the clock was high");

        for (int channel = 0; channel < CHANNELS; channel++) begin
            int lowest  = ideal_code(offset_mv[channel], cmp_offset_mv[channel] + BAND_MV);
            int highest = ideal_code(offset_mv[channel], cmp_offset_mv[channel] - BAND_MV);
            logic [5:0] code = final_codes[channel];

            if (decisions[channel] - start_decisions[channel] != 6)
                note($sformatf("channel %0d: %0d comparator decisions",
                               channel, decisions[channel] - start_decisions[channel]));

            if ($isunknown(code) || code < lowest || code > highest) begin
                if (lowest == 63)
                    note($sformatf("channel %0d code %0d past the top of the range, 63 expected", channel, code));
                else if (highest == 0)
                    note($sformatf("channel %0d code %0d past the bottom of the range, 0 expected", channel, code));
                else
                    note($sformatf("channel %0d code %0d outside %0d to %0d", channel, code, lowest, highest));
            end
        end
    endtask

    function automatic void report(string name);
        string offsets = "";
        cases++;
        if (errors.len() != 0) begin
            failures++;
            foreach (offset_mv[channel])
                offsets = {offsets, $sformatf(", channel %0d offset %+.2f mV comparator %+.2f mV",
                                              channel, offset_mv[channel], cmp_offset_mv[channel])};
            $display("FAIL %s%s: %s", name, offsets, errors);
        end
    endfunction

    initial begin
        real first_mv;

        // offset sweep past both ends, for each sign of the comparator's offset,
        // the channels' comparators alternating in sign
        foreach (cmp_offsets_mv[i]) begin
            foreach (cmp_offset_mv[channel])
                cmp_offset_mv[channel] = cmp_offsets_mv[(i + channel) % 2];
            for (int step = 0; step <= STEPS; step++) begin
                errors = "";
                set_offsets(-SWEEP_MV + step * STEP_MV);
                reset_pulse();
                follow_search();
                report("sweep");
            end
        end

        // reset during the wait, after each decision and after the end, on either clock phase
        foreach (cmp_offset_mv[channel])
            cmp_offset_mv[channel] = cmp_offsets_mv[channel % 2];
        for (int stop_after = 1; stop_after <= WAIT_CLOCKS + 7; stop_after++) begin
            for (int phase = 0; phase < 2; phase++) begin
                first_mv = (stop_after + phase) % 2 ? 23.7 : -19.1;
                errors = "";
                set_offsets(first_mv);
                reset_pulse();
                follow_search(stop_after, phase);
                rst_n = 1'b0;
                #1 check_reset_state();
                set_offsets(-first_mv + 3.3);
                reset_pulse();
                follow_search();
                report($sformatf("reset %0d edges into the search, clock %s", stop_after, phase ? "high" : "low"));
            end
        end

        $display("%0d cases, channels %0d", cases, CHANNELS);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
