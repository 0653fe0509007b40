// Calibration FSM of the RODOC 45-degree adders: the two-pass binary search of rodoc/search.py.
// It waits for start and for bias_ok to have been high for SETTLE_CLOCKS clocks, raises det_en one
// decision ahead, then searches quadrants 0 to 3 in turn, each with a pass at swap low and a pass at
// swap high of four eight-clock decisions. Each quadrant keeps floor((first + second) / 2) of its two
// passes, range_end flags a pass that ended at code 0 or 12, and done rises with the codes held.

module calib_fsm #(
    parameter int SETTLE_CLOCKS = 512,   // clocks of bias_ok high before a search may begin
    parameter int DECISION_CLOCKS = 8    // clocks from a code step to the next, cmp read at the last
) (
    input  logic        clk,
    input  logic        rst_n,           // asynchronous, active low
    input  logic        start,           // a rising edge asks for a search; asynchronous
    input  logic        bias_ok,         // from the bias block, asynchronous
    input  logic        cmp,             // from the detector's comparator, asynchronous
    output logic [47:0] cal,             // cal[12*q+b] is high when code_q > b
    output logic [1:0]  sel,             // quadrant watched by the detector
    output logic        swap,            // second pass: the detector's sense inverted
    output logic        det_en,          // detector mux and comparator on
    output logic        busy,            // a search is asked for or running
    output logic        done,            // the last search completed; codes held
    output logic [3:0]  range_end        // a pass of quadrant q ended at code 0 or 12
);

    localparam logic [3:0] MID = 4'd6;
    localparam logic [3:0] TOP = 4'd12;
    localparam int SETTLE_W = $clog2(SETTLE_CLOCKS + 1);
    localparam int TIMER_W = $clog2(DECISION_CLOCKS);

    typedef enum logic [1:0] {IDLE, LEAD, DECIDE} state_t;

    // thermometer code of 0..12 on twelve pins
    function automatic logic [11:0] thermometer(input logic [3:0] code);
        for (int b = 0; b < 12; b++)
            thermometer[b] = (code > b[3:0]);
    endfunction

    // two-stage synchronisers of the asynchronous inputs
    logic cmp_meta, cmp_sync, bias_meta, bias_sync, start_meta, start_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
            start_meta <= start;
            start_sync <= start_meta;
        end

    // bias_ok must stay high SETTLE_CLOCKS clocks; a fall starts the count again
    logic [SETTLE_W-1:0] settle;
    wire settled = (settle == SETTLE_W'(SETTLE_CLOCKS));
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            settle <= '0;
        else if (!bias_sync)
            settle <= '0;
        else if (!settled)
            settle <= settle + 1'b1;

    state_t state;
    logic start_seen, request;
    logic [TIMER_W-1:0] timer;
    logic [1:0] quadrant, decision;
    logic [3:0] low, high, first;

    // the decision under way: its code, cmp read through the swap, and the narrowed range
    wire [3:0] middle = 4'((5'(low) + 5'(high)) >> 1);
    wire smaller_first = cmp_sync ^ swap;
    wire closed = (low == high);
    wire [3:0] low_next = (!closed && smaller_first) ? middle + 4'd1 : low;
    wire [3:0] high_next = (!closed && !smaller_first) ? middle : high;
    wire [3:0] next_middle = 4'((5'(low_next) + 5'(high_next)) >> 1);
    wire [3:0] kept = 4'((5'(first) + 5'(low_next)) >> 1);
    wire [1:0] next_quadrant = quadrant + 2'd1;
    wire last_clock = (timer == TIMER_W'(DECISION_CLOCKS - 1));
    wire [11:0] mid_scale = thermometer(MID);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            start_seen <= 1'b0;
            request <= 1'b0;
            timer <= '0;
            quadrant <= 2'd0;
            decision <= 2'd0;
            low <= 4'd0;
            high <= TOP;
            first <= 4'd0;
            cal <= {4{mid_scale}};
            sel <= 2'd0;
            swap <= 1'b0;
            det_en <= 1'b0;
            done <= 1'b0;
            range_end <= 4'd0;
        end else begin
            start_seen <= start_sync;
            if (start_sync && !start_seen)
                request <= 1'b1;

            case (state)
                IDLE:
                    if (request && settled) begin
                        // every code to mid-scale, detector on one decision ahead
                        state <= LEAD;
                        request <= 1'b0;
                        done <= 1'b0;
                        range_end <= 4'd0;
                        cal <= {4{mid_scale}};
                        quadrant <= 2'd0;
                        sel <= 2'd0;
                        swap <= 1'b0;
                        det_en <= 1'b1;
                        timer <= '0;
                    end
                LEAD:
                    if (last_clock) begin
                        state <= DECIDE;
                        decision <= 2'd0;
                        low <= 4'd0;
                        high <= TOP;
                        timer <= '0;
                        cal[0 +: 12] <= thermometer(MID);
                    end else
                        timer <= timer + 1'b1;
                DECIDE:
                    if (!last_clock)
                        timer <= timer + 1'b1;
                    else begin
                        timer <= '0;
                        decision <= decision + 2'd1;
                        if (decision != 2'd3) begin
                            // next decision of this pass
                            low <= low_next;
                            high <= high_next;
                            cal[12*quadrant +: 12] <= thermometer(next_middle);
                        end else if (!swap) begin
                            // second pass of this quadrant, swap high
                            first <= low_next;
                            low <= 4'd0;
                            high <= TOP;
                            swap <= 1'b1;
                            cal[12*quadrant +: 12] <= thermometer(MID);
                        end else begin
                            // quadrant kept; on to the next one, or done
                            cal[12*quadrant +: 12] <= thermometer(kept);
                            range_end[quadrant] <= (first == 4'd0) || (first == TOP)
                                                   || (low_next == 4'd0) || (low_next == TOP);
                            low <= 4'd0;
                            high <= TOP;
                            swap <= 1'b0;
                            if (quadrant != 2'd3) begin
                                quadrant <= next_quadrant;
                                sel <= next_quadrant;
                                cal[12*next_quadrant +: 12] <= thermometer(MID);
                            end else begin
                                state <= IDLE;
                                det_en <= 1'b0;
                                sel <= 2'd0;
                                done <= 1'b1;
                            end
                        end
                    end
                default:
                    state <= IDLE;
            endcase

            // bias lost: the search stops, the detector goes off, the codes go back to mid-scale,
            // and the search runs again once bias_ok has settled
            if (!bias_sync && state != IDLE) begin
                state <= IDLE;
                cal <= {4{mid_scale}};
                range_end <= 4'd0;
                request <= 1'b1;
                det_en <= 1'b0;
                swap <= 1'b0;
                sel <= 2'd0;
                done <= 1'b0;
            end
        end

    assign busy = request || (state != IDLE);

endmodule
