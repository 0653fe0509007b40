// One calibration FSM for the d_cosim top that rodoc/cosim.py writes, with its reports
// ivlng stops in its step() on a port wider than 32 bits, so the pins are split in two ports.
`timescale 1ns/1ps

module fsm_pair #(
    parameter int ID = 0,
    parameter int SETTLE_CLOCKS = 512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bias_ok,
    input  logic        cmp,
    output logic [31:0] low,    // cal[31:0]
    output logic [19:0] high    // {det_en, swap, sel[1:0], cal[47:32]}
);
    logic [47:0] cal;
    logic [1:0] sel;
    logic swap, det_en, busy, done;
    logic [3:0] range_end;

    calib_fsm #(.SETTLE_CLOCKS(SETTLE_CLOCKS)) u (
        .clk(clk), .rst_n(rst_n), .start(start), .bias_ok(bias_ok), .cmp(cmp),
        .cal(cal), .sel(sel), .swap(swap), .det_en(det_en), .busy(busy), .done(done),
        .range_end(range_end));

    assign low = cal[31:0];
    assign high = {det_en, swap, sel, cal[47:32]};

    always @(posedge det_en)
        $display("fsm %0d det_en %0.3f", ID, $realtime);
    always @(posedge clk)
        if (rst_n && u.state == u.DECIDE && u.last_clock && u.decision == 2'd3)
            $display("fsm %0d pass quadrant %0d swap %0d code %0d at %0.3f",
                     ID, u.quadrant, u.swap, u.low_next, $realtime);
    always @(posedge done)
        $display("fsm %0d done %0.3f range_end %b cal %b %b %b %b", ID, $realtime, range_end,
                 cal[47:36], cal[35:24], cal[23:12], cal[11:0]);
endmodule
