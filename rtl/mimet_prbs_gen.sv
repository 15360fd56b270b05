module mimet_prbs_gen (
    input  logic        clk,
    input  logic        rst,
    input  logic        advance,
    input  logic [1:0]  order,
    output logic [15:0] word
);

    // state bit j holds the bit sent j + 1 steps before the next one
    logic [30:0] state;
    logic [30:0] next_state;
    logic [15:0] next_word;
    logic        primed;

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

    function automatic logic [30:0] revive(input logic [30:0] s, input int length);
        logic [30:0] mask;
        mask = 31'((64'd1 << length) - 1);
        return ((s & mask) == '0) ? mask : s;
    endfunction

    // order select: PRBS7, PRBS9, PRBS15, PRBS31
    always @* begin
        logic [46:0] result;
        case (order)
            2'd0: result = run16(revive(state, 7), 7, 6);
            2'd1: result = run16(revive(state, 9), 9, 5);
            2'd2: result = run16(revive(state, 15), 15, 14);
            default: result = run16(revive(state, 31), 31, 28);
        endcase
        next_word = result[15:0];
        next_state = result[46:16];
    end

    // the word is made one take ahead, so it leaves a flop
    always_ff @(posedge clk) begin
        if (rst) begin
            state <= '1;
            word <= '0;
        end else if (advance || !primed) begin
            state <= next_state;
            word <= next_word;
        end
    end

    always_ff @(posedge clk) begin
        if (rst)
            primed <= 1'b0;
        else
            primed <= 1'b1;
    end

endmodule
