// ----------------------------------------------------------------------------
// tb_batt_controller.sv    self-checking testbench of batt_controller
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_batt_controller;

    localparam int MARCH_STEPS = 64;
    localparam int CYCLE_LIMIT = 800;
    localparam int FIRST_DONE  = 71;   // falling edges to CAL_DONE when code 0 passes
    localparam int MARCH_EDGES = 69;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;

    logic        user_en = 1'b0;
    logic        user_we = 1'b0;
    logic [3:0]  user_addr = 4'd0;
    logic [15:0] user_din = 16'd0;

    logic [15:0] core_dout = 16'd0;
    logic        core_rst;
    logic        core_en, core_we;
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

    // 200 MHz, high phase first
    always begin
        #2.5 clk = 1'b1;
        #2.5 clk = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Case settings and error count
    // ------------------------------------------------------------------------

    int  threshold;
    int  fault_word;
    int  fault_bit;
    int  fault_level;     // 0 or 1 corrupts only reads of that stored level, 2 both
    int  unknown_from = 4;  // from this code on the faulty bit reads unknown
    bit  monitor_on;
    int  case_errors;
    int  passed;
    int  failed;

    task automatic report_error(input string text);
        case_errors++;
        if (case_errors <= 5)
            $display("    error at %0.2f ns: %s", $realtime, text);
    endtask

    // ------------------------------------------------------------------------
    // Behavioural memory
    // ------------------------------------------------------------------------

    // Sampled on the rising edge like the core. A read drives DOUT unknown
    // from 1.0 ns and valid from 3.9 ns, so a capture on any other edge fails.
    logic [15:0] memory [16];

    always @(posedge clk) begin
        logic [15:0] word;
        if (core_en === 1'b1 && core_we === 1'b1) begin
            memory[core_addr] <= core_din;
        end else if (core_en === 1'b1 && core_we === 1'b0) begin
            word = memory[core_addr];
            if (core_addr == fault_word
                    && (fault_level == 2 || word[fault_bit] == fault_level[0])) begin
                if (core_code >= unknown_from)
                    word[fault_bit] = 1'bx;
                else if (core_code < threshold)
                    word[fault_bit] = ~word[fault_bit];
            end
            core_dout <= #1.0 16'hxxxx;
            core_dout <= #3.9 word;
        end
    end

    // ------------------------------------------------------------------------
    // March order and code sequence monitor
    // ------------------------------------------------------------------------

    int          step;
    int          marches;
    logic [1:0]  march_code;

    always @(posedge clk) begin
        logic        expect_we;
        logic [3:0]  expect_addr;
        logic [15:0] expect_din;
        if (monitor_on) begin
            // $isunknown of a concatenation is wrong in Icarus, so reduce it
            if ((^{core_rst, core_en, core_we, core_addr, core_din, core_code,
                   cal_done, cal_pass, cal_code}) === 1'bx)
                report_error("unknown controller output");

            if (core_rst === 1'b1 && core_en !== 1'b0)
                report_error("core enabled while its reset is asserted");

            if (rst_n && !cal_done && core_en === 1'b1) begin
                if (step == 0) begin
                    marches++;
                    march_code = core_code;
                    if (core_code != marches - 1)
                        report_error($sformatf("march %0d runs at code %0d", marches, core_code));
                end else if (core_code != march_code) begin
                    report_error("code changed inside a march");
                end

                if (step < 16) begin
                    expect_we   = 1'b1;
                    expect_addr = step[3:0];
                    expect_din  = 16'h0000;
                end else if (step < 48) begin
                    expect_we   = step[0];
                    expect_addr = (step - 16) / 2;
                    expect_din  = 16'hffff;
                end else begin
                    expect_we   = 1'b0;
                    expect_addr = 63 - step;
                    expect_din  = core_din;
                end

                if (core_we !== expect_we || core_addr !== expect_addr
                        || (expect_we && core_din !== expect_din))
                    report_error($sformatf("march step %0d: got we=%b addr=%0d din=%h",
                                           step, core_we, core_addr, core_din));
                step = (step + 1) % MARCH_STEPS;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Falling edges from the release of RST_N
    // ------------------------------------------------------------------------

    // Edge 1 is the first falling edge after the release. The count is read
    // when CAL_DONE rises, and the core port is read on the next rising edge.
    int          edges;
    int          done_edge;
    bit          done_seen;
    logic [4:0]  first_access;

    always @(negedge clk)
        edges++;

    logic [15:0] memory_at_done [16];

    always @(posedge cal_done) begin
        done_edge      = edges;
        for (int w = 0; w < 16; w++)
            memory_at_done[w] = memory[w];
    end

    always @(posedge clk) begin
        if (cal_done === 1'b1 && !done_seen) begin
            done_seen    = 1'b1;
            first_access = {core_en, core_addr};
        end
    end

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------

    task automatic start_calibration;
        monitor_on = 1'b0;
        rst_n      = 1'b0;
        step       = 0;
        marches    = 0;
        for (int w = 0; w < 16; w++)
            memory[w] = 16'h5a5a ^ w;
        repeat (3) @(negedge clk);
        if (core_rst !== 1'b1)
            report_error("core_rst not asserted in reset");
        monitor_on = 1'b1;

        // release 20 ps before a falling edge
        @(posedge clk);
        #2.48 rst_n = 1'b1;
        edges     = 0;
        done_edge = 0;
        done_seen = 1'b0;

        // core reset held for two launch edges by the synchronizer
        @(negedge clk);
        #0.1;
        if (core_rst !== 1'b1)
            report_error("core_rst released on the first falling edge");
        @(negedge clk);
        #0.1;
        if (core_rst !== 1'b0)
            report_error("core_rst not released on the second falling edge");
    endtask

    task automatic wait_calibration(output bit finished);
        int cycles;
        cycles = 0;
        while (!cal_done && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        finished = cal_done;
    endtask

    task automatic reset_and_calibrate(output bit finished);
        start_calibration();
        wait_calibration(finished);
    endtask

    task automatic finish_case(input string name, input string detail);
        monitor_on = 1'b0;
        if (case_errors == 0) begin
            passed++;
            $display("PASS  %-28s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-28s %s (%0d errors)", name, detail, case_errors);
        end
    endtask

    task automatic run_code_case(input string name, input int case_threshold,
                                 input int word, input int bit_index, input int level,
                                 input int expect_code, input bit expect_pass);
        bit finished;
        int expect_marches;
        threshold   = case_threshold;
        fault_word  = word;
        fault_bit   = bit_index;
        fault_level = level;
        case_errors = 0;
        expect_marches = 4;
        for (int c = 3; c >= 0; c--)
            if (c >= case_threshold && c < unknown_from)
                expect_marches = c + 1;

        reset_and_calibrate(finished);
        if (!finished)
            report_error("calibration did not finish");
        if (cal_pass !== expect_pass)
            report_error($sformatf("cal_pass %b, expected %b", cal_pass, expect_pass));
        if (cal_code !== expect_code[1:0])
            report_error($sformatf("cal_code %0d, expected %0d", cal_code, expect_code));
        if (core_code !== cal_code)
            report_error("core code differs from cal_code");
        if (marches != expect_marches)
            report_error($sformatf("%0d marches, expected %0d", marches, expect_marches));
        if (step != 0)
            report_error($sformatf("last march stopped at step %0d", step));
        if (done_edge != FIRST_DONE + MARCH_EDGES * (expect_marches - 1))
            report_error($sformatf("CAL_DONE rose on falling edge %0d", done_edge));

        finish_case(name, $sformatf("code %0d pass %b after %0d marches, done on edge %0d",
                                    cal_code, cal_pass, marches, done_edge));
    endtask

    // The user port writes a pattern that the march never uses during
    // calibration, and is checked against the core port afterwards.
    task automatic run_user_case(input string name);
        bit          finished;
        logic [95:0] held;
        threshold   = 1;
        fault_word  = 6;
        fault_bit   = 4;
        fault_level = 2;
        case_errors = 0;

        // The traffic waits for the reset, because CAL_DONE of the previous
        // case would otherwise end its loop at once.
        fork
            reset_and_calibrate(finished);
            begin
                wait (cal_done === 1'b0);
                for (int i = 0; !cal_done; i++) begin
                    @(negedge clk);
                    user_en   <= 1'b1;
                    user_we   <= (i % 3 != 0);
                    user_addr <= 4'd7;
                    user_din  <= 16'ha5a5;
                end
            end
        join

        if (!finished || cal_code !== 2'd2 || cal_pass !== 1'b1)
            report_error("calibration result wrong with an active user port");
        if (first_access !== {1'b1, 4'd7})
            report_error("user access launched on the CAL_DONE edge did not reach the core");
        for (int w = 0; w < 16; w++)
            if (memory_at_done[w] !== 16'hffff)
                report_error($sformatf("word %0d holds %h at CAL_DONE", w, memory_at_done[w]));

        held = {dut.state, dut.word, dut.code, dut.drain_count, dut.failed, dut.pass,
                dut.launch_en, dut.launch_we, dut.launch_addr, dut.launch_data,
                dut.launch_check, dut.check_sampled, dut.check_captured,
                dut.expect_sampled, dut.expect_captured, dut.mismatch};

        // user traffic after calibration, which the DOUT capture flops follow
        for (int i = 0; i < 12; i++) begin
            @(negedge clk);
            user_en   <= 1'b1;
            user_we   <= (i % 2 == 0);
            user_addr <= 4'd7 + i[3:0];
            user_din  <= 16'hbeef ^ (16'h1357 * i[15:0]);
            #0.5;
            if ({core_en, core_we, core_addr, core_din} !== {user_en, user_we, user_addr, user_din})
                report_error("core port does not follow the user port");
            if (core_code !== 2'd2 || cal_done !== 1'b1 || core_rst !== 1'b0)
                report_error("code, cal_done or core_rst moved in user mode");
            if (held !== {dut.state, dut.word, dut.code, dut.drain_count, dut.failed, dut.pass,
                          dut.launch_en, dut.launch_we, dut.launch_addr, dut.launch_data,
                          dut.launch_check, dut.check_sampled, dut.check_captured,
                          dut.expect_sampled, dut.expect_captured, dut.mismatch})
                report_error("controller register changed in user mode");
        end

        // write then read back through the multiplexer
        @(negedge clk);
        user_en <= 1'b1; user_we <= 1'b1; user_addr <= 4'd3; user_din <= 16'h3c96;
        @(negedge clk);
        user_we <= 1'b0;
        @(negedge clk);
        user_en <= 1'b0;
        @(posedge clk);
        if (core_dout !== 16'h3c96)
            report_error($sformatf("user read returned %h", core_dout));
        @(negedge clk);

        finish_case(name, "user port ignored, then passed through");
    endtask

    // The faulty bit reads unknown from code first_unknown on, and flips
    // below the threshold.
    task automatic run_unknown_case(input string name, input int case_threshold,
                                    input int first_unknown, input int word,
                                    input int bit_index, input int level);
        unknown_from = first_unknown;
        run_code_case(name, case_threshold, word, bit_index, level, 3, 1'b0);
        unknown_from = 4;
    endtask

    // Reset asserted in the middle of a march must restart at code 0.
    task automatic run_reset_case(input string name);
        bit finished;
        threshold   = 2;
        fault_word  = 11;
        fault_bit   = 9;
        fault_level = 2;
        case_errors = 0;

        start_calibration();
        repeat (100) @(negedge clk);
        #1.3 rst_n = 1'b0;
        #0.1;
        if ({core_en, cal_done, cal_pass, core_code} !== 5'b0)
            report_error("outputs not cleared by asynchronous reset");
        if (core_rst !== 1'b1)
            report_error("core_rst not asserted by asynchronous reset");

        reset_and_calibrate(finished);
        if (!finished || cal_code !== 2'd3 || cal_pass !== 1'b1 || marches != 3)
            report_error($sformatf("after reset: code %0d pass %b marches %0d",
                                   cal_code, cal_pass, marches));
        finish_case(name, "calibration restarts after reset");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        passed = 0;
        failed = 0;

        //            name                          threshold word bit level code pass
        run_code_case("threshold 0",                0,        5,   3,  2,    1,   1'b1);
        run_code_case("threshold 1",                1,        5,   3,  2,    2,   1'b1);
        run_code_case("threshold 2",                2,        5,   3,  2,    3,   1'b1);
        run_code_case("threshold 3, longest code",  3,        5,   3,  2,    3,   1'b1);
        run_code_case("no passing code",            4,        5,   3,  2,    3,   1'b0);
        run_code_case("cell fails first read",      2,        0,   0,  0,    3,   1'b1);
        run_code_case("cell fails last read",       1,        0,   15, 1,    2,   1'b1);
        run_code_case("cell fails read 1 mid word", 3,        9,   6,  1,    3,   1'b1);

        //               name                             threshold unknown word bit level
        run_unknown_case("unknown bit at every code",     0,        0,      5,   3,  2);
        run_unknown_case("unknown at code-3 last read",   3,        3,      0,   15, 1);

        run_user_case("user port");
        run_reset_case("reset during calibration");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "batt_controller testbench failed");
        $finish;
    end

endmodule
