module mimet_search (
    input  logic       clk,
    input  logic       rst,
    input  logic       abort,
    input  logic       start,
    input  logic [6:0] low,
    input  logic [2:0] bits,
    output logic       request,
    input  logic       decided,
    input  logic       decision,
    output logic [6:0] trial,
    output logic       done,
    output logic [6:0] trip,
    output logic       at_end
);

    logic       running;
    logic [6:0] base;
    logic [6:0] step;
    logic [6:0] top;
    logic [6:0] bit_under_test;
    logic [6:0] kept;

    // a decision of 0 keeps the bit: the trip lies higher
    assign kept = decision ? step : (step | bit_under_test);

    always_ff @(posedge clk) begin
        if (rst || abort) begin
            running <= 1'b0;
            request <= 1'b0;
            done <= 1'b0;
            base <= '0;
            step <= '0;
            top <= '0;
            bit_under_test <= '0;
            trial <= '0;
            trip <= '0;
            at_end <= 1'b0;
        end else begin
            request <= 1'b0;
            done <= 1'b0;

            if (start) begin
                base <= low;
                step <= '0;
                top <= 7'((8'd1 << bits) - 8'd1);
                bit_under_test <= 7'((8'd1 << bits) >> 1);
                trial <= low + 7'((8'd1 << bits) >> 1);
                running <= (bits != '0);
                request <= (bits != '0);
                done <= (bits == '0);
                trip <= low + 7'd1;
                at_end <= (bits == '0);
            end else if (running && decided) begin
                step <= kept;
                bit_under_test <= bit_under_test >> 1;
                trial <= base + (kept | (bit_under_test >> 1));
                if (bit_under_test == 7'd1) begin
                    running <= 1'b0;
                    done <= 1'b1;
                    // the trip code is the first code decided 1, just above the last decided 0
                    trip <= base + kept + 7'd1;
                    at_end <= (kept == '0) || (kept == top);
                end else begin
                    request <= 1'b1;
                end
            end
        end
    end

endmodule
