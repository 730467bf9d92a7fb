// Select sequencer reset test

// Every input starts unknown (x) and rst_n alone is driven low at 5 ns. At 500 ns clk starts at
// 10 MHz with sel at 10, and rst_n is released 30 ns after the fourth rising edge.

`timescale 1ns/1ps

module select_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int  RESET_CHECKS = 4;
    localparam int  CYCLES = 40;

    logic       clk;
    logic       rst_n;
    logic [1:0] sel;
    logic [3:0] en;
    logic       park;
    logic       rst_ch;

    int unknowns = 0;
    int checks = 0;

    select_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .sel    (sel),
        .en     (en),
        .park   (park),
        .rst_ch (rst_ch)
    );

    task automatic check_outputs(input string phase);
        logic [5:0] bits;
        int         count;

        bits = {en, park, rst_ch};
        count = 0;
        for (int index = 0; index < 6; index++)
            if (bits[index] === 1'bx || bits[index] === 1'bz)
                count++;

        checks++;
        unknowns += count;
        if (count > 0)
            $display("UNKNOWN at %t (%s): en = %b park = %b rst_ch = %b", $realtime, phase, en, park, rst_ch);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 12);
        clk = 1'bx;
        rst_n = 1'bx;
        sel = 2'bxx;

        // Reset with unknown inputs
        $display("select_ctrl_reset_tb: rst_n low, clk and sel unknown");
        #(5.0);
        rst_n = 1'b0;
        repeat (RESET_CHECKS) begin
            #(100.0);
            check_outputs("rst_n low, inputs unknown");
        end

        // Known clk and sel, still in reset
        $display("select_ctrl_reset_tb: clk and sel known, rst_n low");
        #(95.0);
        clk = 1'b0;
        sel = 2'b10;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_outputs("rst_n low, inputs known");
        end

        // Release and run
        $display("select_ctrl_reset_tb: rst_n released, %0d cycles", CYCLES);
        @(posedge clk);
        #(30.0);
        rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_outputs("running");
        end

        $display("select_ctrl_reset_tb: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
