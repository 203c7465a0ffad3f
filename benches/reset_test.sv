// ----------------------------------------------------------------------------
// reset_test.sv    unknown outputs of batt_controller after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// One controller and its reset sequence
// ----------------------------------------------------------------------------

// RST_N starts low at time zero when ASSERT_NS is 0, and high otherwise. A
// second assertion is made only when REASSERT_NS is above 0.
module reset_run #(
    parameter real ASSERT_NS    = 0.0,
    parameter real RELEASE_NS   = 15.0,
    parameter real REASSERT_NS  = 0.0,
    parameter real RERELEASE_NS = 0.0
) (
    input  logic clk,
    output int   unknowns,
    output int   samples,
    output int   releases,
    output bit   calibrated,
    output bit   finished
);

    localparam int CYCLE_LIMIT = 400;
    localparam int USER_CYCLES = 8;
    localparam int OUTPUT_BITS = 29;

    logic        rst_n;
    logic        user_en   = 1'b0;
    logic        user_we   = 1'b0;
    logic [3:0]  user_addr = 4'd0;
    logic [15:0] user_din  = 16'd0;

    // every read of ones fails, so calibration ends at code 3 without a pass
    logic [15:0] core_dout = 16'h0000;

    logic        core_rst, core_en, core_we;
    logic [3:0]  core_addr;
    logic [15:0] core_din;
    logic [1:0]  core_code;
    logic        cal_done, cal_pass;
    logic [1:0]  cal_code;

    batt_controller dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .user_en   (user_en),
        .user_we   (user_we),
        .user_addr (user_addr),
        .user_din  (user_din),
        .core_dout (core_dout),
        .core_rst  (core_rst),
        .core_en   (core_en),
        .core_we   (core_we),
        .core_addr (core_addr),
        .core_din  (core_din),
        .core_code (core_code),
        .cal_done  (cal_done),
        .cal_pass  (cal_pass),
        .cal_code  (cal_code)
    );

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------

    bit counting = 1'b0;

    // Each bit is compared on its own, because $isunknown of a concatenation
    // is wrong in Icarus.
    always @(clk) begin
        logic [OUTPUT_BITS-1:0] outputs;
        #0.1;
        if (counting) begin
            outputs = {core_rst, core_en, core_we, core_addr, core_din, core_code,
                       cal_done, cal_pass, cal_code};
            samples++;
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                    unknowns++;
        end
    end

    // ------------------------------------------------------------------------
    // User port
    // ------------------------------------------------------------------------

    int cycle = 0;

    always @(negedge clk) begin
        cycle++;
        user_en   <= cycle[0];
        user_we   <= cycle[1];
        user_addr <= cycle[5:2];
        user_din  <= 16'h1357 * cycle[15:0];
    end

    // ------------------------------------------------------------------------
    // Reset sequence
    // ------------------------------------------------------------------------

    task automatic wait_calibration;
        int cycles;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    initial begin
        unknowns   = 0;
        samples    = 0;
        releases   = 0;
        calibrated = 1'b0;
        finished   = 1'b0;

        rst_n = (ASSERT_NS == 0.0) ? 1'b0 : 1'b1;
        #(ASSERT_NS);
        rst_n    = 1'b0;
        counting = 1'b1;

        #(RELEASE_NS - ASSERT_NS);
        rst_n = 1'b1;
        releases++;

        if (REASSERT_NS > 0.0) begin
            #(REASSERT_NS - RELEASE_NS);
            rst_n = 1'b0;
            #(RERELEASE_NS - REASSERT_NS);
            rst_n = 1'b1;
            releases++;
        end

        wait_calibration();
        calibrated = (cal_done === 1'b1 && cal_pass === 1'b0 && cal_code === 2'd3);
        repeat (USER_CYCLES) @(negedge clk);
        finished = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// Release points
// ----------------------------------------------------------------------------

// The clock rises at 2.5 ns and falls at 5.0 ns in every 5 ns cycle, and the
// controller launches on the falling edge.
module reset_test;

    localparam int RUNS = 18;

    logic clk = 1'b0;

    always begin
        #2.5 clk = 1'b1;
        #2.5 clk = 1'b0;
    end

    int unknowns   [RUNS];
    int samples    [RUNS];
    int releases   [RUNS];
    bit calibrated [RUNS];
    bit finished   [RUNS];

    //                                assert  release  reassert  release
    // on the rising edge and mid high phase
    reset_run #(0.0,   12.50)     run00 (clk, unknowns[0],  samples[0],  releases[0],  calibrated[0],  finished[0]);
    reset_run #(0.0,   13.75)     run01 (clk, unknowns[1],  samples[1],  releases[1],  calibrated[1],  finished[1]);

    // within 50 ps ahead of a falling edge
    reset_run #(0.0,   14.95)     run02 (clk, unknowns[2],  samples[2],  releases[2],  calibrated[2],  finished[2]);
    reset_run #(0.0,   14.98)     run03 (clk, unknowns[3],  samples[3],  releases[3],  calibrated[3],  finished[3]);
    reset_run #(0.0,   14.999)    run04 (clk, unknowns[4],  samples[4],  releases[4],  calibrated[4],  finished[4]);

    // on and within 50 ps after a falling edge
    reset_run #(0.0,   15.00)     run05 (clk, unknowns[5],  samples[5],  releases[5],  calibrated[5],  finished[5]);
    reset_run #(0.0,   15.001)    run06 (clk, unknowns[6],  samples[6],  releases[6],  calibrated[6],  finished[6]);
    reset_run #(0.0,   15.02)     run07 (clk, unknowns[7],  samples[7],  releases[7],  calibrated[7],  finished[7]);
    reset_run #(0.0,   15.05)     run08 (clk, unknowns[8],  samples[8],  releases[8],  calibrated[8],  finished[8]);

    // mid low phase and just ahead of the rising edge
    reset_run #(0.0,   16.25)     run09 (clk, unknowns[9],  samples[9],  releases[9],  calibrated[9],  finished[9]);
    reset_run #(0.0,   17.48)     run10 (clk, unknowns[10], samples[10], releases[10], calibrated[10], finished[10]);

    // asserted some time after power-up, with RST_N high before it
    reset_run #(3.73,  20.00)     run11 (clk, unknowns[11], samples[11], releases[11], calibrated[11], finished[11]);
    reset_run #(7.50,  24.97)     run12 (clk, unknowns[12], samples[12], releases[12], calibrated[12], finished[12]);

    // asserted in the middle of calibration, at and near both edges
    reset_run #(0.0,   14.98, 500.00, 514.98) run13 (clk, unknowns[13], samples[13], releases[13], calibrated[13], finished[13]);
    reset_run #(0.0,   15.02, 504.98, 520.02) run14 (clk, unknowns[14], samples[14], releases[14], calibrated[14], finished[14]);
    reset_run #(0.0,   15.00, 752.50, 765.00) run15 (clk, unknowns[15], samples[15], releases[15], calibrated[15], finished[15]);
    reset_run #(0.0,   13.75, 1001.30, 1019.99) run16 (clk, unknowns[16], samples[16], releases[16], calibrated[16], finished[16]);

    // in user mode, a 60 ps pulse across a falling edge
    reset_run #(0.0,   14.98, 1494.97, 1495.03) run17 (clk, unknowns[17], samples[17], releases[17], calibrated[17], finished[17]);

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    initial begin
        int unknown_total, sample_total, release_total, failures;
        bit all_finished;

        all_finished = 1'b0;
        while (!all_finished) begin
            @(negedge clk);
            all_finished = 1'b1;
            for (int i = 0; i < RUNS; i++)
                all_finished &= finished[i];
        end

        unknown_total = 0;
        sample_total  = 0;
        release_total = 0;
        failures      = 0;
        for (int i = 0; i < RUNS; i++) begin
            if (calibrated[i])
                $display("run %0d: %0d unknown bits in %0d samples, %0d releases, calibration ended",
                         i, unknowns[i], samples[i], releases[i]);
            else
                $display("run %0d: %0d unknown bits in %0d samples, %0d releases, calibration did not end",
                         i, unknowns[i], samples[i], releases[i]);
            unknown_total += unknowns[i];
            sample_total  += samples[i];
            release_total += releases[i];
            failures      += !calibrated[i];
        end

        $display("unknown_outputs = %0d", unknown_total);
        $display("samples = %0d", sample_total);
        $display("releases = %0d", release_total);
        $display("failed_calibrations = %0d", failures);
        $display("reset test finished");
        $finish;
    end

endmodule
