`timescale 1ns/1ps

// Reset test of sar_ctrl: unknown outputs after a reset from unknown inputs
module sar_ctrl_reset_tb #(
    parameter int CHANNELS = 1
);

    localparam int WAIT_CLOCKS = 4;
    localparam int OUTPUT_BITS = 2 + 6 * CHANNELS;

    logic                     clk;
    logic                     rst_n;
    logic [CHANNELS-1:0]      cmp;
    logic                     cmp_en;
    logic [CHANNELS-1:0][5:0] trim;
    logic                     done;

    int         unknowns = 0;
    int         samples = 0;

    sar_ctrl #(.CHANNELS(CHANNELS), .WAIT_CLOCKS(WAIT_CLOCKS)) dut (
        .clk, .rst_n, .cmp, .cmp_en, .trim, .done
    );

    task automatic sample(string when);
        logic [OUTPUT_BITS-1:0] outputs = {cmp_en, trim, done};
        int count = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        samples++;
        unknowns += count;
        if (count != 0)
            $display("%0d unknown output bits %s: cmp_en %b trim %b done %b", count, when, cmp_en, trim, done);
    endtask

    task automatic clock_cycle();
        #50 clk = 1'b1;
        #50 clk = 1'b0;
    endtask

    // decisions, a different pattern in each channel
    function automatic logic [CHANNELS-1:0] decisions(int cycle);
        logic [CHANNELS-1:0] pattern;
        for (int channel = 0; channel < CHANNELS; channel++)
            pattern[channel] = ((cycle + channel) / (channel + 1)) % 2;
        return pattern;
    endfunction

    initial begin
        // every input unknown, the clock too
        clk = 1'bx;
        rst_n = 1'bx;
        cmp = 'x;
        #200;

        // defined inputs, reset not yet asserted
        clk = 1'b0;
        rst_n = 1'b1;
        cmp = '0;
        #100;

        // asserted between edges, held over two clocks
        #30 rst_n = 1'b0;
        #1 sample("under reset");
        repeat (2) begin
            clock_cycle();
            sample("under reset");
        end

        // released 20 ns after a rising edge, sampled on both phases
        #50 clk = 1'b1;
        #20 rst_n = 1'b1;
        #30 clk = 1'b0;
        for (int cycle = 1; cycle <= WAIT_CLOCKS + 8; cycle++) begin
            #1 sample($sformatf("%0d falling edges after release", cycle));
            #49 clk = 1'b1;
            #1 sample($sformatf("%0d rising edges after release", cycle));
            cmp = decisions(cycle);
            #49 clk = 1'b0;
        end

        // search's end
        // An unknown done is counted above, but a done still low leaves no end to sample.
        #1 sample("at the end of the search");
        if (done === 1'b0)
            $fatal(1, "done still low %0d clocks after release, no end of the search to sample", WAIT_CLOCKS + 8);

        $display("%0d samples of %0d output bits", samples, OUTPUT_BITS);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
