module mimet_prbs_check (
    input  logic        clk,
    input  logic        rst,
    input  logic        clear,
    input  logic [1:0]  order,
    input  logic        valid,
    input  logic [15:0] word,
    output logic        locked,
    output logic [15:0] errors
);

    logic [30:0] state;
    logic [1:0]  history;
    logic [15:0] expected;
    logic [30:0] predicted_state;
    logic [30:0] received_state;
    logic [15:0] mismatch;
    logic        mismatch_valid;
    logic [4:0]  partial [16:0];
    logic [4:0]  count;
    logic        count_valid;

    mimet_prbs_step step (.history(state), .order(order), .bits(expected), .next(predicted_state));

    // the first bit received goes deepest into the history
    genvar i;
    generate
        for (i = 0; i < 16; i++) begin : received
            assign received_state[15 - i] = word[i];
        end
        for (i = 0; i < 16; i++) begin : counted
            assign partial[i + 1] = partial[i] + 5'(mismatch[i]);
        end
    endgenerate
    assign received_state[30:16] = state[14:0];
    assign partial[0] = '0;

    // until a whole word matches, the history is taken from the line
    always_ff @(posedge clk) begin
        if (rst || clear) begin
            state <= '0;
            history <= '0;
            locked <= 1'b0;
            mismatch <= '0;
            mismatch_valid <= 1'b0;
        end else begin
            mismatch_valid <= valid && locked;
            if (valid) begin
                mismatch <= word ^ expected;
                if (locked) begin
                    state <= predicted_state;
                end else begin
                    state <= received_state;
                    if (history != 2'd2)
                        history <= history + 2'd1;
                    else if (word == expected)
                        locked <= 1'b1;
                end
            end
        end
    end

    // error count, held at its top; the bits are counted a clock before they are added
    always_ff @(posedge clk) begin
        if (rst || clear) begin
            count <= '0;
            count_valid <= 1'b0;
            errors <= '0;
        end else begin
            count <= partial[16];
            count_valid <= mismatch_valid;
            if (count_valid)
                errors <= (errors > 16'hffff - 16'(count)) ? 16'hffff : errors + 16'(count);
        end
    end

endmodule
