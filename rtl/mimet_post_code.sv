module mimet_post_code (
    input  logic [3:0]  post,
    output logic [13:0] thermometer
);

    // codes above 14 saturate at every half slice on the post tap
    genvar i;
    generate
        for (i = 0; i < 14; i++) begin : half_slice
            assign thermometer[i] = (post > 4'(i));
        end
    endgenerate

endmodule
