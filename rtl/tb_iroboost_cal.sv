`timescale 1ns / 1ps

// Self-checking testbench for iroboost_cal around a behavioural rectifier model

package tb_iroboost_pkg;
    typedef enum int {LATE_MODEL, LATE_PATTERN, LATE_UNKNOWN, LATE_FLOAT} late_mode_t;
    typedef enum int {STROBE_PATTERN, STROBE_UNKNOWN} strobe_mode_t;
endpackage

// One comparator and its sense latch. In model mode LATE is asserted while the
// trim code is above the hidden ideal code. Otherwise LATE and the strobe toggle
// follow 4-cycle patterns, so every 4-cycle window sees the same counts.
// A skipped pulse has no turn-off, so the latch neither toggles nor reads LATE.
module tb_comparator
    import tb_iroboost_pkg::*;
(
    input  logic       clk,
    input  logic       strobe_en,
    input  logic [3:0] code,
    output logic       late,
    output logic       toggle
);
    late_mode_t   late_mode      = LATE_MODEL;
    strobe_mode_t strobe_mode    = STROBE_PATTERN;
    int           ideal          = 0;
    logic [3:0]   late_pattern   = 4'b0000;
    logic [3:0]   strobe_pattern = 4'b1111;
    int           step           = 0;

    // Pulse skipping, counted from reset release
    int           pulse          = 0;
    int           quiet_until    = 0;
    bit           skipping       = 1'b0;
    int           skip_from      = 0;
    int           skip_seed      = 0;
    bit   [4:0]   skip_slots     = 5'b00000;
    int           offered        = 0;
    int           skipped        = 0;
    int           first_slot, second_slot;
    bit           skip_now;

    initial begin
        late   = 1'bx;
        toggle = 1'bx;
    end

    // The latch output moves half a cycle away from the logic's sampling edge
    always @(negedge clk) begin
        step  = (step + 1) % 4;
        pulse = pulse + 1;

        // Two skips in every block of five pulses, at seeded places
        skip_now = pulse <= quiet_until;
        if (skipping && pulse >= skip_from) begin
            if ((pulse - skip_from) % 5 == 0) begin
                first_slot  = {$random(skip_seed)} % 5;
                second_slot = (first_slot + 1 + {$random(skip_seed)} % 4) % 5;
                skip_slots  = (5'b00001 << first_slot) | (5'b00001 << second_slot);
            end
            skip_now = skip_slots[(pulse - skip_from) % 5];
            if (strobe_en === 1'b1) begin
                offered++;
                if (skip_now) skipped++;
            end
        end

        if (!skip_now) case (late_mode)
            LATE_MODEL:   late = (code > ideal);
            LATE_PATTERN: late = late_pattern[step];
            LATE_UNKNOWN: late = 1'bx;
            LATE_FLOAT:   late = 1'bz;
        endcase

        if (strobe_mode == STROBE_UNKNOWN)
            toggle = 1'bx;
        else if (toggle === 1'bx || toggle === 1'bz)
            toggle = 1'b0;
        else if (strobe_en === 1'b1 && strobe_pattern[step] && !skip_now)
            toggle = ~toggle;
    end
endmodule

module tb_iroboost_cal;
    import tb_iroboost_pkg::*;

    localparam real PERIOD      = 73.7;
    localparam int  FIRST_TRIAL = 16;
    localparam int  DONE_LIMIT  = 150;
    localparam int  HOLD_CYCLES = 60;
    localparam int  SEED        = 1234;
    localparam int  SKIP_SEED   = 2718;
    localparam int  SKIP_FROM   = 22;

    logic clk = 1'b0;
    logic rstn;
    logic late1, toggle1, late2, toggle2;
    logic trim1_0, trim1_1, trim1_2, trim1_3;
    logic trim2_0, trim2_1, trim2_2, trim2_3;
    logic done, strobe_en;

    logic [3:0] code1, code2;
    logic [9:0] outputs;

    int failures = 0;
    int checks   = 0;
    int unknown_events;
    int gated_edges;
    bit watch_unknown = 1'b0;
    int seed = SEED;
    int skip_ideals[6][2] = '{'{5, 8}, '{8, 5}, '{0, 15}, '{15, 0}, '{10, 3}, '{6, 13}};

    iroboost_cal dut (.*);

    tb_comparator channel1 (
        .clk      (clk),
        .strobe_en(strobe_en),
        .code     (code1),
        .late     (late1),
        .toggle   (toggle1)
    );

    tb_comparator channel2 (
        .clk      (clk),
        .strobe_en(strobe_en),
        .code     (code2),
        .late     (late2),
        .toggle   (toggle2)
    );

    assign code1   = {trim1_3, trim1_2, trim1_1, trim1_0};
    assign code2   = {trim2_3, trim2_2, trim2_1, trim2_0};
    assign outputs = {code1, code2, done, strobe_en};

    always #(PERIOD / 2) clk = ~clk;

    // Unknown output watch
    always @(clk or outputs)
        if (watch_unknown && $isunknown(outputs)) unknown_events++;

    // The clock gate must stop the logic once done
    always @(posedge dut.gated_clk) gated_edges++;

    // Checks
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_reset_state(input string name);
        check(code1 === 4'd0 && code2 === 4'd0 && done === 1'b0 && strobe_en === 1'b1,
              $sformatf("%s: reset state is trim1=%b trim2=%b done=%b strobe_en=%b",
                        name, code1, code2, done, strobe_en));
    endtask

    // Comparator setup
    task automatic set_model(input int ideal1, input int ideal2);
        channel1.late_mode      = LATE_MODEL;
        channel2.late_mode      = LATE_MODEL;
        channel1.ideal          = ideal1;
        channel2.ideal          = ideal2;
        channel1.strobe_mode    = STROBE_PATTERN;
        channel2.strobe_mode    = STROBE_PATTERN;
        channel1.strobe_pattern = 4'b1111;
        channel2.strobe_pattern = 4'b1111;
        channel1.quiet_until    = 0;
        channel2.quiet_until    = 0;
        channel1.skipping       = 1'b0;
        channel2.skipping       = 1'b0;
    endtask

    task automatic set_skipping(input int from);
        channel1.skipping  = 1'b1;
        channel2.skipping  = 1'b1;
        channel1.skip_from = from;
        channel2.skip_from = from;
    endtask

    task automatic set_late(input late_mode_t mode, input logic [3:0] pattern);
        channel1.late_mode    = mode;
        channel2.late_mode    = mode;
        channel1.late_pattern = pattern;
        channel2.late_pattern = pattern;
    endtask

    task automatic set_strobe(input strobe_mode_t mode, input logic [3:0] pattern);
        channel1.strobe_mode    = mode;
        channel2.strobe_mode    = mode;
        channel1.strobe_pattern = pattern;
        channel2.strobe_pattern = pattern;
    endtask

    // Reset entry away from the clock edges
    task automatic enter_reset(input string name);
        @(posedge clk);
        #(PERIOD * 0.3);
        rstn = 1'b0;
        #1;
        check_reset_state({name, " (at once)"});
        repeat (3) @(posedge clk);
        #1;
        check_reset_state({name, " (held)"});
    endtask

    task automatic release_reset();
        @(posedge clk);
        #(PERIOD * 0.2);
        rstn = 1'b1;
        channel1.pulse   = 0;
        channel2.pulse   = 0;
        channel1.offered = 0;
        channel2.offered = 0;
        channel1.skipped = 0;
        channel2.skipped = 0;
    endtask

    // One calibration from reset to done, then a hold check
    task automatic run_case(input string name, input int expect1, input int expect2);
        int cycles;
        int first_trial;

        enter_reset(name);
        unknown_events = 0;
        watch_unknown  = 1'b1;
        release_reset();

        cycles      = 0;
        first_trial = 0;
        while (done !== 1'b1 && cycles < 2 * DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #1;
            if (first_trial == 0 && (trim1_3 === 1'b1 || trim2_3 === 1'b1))
                first_trial = cycles;
            if (done !== 1'b1)
                check(strobe_en === 1'b1, $sformatf("%s: strobe_en low before done", name));
        end

        check(first_trial == FIRST_TRIAL,
              $sformatf("%s: first trial at cycle %0d, expected %0d", name, first_trial,
                        FIRST_TRIAL));
        check(cycles <= DONE_LIMIT,
              $sformatf("%s: done after %0d cycles (limit %0d)", name, cycles, DONE_LIMIT));
        check(code1 === expect1[3:0] && code2 === expect2[3:0],
              $sformatf("%s: codes %0d and %0d, expected %0d and %0d",
                        name, code1, code2, expect1, expect2));

        @(posedge clk);
        gated_edges = 0;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        check(gated_edges == 0,
              $sformatf("%s: %0d logic clock edges after done", name, gated_edges));
        check(code1 === expect1[3:0] && code2 === expect2[3:0] && done === 1'b1
              && strobe_en === 1'b0,
              $sformatf("%s: after hold trim1=%b trim2=%b done=%b strobe_en=%b",
                        name, code1, code2, done, strobe_en));
        check(unknown_events == 0,
              $sformatf("%s: %0d unknown output events", name, unknown_events));

        watch_unknown = 1'b0;
        $display("case %-28s codes %2d %2d  done after %0d cycles", name, code1, code2, cycles);
    endtask

    // A reset in the middle of the search must restart from code 0
    task automatic run_interrupted(input int ideal1, input int ideal2);
        string name = "reset mid-search";

        set_model(ideal1, ideal2);
        enter_reset(name);
        unknown_events = 0;
        watch_unknown  = 1'b1;
        release_reset();

        repeat (27) @(posedge clk);
        #1;
        check(code1 !== 4'd0 || code2 !== 4'd0, {name, ": search not under way"});
        check(done === 1'b0, {name, ": done before the interruption"});

        #(PERIOD * 0.4);
        rstn = 1'b0;
        #1;
        check_reset_state({name, " (at once)"});
        repeat (2) @(posedge clk);
        #1;
        check_reset_state({name, " (held)"});
        release_reset();

        repeat (10) @(posedge clk);
        #1;
        check(code1 === 4'd0 && code2 === 4'd0 && done === 1'b0,
              $sformatf("%s: codes %0d and %0d while waiting again", name, code1, code2));
        check(unknown_events == 0,
              $sformatf("%s: %0d unknown output events", name, unknown_events));
        watch_unknown = 1'b0;

        run_case({name, " rerun"}, ideal1, ideal2);
    endtask

    initial begin
        int ideal1, ideal2;
        logic [3:0] plain1, plain2;

        // Comparator inputs are unknown until the first strobe and the reset
        // comes from the power-on reset.
        rstn = 1'b0;
        set_model(0, 15);
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("power-up");

        // Ideal codes
        set_model(0, 15);
        run_case("ideal 0 and 15", 0, 15);
        set_model(5, 8);
        run_case("ideal 5 and 8", 5, 8);
        set_model(8, 5);
        run_case("ideal 8 and 5", 8, 5);
        set_model(15, 0);
        run_case("ideal 15 and 0", 15, 0);
        repeat (6) begin
            ideal1 = {$random(seed)} % 16;
            ideal2 = {$random(seed)} % 16;
            set_model(ideal1, ideal2);
            run_case($sformatf("ideal %0d and %0d", ideal1, ideal2), ideal1, ideal2);
        end

        // Stuck LATE
        set_model(0, 0);
        set_late(LATE_PATTERN, 4'b0000);
        run_case("late stuck at 0", 15, 15);
        set_late(LATE_PATTERN, 4'b1111);
        run_case("late stuck at 1", 0, 0);
        set_late(LATE_UNKNOWN, 4'b0000);
        run_case("late stuck at X", 0, 0);
        set_late(LATE_FLOAT, 4'b0000);
        run_case("late floating", 0, 0);

        // Majority threshold
        set_late(LATE_PATTERN, 4'b0011);
        run_case("late in 2 of 4 cycles", 15, 15);
        set_late(LATE_PATTERN, 4'b0111);
        run_case("late in 3 of 4 cycles", 0, 0);

        // Strobe faults
        set_late(LATE_PATTERN, 4'b0000);
        set_strobe(STROBE_PATTERN, 4'b0000);
        run_case("no strobes", 0, 0);
        // A cycle without a strobe reads as a skipped pulse, and the trial
        // waits for its fourth strobe
        set_strobe(STROBE_PATTERN, 4'b0111);
        run_case("strobe in 3 of 4 cycles", 15, 15);
        set_strobe(STROBE_UNKNOWN, 4'b0000);
        run_case("strobe toggle at X", 0, 0);

        // Channels are independent
        set_model(15, 9);
        channel1.strobe_pattern = 4'b0000;
        run_case("channel 1 without strobes", 0, 9);
        set_model(6, 15);
        channel2.late_mode = LATE_UNKNOWN;
        run_case("channel 2 late at X", 6, 0);

        // Strobes from cycle 30 on, as with a slow bias start
        set_model(9, 4);
        channel1.quiet_until = 30;
        channel2.quiet_until = 30;
        run_case("no strobes for 30 cycles", 9, 4);

        // Skipping 40% of the pulses from cycle 22 must leave the codes alone
        channel1.skip_seed = SKIP_SEED;
        channel2.skip_seed = SKIP_SEED + 1;
        foreach (skip_ideals[index]) begin
            ideal1 = skip_ideals[index][0];
            ideal2 = skip_ideals[index][1];
            set_model(ideal1, ideal2);
            run_case($sformatf("ideal %0d and %0d", ideal1, ideal2), ideal1, ideal2);
            plain1 = code1;
            plain2 = code2;

            set_model(ideal1, ideal2);
            set_skipping(SKIP_FROM);
            run_case($sformatf("ideal %0d and %0d skipping", ideal1, ideal2), ideal1, ideal2);
            check(code1 === plain1 && code2 === plain2,
                  $sformatf("skipping: codes %0d and %0d, without skipping %0d and %0d",
                            code1, code2, plain1, plain2));
            check(channel1.skipped > 0 && channel2.skipped > 0,
                  "skipping: no pulse skipped before done");
            $display("     skipped %0d of %0d and %0d of %0d pulses from cycle %0d",
                     channel1.skipped, channel1.offered, channel2.skipped,
                     channel2.offered, SKIP_FROM);
        end

        // Interrupted search
        run_interrupted(11, 6);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish_and_return(failures == 0 ? 0 : 1);
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 20000);
        failures++;
        $display("FAIL: testbench time-out");
        $display("failures = %0d", failures);
        $finish_and_return(1);
    end
endmodule
