// Select sequencer testbench

`timescale 1ns/1ps

module select_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real STIMULUS_DELAY = 30.0;
    localparam real TOLERANCE = 0.001;
    localparam int  SETTLE_CYCLES = 6;
    localparam int  SYNC_EDGES = 2;
    localparam int  RANDOM_CYCLES = 5000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] sel = 2'b00;
    logic [3:0] en;
    logic       park;
    logic       rst_ch;

    int failures = 0;
    int checks = 0;
    int changes = 0;

    logic       armed = 1'b0;
    logic [3:0] allowed = 4'b0000;
    logic [1:0] target = 2'b00;
    realtime    last_rise = -1.0;
    real        release_phases [4] = '{1.0, 50.0, 99.0, 99.99};

    select_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .sel    (sel),
        .en     (en),
        .park   (park),
        .rst_ch (rst_ch)
    );

    // 10 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [3:0] onehot(input logic [1:0] channel);
        return 4'b0001 << channel;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s (en = %b park = %b rst_ch = %b sel = %b rst_n = %b)",
                 $realtime, message, en, park, rst_ch, sel, rst_n);
    endtask

    // Reference model
    int         model_edges;
    logic       model_has_sample;
    logic [1:0] model_last_sample;
    logic [1:0] model_channel;
    logic       model_first;
    logic       model_making;
    logic [3:0] model_en;
    logic       model_park;
    logic       model_rst_ch;

    task automatic model_reset();
        model_edges       = 0;
        model_has_sample  = 1'b0;
        model_last_sample = 2'b00;
        model_channel     = 2'b00;
        model_first       = 1'b1;
        model_making      = 1'b0;
        model_en          = 4'b0000;
        model_park        = 1'b1;
        model_rst_ch      = 1'b1;
    endtask

    task automatic model_step();
        model_edges++;

        // Hold the reset state while the release passes the synchroniser
        if (model_edges <= SYNC_EDGES) begin
            model_has_sample = 1'b0;
            model_making     = 1'b0;
            model_en         = 4'b0000;
            model_park       = 1'b1;
            model_rst_ch     = 1'b1;
            return;
        end

        model_rst_ch = 1'b0;

        // Close the new channel after one park period
        if (model_making) begin
            model_en     = onehot(model_channel);
            model_park   = 1'b0;
            model_making = 1'b0;

        // Take a selection on two agreeing samples
        end else if (model_has_sample && sel == model_last_sample
                     && (model_first || sel != model_channel)) begin
            model_channel = sel;
            model_first   = 1'b0;
            model_en      = 4'b0000;
            model_park    = 1'b1;
            model_making  = 1'b1;
        end

        model_last_sample = sel;
        model_has_sample  = 1'b1;
    endtask

    initial model_reset();

    // Output checks
    task automatic check_outputs(input string where);
        checks++;

        // Icarus 13 can misread $isunknown here, so an X or Z is found by reduction instead
        assert ((^{en, park, rst_ch}) !== 1'bx)
            else fail({where, ": unknown output"});

        assert ({en, park, rst_ch} === {model_en, model_park, model_rst_ch})
            else fail($sformatf("%s: model expects en = %b park = %b rst_ch = %b",
                                where, model_en, model_park, model_rst_ch));

        assert ($countones(en) <= 1)
            else fail({where, ": two enables at once"});

        assert (!(park && en != 4'b0000))
            else fail({where, ": enable together with park"});

        assert ((en & ~allowed) == 4'b0000)
            else fail({where, ": wrong channel enabled"});

        if (!rst_n)
            assert (en == 4'b0000 && park && rst_ch)
                else fail({where, ": outputs not at reset values while rst_n is low"});
    endtask

    // Model step and checks at every rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset();
        end else begin
            if (armed)
                check_outputs("before clk edge");
            model_step();
            last_rise = $realtime;
        end
    end

    // Checks on every output change
    logic [3:0] previous_en;
    logic       previous_park;
    realtime    parked_since = 0.0;

    always @(en or park or rst_ch) begin
        // Wait for the other outputs that change in the same step
        #0;

        if (armed) begin
            changes++;
            check_outputs("output change");

            assert (!rst_n || $realtime == last_rise)
                else fail("output changed away from a rising clk edge with rst_n high");

            // Require a full park period before a channel closes
            if (en != 4'b0000 && en !== previous_en) begin
                assert (previous_en === 4'b0000 && previous_park === 1'b1)
                    else fail($sformatf("channel closed straight from en = %b park = %b",
                                        previous_en, previous_park));
                assert (previous_en !== 4'b0000 || previous_park !== 1'b1
                        || $realtime - parked_since >= PERIOD - TOLERANCE)
                    else fail($sformatf("channel closed after %0.3f ns of park", $realtime - parked_since));
            end

            if (en == 4'b0000 && park && !(previous_en === 4'b0000 && previous_park === 1'b1))
                parked_since = $realtime;
        end

        previous_en   = en;
        previous_park = park;
    end

    // Stimulus helpers
    task automatic after_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic expect_channel(input logic [1:0] channel, input string where);
        checks++;
        assert (en == onehot(channel) && !park && !rst_ch)
            else fail($sformatf("%s: channel %0d not made", where, channel));
    endtask

    task automatic expect_reset_state(input string where);
        checks++;
        assert (en == 4'b0000 && park && rst_ch)
            else fail({where, ": outputs not at reset values"});
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        #(TOLERANCE);
        expect_reset_state("rst_n asserted");
    endtask

    // Release rst_n and check that rst_ch opens on the third rising edge
    task automatic release_reset(input real offset);
        after_edge(offset);
        rst_n = 1'b1;
        #(TOLERANCE);
        expect_reset_state("rst_n just released");

        for (int edge_count = 1; edge_count <= SYNC_EDGES + 1; edge_count++) begin
            @(posedge clk);
            #(1.0);
            checks++;
            if (edge_count <= SYNC_EDGES)
                assert (rst_ch && park && en == 4'b0000)
                    else fail($sformatf("reset state left on rising edge %0d after release", edge_count));
            else
                assert (!rst_ch)
                    else fail($sformatf("rst_ch still closed on rising edge %0d after release", edge_count));
        end
    endtask

    task automatic select(input logic [1:0] channel);
        logic [1:0] previous;
        int         changes_before;

        previous = target;
        after_edge(STIMULUS_DELAY);
        allowed = onehot(previous) | onehot(channel);
        changes_before = changes;
        sel = channel;

        repeat (SETTLE_CYCLES) @(posedge clk);
        #(STIMULUS_DELAY);

        if (channel == previous) begin
            checks++;
            assert (changes == changes_before)
                else fail($sformatf("repeat of channel %0d changed an output", channel));
        end
        expect_channel(channel, $sformatf("select %0d from %0d", channel, previous));
        target = channel;
        allowed = onehot(channel);
    endtask

    // Change one sel bit just before a rising edge and the other just after it
    task automatic straddle(input logic [1:0] channel, input int first_bit, input real margin);
        logic [1:0] previous;

        previous = target;
        after_edge(PERIOD - margin);
        allowed = onehot(previous) | onehot(channel);
        sel[first_bit] = channel[first_bit];
        #(2 * margin);
        sel[1 - first_bit] = channel[1 - first_bit];

        repeat (SETTLE_CYCLES) @(posedge clk);
        #(STIMULUS_DELAY);
        expect_channel(channel, $sformatf("straddle %0d to %0d, bit %0d first, %0.3f ns",
                                          previous, channel, first_bit, margin));
        target = channel;
        allowed = onehot(channel);
    endtask

    // Hold a different sel for a single rising edge
    task automatic glitch(input logic [1:0] channel);
        int changes_before;

        after_edge(STIMULUS_DELAY);
        changes_before = changes;
        sel = channel;
        after_edge(STIMULUS_DELAY);
        sel = target;

        repeat (SETTLE_CYCLES) @(posedge clk);
        #(STIMULUS_DELAY);
        checks++;
        assert (changes == changes_before)
            else fail($sformatf("single sample of %0d on channel %0d changed an output", channel, target));
        expect_channel(target, "after single sample");
    endtask

    // Assert rst_n some rising edges after sel changes, then release with sel held
    task automatic reset_during_make(input logic [1:0] channel, input int edges, input real offset);
        after_edge(STIMULUS_DELAY);
        allowed = onehot(target) | onehot(channel);
        sel = channel;

        repeat (edges) @(posedge clk);
        #(offset);
        assert_reset();

        repeat (3) begin
            @(posedge clk);
            #(1.0);
            expect_reset_state("clk running with rst_n low");
        end

        allowed = onehot(channel);
        release_reset(STIMULUS_DELAY);
        repeat (SETTLE_CYCLES) @(posedge clk);
        #(STIMULUS_DELAY);
        expect_channel(channel, $sformatf("reset %0d edges into the make of %0d, released", edges, channel));
        target = channel;
    endtask

    // Random sel changes and reset pulses, checked by the model alone
    task automatic random_run(input int cycles);
        integer seed;
        int     draw;

        seed = 1;
        allowed = 4'b1111;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            draw = $unsigned($random(seed)) % 100;

            // Offsets in ps stay clear of the rising edges
            if (draw < 35) begin
                #(($unsigned($random(seed)) % 99998 + 1) * 0.001);
                sel = $random(seed);
            end else if (draw == 99) begin
                #(($unsigned($random(seed)) % 99998 + 1) * 0.001);
                rst_n = 1'b0;
                repeat ($unsigned($random(seed)) % 3 + 1) @(posedge clk);
                #(($unsigned($random(seed)) % 99998 + 1) * 0.001);
                rst_n = 1'b1;
            end
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 12);

        // Reset values
        $display("select_ctrl_tb: reset values");
        #(1.0);
        armed = 1'b1;
        assert_reset();
        repeat (3) begin
            @(posedge clk);
            #(1.0);
            expect_reset_state("clk running with rst_n low");
        end

        // Channel 0 with sel held at 00 through reset
        $display("select_ctrl_tb: sel held at 00 through reset");
        allowed = onehot(2'd0);
        release_reset(STIMULUS_DELAY);
        repeat (SETTLE_CYCLES) @(posedge clk);
        #(STIMULUS_DELAY);
        expect_channel(2'd0, "sel held at 00 through reset");
        target = 2'd0;

        // Every selection from every channel
        $display("select_ctrl_tb: every selection from every channel, with repeats");
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                if (target != from)
                    select(from);
                select(to);
            end

        // Single samples
        $display("select_ctrl_tb: single samples of another channel");
        for (int from = 0; from < 4; from++) begin
            select(from);
            for (int other = 0; other < 4; other++)
                if (other != from)
                    glitch(other);
        end

        // sel bits across an edge
        $display("select_ctrl_tb: sel bits straddling a clk edge");
        for (int pair = 0; pair < 4; pair++)
            for (int first_bit = 0; first_bit < 2; first_bit++) begin
                select(pair);
                straddle(~pair[1:0], first_bit, 1.0);
                straddle(pair, first_bit, 0.01);
            end

        // rst_n in the middle of a make
        $display("select_ctrl_tb: rst_n asserted during a make");
        for (int edges = 1; edges <= 3; edges++) begin
            select(2'd1);
            reset_during_make(2'd2, edges, 1.0);
            select(2'd3);
            reset_during_make(2'd0, edges, 60.0);
        end

        // Release at several phases of clk
        $display("select_ctrl_tb: rst_n release at several clk phases");
        foreach (release_phases[index]) begin
            after_edge(STIMULUS_DELAY);
            assert_reset();
            allowed = onehot(2'd3);
            sel = 2'd3;
            release_reset(release_phases[index]);
            repeat (SETTLE_CYCLES) @(posedge clk);
            #(STIMULUS_DELAY);
            expect_channel(2'd3, $sformatf("release %0.2f ns after an edge", release_phases[index]));
            target = 2'd3;
        end

        // Random stimulus
        $display("select_ctrl_tb: %0d random cycles", RANDOM_CYCLES);
        random_run(RANDOM_CYCLES);

        repeat (SETTLE_CYCLES) @(posedge clk);
        #(STIMULUS_DELAY);
        check_outputs("end of run");

        $display("select_ctrl_tb: %0d checks, %0d output changes", checks, changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
