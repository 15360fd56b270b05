module mimet_serializer (
    input  logic        ck2,
    input  logic        rst,
    input  logic [15:0] word,
    output logic        take,
    output logic [7:0]  d
);

    logic        second_half;
    logic [15:0] held;

    assign take = second_half;

    always_ff @(posedge ck2) begin
        if (rst) begin
            second_half <= 1'b0;
            held <= '0;
            d <= '0;
        end else begin
            second_half <= ~second_half;
            if (second_half) begin
                d <= held[15:8];
                held <= word;
            end else begin
                d <= held[7:0];
            end
        end
    end

endmodule
