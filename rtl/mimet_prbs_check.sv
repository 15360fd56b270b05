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
    logic [4:0]  count;
    logic        count_valid;

    function automatic logic [46:0] run16(input logic [30:0] start, input int long_lag, input int short_lag);
        logic [30:0] s;
        logic [15:0] bits;
        logic        feedback;
        s = start;
        for (int i = 0; i < 16; i++) begin
            feedback = s[long_lag - 1] ^ s[short_lag - 1];
            bits[i] = feedback;
            s = {s[29:0], feedback};
        end
        return {s, bits};
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
        return count;
    endfunction

    always @* begin
        logic [46:0] result;
        case (order)
            2'd0: result = run16(state, 7, 6);
            2'd1: result = run16(state, 9, 5);
            2'd2: result = run16(state, 15, 14);
            default: result = run16(state, 31, 28);
        endcase
        expected = result[15:0];
        predicted_state = result[46:16];
    end

    // the first bit received goes deepest into the history
    always @* begin
        received_state = {state[14:0], 16'h0};
        for (int i = 0; i < 16; i++)
            received_state[15 - i] = word[i];
    end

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
            count <= ones(mismatch);
            count_valid <= mismatch_valid;
            if (count_valid)
                errors <= (errors > 16'hffff - 16'(count)) ? 16'hffff : errors + 16'(count);
        end
    end

endmodule
