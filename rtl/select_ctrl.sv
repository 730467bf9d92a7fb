// Channel select sequencer

module select_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    output logic [3:0] en,
    output logic       park,
    output logic       rst_ch
);

    logic       reset_meta;
    logic       running;
    logic [1:0] sample;
    logic       sampled;
    logic [1:0] current;
    logic       first;
    logic       make_pending;
    logic       take;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            running    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            running    <= reset_meta;
        end
    end

    // Take a selection on two agreeing samples. The first agreed sample after reset is
    // taken even when it equals the reset value, so channel 0 is reachable with sel held.
    assign take = running && sampled && !make_pending && (sel == sample)
                  && (first || (sel != current));

    // Break before make
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample       <= 2'b00;
            sampled      <= 1'b0;
            current      <= 2'b00;
            first        <= 1'b1;
            make_pending <= 1'b0;
            en           <= 4'b0000;
            park         <= 1'b1;
            rst_ch       <= 1'b1;
        end else if (!running) begin
            sampled      <= 1'b0;
            make_pending <= 1'b0;
            en           <= 4'b0000;
            park         <= 1'b1;
            rst_ch       <= 1'b1;
        end else begin
            sample  <= sel;
            sampled <= 1'b1;
            rst_ch  <= 1'b0;
            if (make_pending) begin
                en           <= 4'b0001 << current;
                park         <= 1'b0;
                make_pending <= 1'b0;
            end else if (take) begin
                current      <= sel;
                first        <= 1'b0;
                en           <= 4'b0000;
                park         <= 1'b1;
                make_pending <= 1'b1;
            end
        end
    end

endmodule
