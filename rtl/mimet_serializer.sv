module mimet_serializer (
    input  logic        clk,
    input  logic        ck2,
    input  logic        rst,
    input  logic [15:0] word,
    output logic [7:0]  d
);

    logic [15:0] held;
    logic        parity;
    logic        parity_seen;
    logic        first_half;

    // word clock side
    always_ff @(posedge clk) begin
        if (rst) begin
            held <= '0;
            parity <= 1'b0;
        end else begin
            held <= word;
            parity <= ~parity;
        end
    end

    // ck2 rises with clk and halfway between; at the shared edge it still sees the
    // old parity, so a parity change marks the edge that sends the first half
    assign first_half = (parity != parity_seen);

    always_ff @(posedge ck2) begin
        if (rst) begin
            parity_seen <= 1'b0;
            d <= '0;
        end else begin
            parity_seen <= parity;
            d <= first_half ? held[7:0] : held[15:8];
        end
    end

endmodule
