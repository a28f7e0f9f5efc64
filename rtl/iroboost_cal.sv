`timescale 1ns / 1ps

// Trims the two comparators that time the pump switches, with two 4-bit
// successive-approximation searches run side by side from 16 cycles after reset.
// Each trial bit is held for 3 cycles while the switch settles, then waits for 4
// strobes, one for each turn-off of its comparator so that a skipped pulse is not
// counted, and stays set if at most 2 of those turn-offs saw LATE. A trial that
// gets fewer than 4 strobes in 27 cycles clears its bit, and once bit 0 is
// decided we raise done, stop the sense-latch strobes and gate our own clock.

module iroboost_cal (
    input  logic clk,
    input  logic rstn,
    input  logic late1,
    input  logic toggle1,
    input  logic late2,
    input  logic toggle2,
    output logic trim1_0,
    output logic trim1_1,
    output logic trim1_2,
    output logic trim1_3,
    output logic trim2_0,
    output logic trim2_1,
    output logic trim2_2,
    output logic trim2_3,
    output logic done,
    output logic strobe_en
);

    // The reset synchroniser takes two of the 16 cycles before the first trial.
    // A trial that never gets its 4 strobes ends at TRIAL_LAST, so in the worst
    // case done rises 16 + 4 x 31 = 140 cycles after reset release.
    localparam logic [4:0] WAIT_LAST   = 5'd13;
    localparam logic [4:0] SETTLE_LAST = 5'd3;
    localparam logic [4:0] TRIAL_LAST  = 5'd30;

    logic       gated_clk;
    logic       clock_enable;
    logic [1:0] reset_sync;
    logic       reset_n;

    logic       late1_meta, toggle1_meta, late2_meta, toggle2_meta;
    logic       late1_sync, toggle1_sync, late2_sync, toggle2_sync;
    logic       toggle1_last, toggle2_last, toggle1_seen, toggle2_seen;
    logic       late1_now, late2_now, strobe1_now, strobe2_now;

    logic [4:0] phase;
    logic [3:0] trial_bit;
    logic [3:0] code1, code2;
    logic [2:0] late1_count, late2_count, strobe1_count, strobe2_count;
    logic       valid1, valid2;
    logic [2:0] late1_next, late2_next, strobe1_next, strobe2_next;
    logic       keep1, keep2, trial_end;

    // Clock gate
    assign clock_enable = ~done;

    // The flow defines OPENROAD_CLKGATE, which maps this instance to
    // sky130_fd_sc_hd__dlclkp_1. Simulation and plain Yosys use the latch.
`ifdef OPENROAD_CLKGATE
    OPENROAD_CLKGATE clock_gate (
        .CK (clk),
        .E  (clock_enable),
        .GCK(gated_clk)
    );
`else
    logic gate_open;

    always_latch
        if (!clk) gate_open = clock_enable;

    assign gated_clk = clk & gate_open;
`endif

    // Reset release
    // The first stage samples rstn, which reads 1 whenever the flop is out of
    // reset, to avoid a tie cell.
    always_ff @(posedge gated_clk or negedge rstn)
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], rstn};

    assign reset_n = reset_sync[1];

    // Input synchronisers
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            late1_meta   <= 1'b0;
            toggle1_meta <= 1'b0;
            late2_meta   <= 1'b0;
            toggle2_meta <= 1'b0;
            late1_sync   <= 1'b0;
            toggle1_sync <= 1'b0;
            late2_sync   <= 1'b0;
            toggle2_sync <= 1'b0;
            toggle1_last <= 1'b0;
            toggle2_last <= 1'b0;
            toggle1_seen <= 1'b0;
            toggle2_seen <= 1'b0;
        end else begin
            late1_meta   <= late1;
            toggle1_meta <= toggle1;
            late2_meta   <= late2;
            toggle2_meta <= toggle2;
            late1_sync   <= late1_meta;
            toggle1_sync <= toggle1_meta;
            late2_sync   <= late2_meta;
            toggle2_sync <= toggle2_meta;
            toggle1_last <= toggle1_sync;
            toggle2_last <= toggle2_sync;
            toggle1_seen <= toggle1_last;
            toggle2_seen <= toggle2_last;
        end

    // Cycle verdicts
    // The defaults are the failing verdicts and only a definite level clears
    // them, so an X from an input takes the safe branch in simulation too.
    // A strobe is taken one cycle behind LATE because the two latch outputs
    // move together and their synchronisers can resolve one cycle apart. LATE
    // is then never older than the turn-off that the strobe counts.
    always_comb begin
        late1_now = 1'b1;
        if (late1_sync == 1'b0) late1_now = 1'b0;

        late2_now = 1'b1;
        if (late2_sync == 1'b0) late2_now = 1'b0;

        strobe1_now = 1'b0;
        if (toggle1_last != toggle1_seen) strobe1_now = 1'b1;

        strobe2_now = 1'b0;
        if (toggle2_last != toggle2_seen) strobe2_now = 1'b1;
    end

    // Strobe counts
    // A channel stops counting at 4 while the other one waits for its own.
    assign valid1       = strobe1_now && phase > SETTLE_LAST && strobe1_count != 3'd4;
    assign valid2       = strobe2_now && phase > SETTLE_LAST && strobe2_count != 3'd4;
    assign strobe1_next = strobe1_count + {2'b00, valid1};
    assign strobe2_next = strobe2_count + {2'b00, valid2};
    assign late1_next   = late1_count + {2'b00, valid1 & late1_now};
    assign late2_next   = late2_count + {2'b00, valid2 & late2_now};

    // Trial verdicts
    assign keep1     = strobe1_next == 3'd4 && late1_next < 3'd3;
    assign keep2     = strobe2_next == 3'd4 && late2_next < 3'd3;
    assign trial_end = phase == TRIAL_LAST || (strobe1_next == 3'd4 && strobe2_next == 3'd4);

    // Search sequencer
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            phase         <= 5'd0;
            trial_bit     <= 4'b0000;
            code1         <= 4'b0000;
            code2         <= 4'b0000;
            late1_count   <= 3'd0;
            late2_count   <= 3'd0;
            strobe1_count <= 3'd0;
            strobe2_count <= 3'd0;
            done          <= 1'b0;
        end else if (trial_bit == 4'b0000) begin
            // The done test keeps the codes where the gate maps to a wire
            if (!done) begin
                phase <= phase + 5'd1;
                if (phase == WAIT_LAST) begin
                    phase     <= 5'd0;
                    trial_bit <= 4'b1000;
                    code1     <= 4'b1000;
                    code2     <= 4'b1000;
                end
            end
        end else if (trial_end) begin
            phase         <= 5'd0;
            trial_bit     <= trial_bit >> 1;
            code1         <= (keep1 ? code1 : code1 & ~trial_bit) | (trial_bit >> 1);
            code2         <= (keep2 ? code2 : code2 & ~trial_bit) | (trial_bit >> 1);
            late1_count   <= 3'd0;
            late2_count   <= 3'd0;
            strobe1_count <= 3'd0;
            strobe2_count <= 3'd0;
            if (trial_bit[0]) done <= 1'b1;
        end else begin
            phase         <= phase + 5'd1;
            late1_count   <= late1_next;
            late2_count   <= late2_next;
            strobe1_count <= strobe1_next;
            strobe2_count <= strobe2_next;
        end

    // Outputs
    assign {trim1_3, trim1_2, trim1_1, trim1_0} = code1;
    assign {trim2_3, trim2_2, trim2_1, trim2_0} = code2;
    assign strobe_en = clock_enable;

endmodule
