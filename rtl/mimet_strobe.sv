module mimet_strobe #(
    parameter int HIGH_CLOCKS = 4
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        abort,
    input  logic        start,
    input  logic [15:0] settle,
    input  logic        cal_out,
    output logic        cal_clk,
    output logic        done,
    output logic        decision
);

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, HIGH = 2'd2;

    logic [1:0]  state;
    logic [15:0] count;
    logic        count_zero;
    logic [1:0]  sync;

    // cal_out is read through two flops, so it must have resolved within
    // HIGH_CLOCKS - 3 clocks of the cal_clk edge at the port
    always_ff @(posedge clk) begin
        if (rst)
            sync <= '0;
        else
            sync <= {sync[0], cal_out};
    end

    always_ff @(posedge clk) begin
        if (rst || abort) begin
            state <= IDLE;
            count <= '0;
            count_zero <= 1'b1;
            cal_clk <= 1'b0;
            done <= 1'b0;
            decision <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!count_zero) begin
                count <= count - 16'd1;
                count_zero <= (count == 16'd1);
            end

            case (state)
                IDLE: if (start) begin
                    state <= SETTLE;
                    count <= settle;
                    count_zero <= (settle == '0);
                end
                SETTLE: if (count_zero) begin
                    state <= HIGH;
                    count <= 16'(HIGH_CLOCKS - 1);
                    count_zero <= 1'b0;
                    cal_clk <= 1'b1;
                end
                HIGH: if (count_zero) begin
                    state <= IDLE;
                    cal_clk <= 1'b0;
                    done <= 1'b1;
                    decision <= sync[1];
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
