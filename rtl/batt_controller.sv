// ----------------------------------------------------------------------------
// batt_controller.sv    sense-enable calibration march of sram16x16
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module batt_controller (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        user_en,
    input  logic        user_we,
    input  logic [3:0]  user_addr,
    input  logic [15:0] user_din,

    input  logic [15:0] core_dout,
    output logic        core_rst,
    output logic        core_en,
    output logic        core_we,
    output logic [3:0]  core_addr,
    output logic [15:0] core_din,
    output logic [1:0]  core_code,

    output logic        cal_done,
    output logic        cal_pass,
    output logic [1:0]  cal_code
);

    typedef enum logic [2:0] {
        START      = 3'd0,
        WRITE_ZERO = 3'd1,
        READ_ZERO  = 3'd2,
        WRITE_ONE  = 3'd3,
        READ_ONE   = 3'd4,
        DRAIN      = 3'd5,
        DONE       = 3'd6
    } state_t;

    localparam logic [1:0] LONGEST_CODE = 2'd3;

    // A read launched on one falling edge is sampled by the core on the next
    // rising edge, captured one rising edge later and compared on the third.
    // Its mismatch reaches the falling-edge logic on the following edge, so the
    // decision waits that many idle cycles after the last read.
    localparam logic [1:0] DRAIN_LAST = 2'd3;

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // The core's reset follows the synchronizer, so it is asserted at once
    // and released on a launch edge like every other core input.
    assign core_rst = !reset_n;

    // ------------------------------------------------------------------------
    // March state, launched on the falling edge
    // ------------------------------------------------------------------------

    state_t      state,        state_next;
    logic [3:0]  word,         word_next;
    logic [1:0]  code,         code_next;
    logic [1:0]  drain_count,  drain_count_next;
    logic        failed,       failed_next;
    logic        done,         done_next;
    logic        pass,         pass_next;

    logic        launch_en,    launch_en_next;
    logic        launch_we,    launch_we_next;
    logic [3:0]  launch_addr,  launch_addr_next;
    logic        launch_data,  launch_data_next;
    logic        launch_check, launch_check_next;

    logic        mismatch;

    always_comb begin
        state_next        = state;
        word_next         = word;
        code_next         = code;
        drain_count_next  = drain_count;
        failed_next       = failed | mismatch;
        done_next         = done;
        pass_next         = pass;

        launch_en_next    = 1'b0;
        launch_we_next    = 1'b0;
        launch_addr_next  = word;
        launch_data_next  = 1'b0;
        launch_check_next = 1'b0;

        case (state)
            START: begin
                word_next   = 4'd0;
                failed_next = 1'b0;
                state_next  = WRITE_ZERO;
            end

            // write 0 ascending
            WRITE_ZERO: begin
                launch_en_next = 1'b1;
                launch_we_next = 1'b1;
                word_next      = word + 4'd1;
                if (word == 4'd15)
                    state_next = READ_ZERO;
            end

            // read 0, write 1 ascending
            READ_ZERO: begin
                launch_en_next    = 1'b1;
                launch_check_next = 1'b1;
                state_next        = WRITE_ONE;
            end

            WRITE_ONE: begin
                launch_en_next   = 1'b1;
                launch_we_next   = 1'b1;
                launch_data_next = 1'b1;
                if (word == 4'd15) begin
                    state_next = READ_ONE;
                end else begin
                    word_next  = word + 4'd1;
                    state_next = READ_ZERO;
                end
            end

            // read 1 descending
            READ_ONE: begin
                launch_en_next    = 1'b1;
                launch_data_next  = 1'b1;
                launch_check_next = 1'b1;
                word_next         = word - 4'd1;
                if (word == 4'd0) begin
                    drain_count_next = 2'd0;
                    state_next       = DRAIN;
                end
            end

            // code search
            DRAIN: begin
                drain_count_next = drain_count + 2'd1;
                if (drain_count == DRAIN_LAST) begin
                    if (!failed || code == LONGEST_CODE) begin
                        pass_next  = !failed;
                        done_next  = 1'b1;
                        state_next = DONE;
                        if (!failed && code != LONGEST_CODE)
                            code_next = code + 2'd1;
                    end else begin
                        code_next  = code + 2'd1;
                        state_next = START;
                    end
                end
            end

            DONE: begin
                done_next = 1'b1;
            end

            default: begin
                state_next = START;
            end
        endcase
    end

    // Every register but the DOUT capture flops holds once calibration is
    // done, so in user mode only the port multiplexer and those flops switch.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= START;
            word         <= 4'd0;
            code         <= 2'd0;
            drain_count  <= 2'd0;
            failed       <= 1'b0;
            done         <= 1'b0;
            pass         <= 1'b0;
            launch_en    <= 1'b0;
            launch_we    <= 1'b0;
            launch_addr  <= 4'd0;
            launch_data  <= 1'b0;
            launch_check <= 1'b0;
        end else if (!done) begin
            state        <= state_next;
            word         <= word_next;
            code         <= code_next;
            drain_count  <= drain_count_next;
            failed       <= failed_next;
            done         <= done_next;
            pass         <= pass_next;
            launch_en    <= launch_en_next;
            launch_we    <= launch_we_next;
            launch_addr  <= launch_addr_next;
            launch_data  <= launch_data_next;
            launch_check <= launch_check_next;
        end
    end

    // ------------------------------------------------------------------------
    // Read capture and compare, on the rising edge
    // ------------------------------------------------------------------------

    // DOUT arrives up to 4.0 ns after the edge, so it goes straight into
    // flip-flops and the compare is made one cycle later. The capture flops
    // load on every edge, also in user mode, because a hold would put a
    // multiplexer in front of them and the library has no enable flop.
    logic        check_sampled,  check_captured;
    logic        expect_sampled, expect_captured;
    logic [15:0] dout_captured;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            dout_captured <= 16'd0;
        else
            dout_captured <= core_dout;
    end

    // An unknown captured bit counts as a mismatch in simulation, so the case
    // inequality is used. Synthesis treats it as a plain inequality.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            check_sampled   <= 1'b0;
            expect_sampled  <= 1'b0;
            check_captured  <= 1'b0;
            expect_captured <= 1'b0;
            mismatch        <= 1'b0;
        end else if (!done) begin
            check_sampled   <= launch_check;
            expect_sampled  <= launch_data;
            check_captured  <= check_sampled;
            expect_captured <= expect_sampled;
            mismatch        <= check_captured && (dout_captured !== {16{expect_captured}});
        end
    end

    // ------------------------------------------------------------------------
    // Port multiplexer
    // ------------------------------------------------------------------------

    assign core_en   = done ? user_en   : launch_en;
    assign core_we   = done ? user_we   : launch_we;
    assign core_addr = done ? user_addr : launch_addr;
    assign core_din  = done ? user_din  : {16{launch_data}};
    assign core_code = code;

    assign cal_done  = done;
    assign cal_pass  = pass;
    assign cal_code  = code;

endmodule
