`timescale 1ns/1ps

// Binary search of the 6-bit offset trim of CHANNELS mixer channels, run once after reset.
// The codes hold at mid-scale for WAIT_CLOCKS falling edges, then each bit from the MSB down is tried in every
// channel at once and kept while that channel's comparator reports V(IFP) > V(IFN), since a larger code lowers
// that difference. Every register moves on the falling clock edge, so the DACs settle for half a period before
// the comparators fire on the rising edge. Once bit 0 is decided, done rises, cmp_en falls and the codes stay
// frozen until the next reset.
module sar_ctrl #(
    parameter int CHANNELS    = 1,
    parameter int WAIT_CLOCKS = 4
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic [CHANNELS-1:0]      cmp,
    output logic                     cmp_en,
    output logic [CHANNELS-1:0][5:0] trim,
    output logic                     done
);

    localparam int COUNT_BITS = $clog2(WAIT_CLOCKS + 1);

    logic [COUNT_BITS-1:0] wait_count;
    logic [5:0]            trial;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            trial      <= 6'b100000;
            trim       <= {CHANNELS{6'd32}};
            cmp_en     <= 1'b0;
            done       <= 1'b0;
        end else if (!done) begin
            if (!cmp_en) begin
                // settling wait at mid-scale
                wait_count <= wait_count + 1'b1;
                if (wait_count == COUNT_BITS'(WAIT_CLOCKS - 1))
                    cmp_en <= 1'b1;
            end else begin
                // decide the trial bit of each channel, then try the next lower one
                for (int channel = 0; channel < CHANNELS; channel++)
                    trim[channel] <= (cmp[channel] ? trim[channel] : trim[channel] & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                end
            end
        end
    end

endmodule
