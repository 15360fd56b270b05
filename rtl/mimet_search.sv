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
    output logic [6:0] last_low,
    output logic       at_end
);

    logic       running;
    logic [6:0] base;
    logic [6:0] step;
    logic [6:0] top;
    logic [2:0] remaining;

    // the trial code keeps the bit under test set on top of the bits kept so far
    assign trial = base + (step | (7'd1 << (remaining - 3'd1)));

    always_ff @(posedge clk) begin
        if (rst || abort) begin
            running <= 1'b0;
            request <= 1'b0;
            done <= 1'b0;
            base <= '0;
            step <= '0;
            top <= '0;
            remaining <= '0;
            last_low <= '0;
            at_end <= 1'b0;
        end else begin
            request <= 1'b0;
            done <= 1'b0;

            if (start) begin
                base <= low;
                step <= '0;
                top <= 7'((8'd1 << bits) - 8'd1);
                remaining <= bits;
                running <= (bits != '0);
                request <= (bits != '0);
                done <= (bits == '0);
                last_low <= low;
                at_end <= (bits == '0);
            end else if (running && decided) begin
                // a decision of 0 keeps the bit: the trip lies higher
                if (!decision)
                    step <= step | (7'd1 << (remaining - 3'd1));
                if (remaining == 3'd1) begin
                    running <= 1'b0;
                    done <= 1'b1;
                    last_low <= base + (decision ? step : (step | 7'd1));
                    at_end <= decision ? (step == '0) : ((step | 7'd1) == top);
                end else begin
                    remaining <= remaining - 3'd1;
                    request <= 1'b1;
                end
            end
        end
    end

endmodule
