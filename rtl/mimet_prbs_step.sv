module mimet_prbs_step (
    input  logic [30:0] history,
    input  logic [1:0]  order,
    output logic [15:0] bits,
    output logic [30:0] next
);

    // line[k] is the bit sent 31 - k steps before the first new one
    logic [46:0] line7, line9, line15, line31;
    logic [46:0] line;

    genvar i;
    generate
        for (i = 0; i < 31; i++) begin : past
            assign line7[i] = history[30 - i];
            assign line9[i] = history[30 - i];
            assign line15[i] = history[30 - i];
            assign line31[i] = history[30 - i];
        end
        for (i = 31; i < 47; i++) begin : new_bits
            assign line7[i] = line7[i - 7] ^ line7[i - 6];
            assign line9[i] = line9[i - 9] ^ line9[i - 5];
            assign line15[i] = line15[i - 15] ^ line15[i - 14];
            assign line31[i] = line31[i - 31] ^ line31[i - 28];
        end
    endgenerate

    assign line = (order == 2'd0) ? line7 : (order == 2'd1) ? line9 : (order == 2'd2) ? line15 : line31;

    generate
        for (i = 0; i < 16; i++) begin : word_bits
            assign bits[i] = line[31 + i];
        end
        for (i = 0; i < 31; i++) begin : kept
            assign next[i] = line[46 - i];
        end
    endgenerate

endmodule
