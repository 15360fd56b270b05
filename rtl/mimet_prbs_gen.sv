module mimet_prbs_gen (
    input  logic        clk,
    input  logic        rst,
    input  logic        advance,
    input  logic [1:0]  order,
    output logic [15:0] word
);

    // state bit j holds the bit made j + 1 steps before the next one
    logic [30:0] state;
    logic [30:0] seed;
    logic [30:0] next_state;
    logic [15:0] next_word;
    logic        primed;
    logic        dead;

    // a history that is zero over the order in use would never leave zero
    assign dead = (order == 2'd0) ? (state[6:0] == '0)
                : (order == 2'd1) ? (state[8:0] == '0)
                : (order == 2'd2) ? (state[14:0] == '0) : (state == '0);
    assign seed = dead ? '1 : state;

    mimet_prbs_step step (.history(seed), .order(order), .bits(next_word), .next(next_state));

    // the word is made one clock ahead, so it leaves a flop
    always_ff @(posedge clk) begin
        if (rst) begin
            state <= '1;
            word <= '0;
            primed <= 1'b0;
        end else begin
            primed <= 1'b1;
            if (advance || !primed) begin
                state <= next_state;
                word <= next_word;
            end
        end
    end

endmodule
