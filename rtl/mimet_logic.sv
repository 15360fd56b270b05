module mimet_logic (
    input  logic        clk,
    input  logic        ck2,
    input  logic        rst_n,

    input  logic [15:0] word,
    input  logic [15:0] rx_word,
    input  logic        rx_valid,

    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        cal_busy,
    output logic        cal_valid,
    output logic        cal_fail,

    output logic [7:0]  d,
    output logic [6:0]  pu_code,
    output logic [6:0]  pd_code,
    output logic [6:0]  cmp_trim,
    output logic [13:0] post_code,
    output logic        idle,
    output logic        cal_en,
    output logic [2:0]  cal_sel,
    output logic        cal_clk,
    input  logic        cal_out
);

    logic        rst;
    logic        start, hold_idle, use_prbs, loopback, inject, check_clear;
    logic [1:0]  prbs_order;
    logic [3:0]  post;
    logic [15:0] settle_start, settle_strobe;
    logic [15:0] timeout_settle, timeout_trim, timeout_vdrv, timeout_pu, timeout_pd;
    logic [6:0]  halves_limit;
    logic [2:0]  window_bits;
    logic [3:0]  cause, step;
    logic [6:0]  trim_straight, trim_swapped, pu_straight, pu_swapped, pd_straight, pd_swapped;
    logic [15:0] prbs_word, sent_word, checked_word, errors;
    logic        locked;

    // reset taken on the word clock, so the flow sees plain flops
    always_ff @(posedge clk)
        rst <= ~rst_n;

    mimet_regs regs (
        .clk(clk), .rst(rst),
        .addr(reg_addr), .write(reg_write), .wdata(reg_wdata), .rdata(reg_rdata),
        .start(start), .hold_idle(hold_idle), .use_prbs(use_prbs), .prbs_order(prbs_order),
        .loopback(loopback), .inject(inject), .check_clear(check_clear), .post(post),
        .settle_start(settle_start), .settle_strobe(settle_strobe),
        .timeout_settle(timeout_settle), .timeout_trim(timeout_trim), .timeout_vdrv(timeout_vdrv),
        .timeout_pu(timeout_pu), .timeout_pd(timeout_pd),
        .halves_limit(halves_limit), .window_bits(window_bits),
        .busy(cal_busy), .valid(cal_valid), .fail(cal_fail), .locked(locked),
        .cause(cause), .step(step),
        .cmp_trim(cmp_trim), .pu_code(pu_code), .pd_code(pd_code),
        .trim_straight(trim_straight), .trim_swapped(trim_swapped),
        .pu_straight(pu_straight), .pu_swapped(pu_swapped),
        .pd_straight(pd_straight), .pd_swapped(pd_swapped),
        .errors(errors)
    );

    mimet_sequencer sequencer (
        .clk(clk), .rst(rst), .start(start), .hold_idle(hold_idle),
        .settle_start(settle_start), .settle_strobe(settle_strobe),
        .timeout_settle(timeout_settle), .timeout_trim(timeout_trim), .timeout_vdrv(timeout_vdrv),
        .timeout_pu(timeout_pu), .timeout_pd(timeout_pd),
        .halves_limit(halves_limit), .window_bits(window_bits),
        .cal_out(cal_out),
        .busy(cal_busy), .valid(cal_valid), .fail(cal_fail), .cause(cause), .step(step),
        .trim_straight(trim_straight), .trim_swapped(trim_swapped),
        .pu_straight(pu_straight), .pu_swapped(pu_swapped),
        .pd_straight(pd_straight), .pd_swapped(pd_swapped),
        .cmp_trim(cmp_trim), .pu_code(pu_code), .pd_code(pd_code),
        .idle(idle), .cal_en(cal_en), .cal_sel(cal_sel), .cal_clk(cal_clk)
    );

    // transmitted word
    mimet_prbs_gen generator (
        .clk(clk), .rst(rst), .advance(use_prbs), .order(prbs_order), .word(prbs_word)
    );

    // an injected error flips bit 0 of one word
    assign sent_word = (use_prbs ? prbs_word : word) ^ {15'd0, inject};

    mimet_serializer serializer (
        .clk(clk), .ck2(ck2), .rst(rst), .word(sent_word), .d(d)
    );

    // loopback check
    assign checked_word = loopback ? sent_word : rx_word;

    mimet_prbs_check receiver_check (
        .clk(clk), .rst(rst), .clear(check_clear), .order(prbs_order),
        .valid(loopback || rx_valid), .word(checked_word),
        .locked(locked), .errors(errors)
    );

    mimet_post_code ffe (.post(post), .thermometer(post_code));

endmodule
