// ----------------------------------------------------------------------------
// macro_tester.sv    user-side march and alternating phase for macro bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module macro_tester (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_done,
    input  logic [15:0] dout,

    output logic        en,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,

    output logic        phase,
    output logic        finished,
    output logic [7:0]  march_errors,
    output logic [7:0]  hold_errors,
    output logic [7:0]  reads_checked
);

    typedef enum logic [2:0] {
        WAIT_CALIBRATION = 3'd0,
        GAP              = 3'd1,
        RUN              = 3'd2,
        DRAIN            = 3'd3,
        END              = 3'd4
    } state_t;

    localparam int MARCH_STEPS = 64;
    localparam int PHASE_STEPS = 9;
    localparam int LAST_STEP   = MARCH_STEPS + PHASE_STEPS - 1;

    // Idle cycles (EN low): one before the march, one between the march and
    // the alternating phase, and two after the phase, so that the last read
    // is checked before FINISHED. The core's access latch must come through
    // each of them without hanging.
    localparam logic [1:0] GAP_LAST   = 2'd0;
    localparam logic [1:0] DRAIN_LAST = 2'd1;

    // ------------------------------------------------------------------------
    // Alternating phase
    // ------------------------------------------------------------------------

    // Far rows 14 and 15, near rows 0 and 1. Every read returns the complement
    // of the read before it, starting from 0xffff left by the march. Its first
    // three steps are W(a, X), W(a+1, ~X), R(a).
    typedef struct packed {
        logic       we;
        logic [3:0] addr;
        logic       data;
    } access_t;

    function automatic access_t alternating(input logic [3:0] index);
        case (index)
            4'd0:    return {1'b1, 4'd14, 1'b0};
            4'd1:    return {1'b1, 4'd15, 1'b1};
            4'd2:    return {1'b0, 4'd14, 1'b0};
            4'd3:    return {1'b1, 4'd15, 1'b0};
            4'd4:    return {1'b0, 4'd1,  1'b1};
            4'd5:    return {1'b1, 4'd0,  1'b0};
            4'd6:    return {1'b0, 4'd15, 1'b0};
            4'd7:    return {1'b1, 4'd14, 1'b1};
            default: return {1'b0, 4'd14, 1'b1};
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer, launched on the falling edge
    // ------------------------------------------------------------------------

    state_t     state;
    logic [6:0] step;
    logic [1:0] count;
    access_t    access;
    logic       check;
    logic       expect_one;

    // write 0 ascending, read 0 and write 1 ascending, read 1 descending
    function automatic access_t sequence_access(input logic [6:0] index);
        if (index < 7'd16)
            return {1'b1, index[3:0], 1'b0};
        else if (index < 7'd48)
            return {index[0], 4'((index - 7'd16) >> 1), index[0]};
        else if (index < 7'(MARCH_STEPS))
            return {1'b0, ~index[3:0], 1'b1};
        else
            return alternating(4'(index - 7'(MARCH_STEPS)));
    endfunction

    assign access = sequence_access(step);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT_CALIBRATION;
            step       <= 7'd0;
            count      <= 2'd0;
            en         <= 1'b0;
            we         <= 1'b0;
            addr       <= 4'd0;
            din        <= 16'd0;
            check      <= 1'b0;
            expect_one <= 1'b0;
            phase      <= 1'b0;
            finished   <= 1'b0;
        end else begin
            en    <= 1'b0;
            we    <= 1'b0;
            check <= 1'b0;

            case (state)
                WAIT_CALIBRATION: begin
                    count <= 2'd0;
                    if (cal_done)
                        state <= GAP;
                end

                GAP: begin
                    count <= count + 2'd1;
                    if (count == GAP_LAST)
                        state <= RUN;
                end

                RUN: begin
                    en         <= 1'b1;
                    we         <= access.we;
                    addr       <= access.addr;
                    check      <= !access.we;
                    expect_one <= access.data;
                    if (access.we)
                        din <= {16{access.data}};
                    if (step == MARCH_STEPS)
                        phase <= 1'b1;
                    step <= step + 7'd1;
                    if (step == MARCH_STEPS - 1) begin
                        count <= 2'd0;
                        state <= GAP;
                    end
                    if (step == LAST_STEP) begin
                        count <= 2'd0;
                        state <= DRAIN;
                    end
                end

                // The phase marker falls on the launch edge after the last
                // access, so it spans exactly the phase's launch edges.
                DRAIN: begin
                    phase <= 1'b0;
                    count <= count + 2'd1;
                    if (count == DRAIN_LAST) begin
                        finished <= 1'b1;
                        state    <= END;
                    end
                end

                default: begin
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Read check, on the rising edge that ends the read's cycle
    // ------------------------------------------------------------------------

    logic cycle_read;
    logic cycle_expect_one;

    // Every read that reaches this check is counted, right or wrong, so that
    // the bench can count the reads that were due and never made.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle_read       <= 1'b0;
            cycle_expect_one <= 1'b0;
            march_errors     <= 8'd0;
            reads_checked    <= 8'd0;
        end else begin
            if (cycle_read && dout !== {16{cycle_expect_one}} && march_errors != 8'hff)
                march_errors <= march_errors + 8'd1;
            if (cycle_read && reads_checked != 8'hff)
                reads_checked <= reads_checked + 8'd1;
            cycle_read       <= check;
            cycle_expect_one <= expect_one;
        end
    end

    // ------------------------------------------------------------------------
    // DOUT hold through writes and idle cycles
    // ------------------------------------------------------------------------

    // Every DOUT bit event counts, because the bridges report bits one by one.
    logic cal_done_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_done_seen <= 1'b0;
        else if (cal_done)
            cal_done_seen <= 1'b1;
    end

    // The count starts at zero and follows the reset level, because RST_N can
    // be low from time zero with no edge for an edge-triggered reset to see.
    logic [7:0] hold_count = 8'd0;

    always @(dout or rst_n) begin
        if (!rst_n)
            hold_count <= 8'd0;
        else if (cal_done_seen && !cycle_read && hold_count != 8'hff)
            hold_count <= hold_count + 8'd1;
    end

    assign hold_errors = hold_count;

endmodule
