// Reset test of the calibration FSM: no output may be X or Z after reset
`timescale 1ns/1ps

module fsm_reset_tb;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, bias_ok = 1'b0, cmp = 1'b0;
    logic run_clock = 1'b0;
    wire [47:0] cal;
    wire [1:0] sel;
    wire swap, det_en, busy, done;
    wire [3:0] range_end;
    wire [57:0] outs = {cal, sel, swap, det_en, busy, done, range_end};

    calib_fsm #(.SETTLE_CLOCKS(4)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .bias_ok(bias_ok), .cmp(cmp),
        .cal(cal), .sel(sel), .swap(swap), .det_en(det_en), .busy(busy), .done(done),
        .range_end(range_end));

    always #5 if (run_clock) clk = ~clk;

    logic [57:0] unknown;
    integer total = 0, wrong = 0;

    task automatic look;
        for (int b = 0; b < 58; b++)
            if (outs[b] !== 1'b0 && outs[b] !== 1'b1)
                unknown[b] = 1'b1;
    endtask

    task automatic clocks(input int n, input bit check);
        repeat (n) begin
            @(posedge clk);
            #1;
            if (check) look();
        end
    endtask

    task automatic finish_phase(input string name);
        int n;
        n = 0;
        for (int b = 0; b < 58; b++) n += unknown[b];
        $display("phase %s unknown %0d mask %b", name, n, unknown);
        total += n;
        unknown = '0;
    endtask

    // reset values: every code at mid-scale, everything else low
    task automatic reset_values(input string name);
        if (cal !== {4{12'b000000111111}} || sel !== 2'b00 || swap !== 1'b0 || det_en !== 1'b0
            || busy !== 1'b0 || done !== 1'b0 || range_end !== 4'b0000) begin
            $display("phase %s reset values wrong: cal %h sel %b swap %b det_en %b busy %b done %b range_end %b",
                     name, cal, sel, swap, det_en, busy, done, range_end);
            wrong += 1;
        end
    endtask

    // a comparator with every adder balanced between codes 4 and 5, offset one code
    function automatic logic comparator(input logic [47:0] c, input logic [1:0] s, input logic w);
        int code;
        code = 0;
        for (int b = 0; b < 12; b++) code += c[12 * s + b];
        return w ? (code < 4) : (code < 6);
    endfunction

    initial begin
        unknown = '0;
        // A: asynchronous reset with the clock stopped
        #3 rst_n = 1'b0;
        #2 look();
        reset_values("A");
        run_clock = 1'b1;
        clocks(5, 1);
        rst_n = 1'b1;
        clocks(40, 1);
        finish_phase("A");

        // B: cmp X during reset and after it
        rst_n = 1'b0;
        cmp = 1'bx;
        #1 look();
        clocks(5, 1);
        reset_values("B");
        rst_n = 1'b1;
        clocks(40, 1);
        finish_phase("B");

        // C: start and bias_ok X as well during reset
        rst_n = 1'b0;
        start = 1'bx;
        bias_ok = 1'bx;
        #1 look();
        clocks(5, 1);
        reset_values("C");
        start = 1'b0;
        bias_ok = 1'b0;
        cmp = 1'b0;
        rst_n = 1'b1;
        clocks(40, 1);
        finish_phase("C");

        // D: a whole search, then a reset in the middle of another
        bias_ok = 1'b1;
        start = 1'b1;
        clocks(2, 1);
        start = 1'b0;
        fork
            begin : comparator_model
                forever begin
                    @(negedge clk);
                    cmp = comparator(cal, sel, swap);
                end
            end
            begin
                wait (done === 1'b1);
                clocks(5, 1);
                start = 1'b1;
                clocks(2, 1);
                start = 1'b0;
                clocks(100, 1);
                rst_n = 1'b0;
                #1 look();
                reset_values("D");
                clocks(3, 1);
                rst_n = 1'b1;
                clocks(20, 1);
                disable comparator_model;
            end
        join
        finish_phase("D");

        $display("reset values wrong %0d", wrong);
        $display("unknown = %0d", total);
        $finish;
    end

    // a search that never ends is a failure of its own
    initial begin
        #100000;
        $display("timeout");
        $finish;
    end

    always @(posedge clk) if (rst_n && run_clock) look();
endmodule
