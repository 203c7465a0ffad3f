// ----------------------------------------------------------------------------
// controller_bench.sv    batt_controller against the model, fixed cases
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module controller_bench;

    localparam int CYCLE_LIMIT = 400;
    localparam int COLUMNS     = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;

    logic        user_en = 1'b0;
    logic        user_we = 1'b0;
    logic [3:0]  user_addr = 4'd0;
    logic [15:0] user_din = 16'd0;

    logic [15:0] core_dout;
    logic        core_rst, core_en, core_we;
    logic [3:0]  core_addr;
    logic [15:0] core_din;
    logic [1:0]  core_code;

    logic        cal_done, cal_pass;
    logic [1:0]  cal_code;

    // 200 MHz
    always begin
        #2.5 clk = 1'b1;
        #2.5 clk = 1'b0;
    end

    batt_controller controller (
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

    sram16x16_model core (
        .clk  (clk),
        .rst  (core_rst),
        .en   (core_en),
        .we   (core_we),
        .addr (core_addr),
        .din  (core_din),
        .code (core_code),
        .dout (core_dout)
    );

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    localparam logic [15:0] USER_PATTERN = 16'ha5a5;

    // A march opens with the write of 0 to word 0.
    int marches = 0;
    int leaks   = 0;

    always @(posedge clk) begin
        if (core_rst === 1'b0 && cal_done !== 1'b1 && core_en === 1'b1) begin
            if (core_we === 1'b1 && core_addr == 4'd0 && core_din == 16'h0000)
                marches++;
            if (core_we === 1'b1 && core_din == USER_PATTERN)
                leaks++;
        end
    end

    // A read launched on a falling edge is taken by the core on the next
    // rising edge and checked on the rising edge after that.
    logic        launch_check = 1'b0;
    logic [15:0] launch_word  = 16'd0;
    logic        due_check    = 1'b0;
    logic [15:0] due_word     = 16'd0;
    int          read_failures = 0;

    always @(posedge clk) begin
        if (due_check && core_dout !== due_word)
            read_failures++;
        due_check <= launch_check;
        due_word  <= launch_word;
    end

    // ------------------------------------------------------------------------
    // User port
    // ------------------------------------------------------------------------

    task automatic access(input logic write, input int word, input logic [15:0] data);
        @(negedge clk);
        user_en      <= 1'b1;
        user_we      <= write;
        user_addr    <= word[3:0];
        user_din     <= data;
        launch_check <= !write;
        launch_word  <= data;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            user_en      <= 1'b0;
            user_we      <= 1'b0;
            launch_check <= 1'b0;
        end
    endtask

    // write 0 ascending, read 0 and write 1 ascending, read 1 descending
    task automatic user_march;
        for (int word = 0; word < 16; word++)
            access(1'b1, word, 16'h0000);
        for (int word = 0; word < 16; word++) begin
            access(1'b0, word, 16'h0000);
            access(1'b1, word, 16'hffff);
        end
        for (int word = 15; word >= 0; word--)
            access(1'b0, word, 16'hffff);
        idle(3);
    endtask

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------

    real dv [4];
    int  cases    = 0;
    int  failures = 0;
    int  errors;
    string detail;

    task automatic error(input string text);
        errors++;
        detail = {detail, "; ", text};
    endtask

    // nominal macro with every column offset at 0 mV
    task automatic base_macro;
        core.draw_zero();
        for (int column = 0; column < COLUMNS; column++)
            core.set_offset(column, 0.0);
    endtask

    task automatic calibrate(output bit finished);
        int cycles;
        marches = 0;
        leaks   = 0;
        idle(1);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        @(posedge clk);
        #1.0 rst_n = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        finished = (cal_done === 1'b1);
    endtask

    task automatic check_result(input bit finished, input int expect_code, input bit expect_pass,
                                input int expect_marches);
        if (!finished) begin
            error($sformatf("no CAL_DONE in %0d cycles", CYCLE_LIMIT));
            return;
        end
        if (cal_pass !== expect_pass)
            error($sformatf("CAL_PASS %b, expected %b", cal_pass, expect_pass));
        if (cal_code !== expect_code[1:0])
            error($sformatf("CAL_CODE %0d, expected %0d", cal_code, expect_code));
        if (marches != expect_marches)
            error($sformatf("%0d marches, expected %0d", marches, expect_marches));
        if (core_code !== cal_code)
            error("core code differs from CAL_CODE");

        // user march at the chosen code
        if (expect_pass && cal_pass === 1'b1) begin
            read_failures = 0;
            user_march();
            if (read_failures != 0)
                error($sformatf("%0d wrong reads in the user march", read_failures));
        end
    endtask

    task automatic finish_case(input string name);
        cases++;
        if (errors == 0) begin
            $display("case %-30s passed  code %0d pass %0d marches %0d", name, cal_code, cal_pass, marches);
        end else begin
            failures++;
            $display("case %-30s FAILED  code %0d pass %0d marches %0d%s", name, cal_code, cal_pass,
                     marches, detail);
        end
    endtask

    task automatic start_case;
        errors = 0;
        detail = "";
        base_macro();
    endtask

    task automatic run_case(input string name, input int expect_code, input bit expect_pass,
                            input int expect_marches);
        bit finished;
        calibrate(finished);
        check_result(finished, expect_code, expect_pass, expect_marches);
        finish_case(name);
    endtask

    // User traffic during calibration must never reach the core. Afterwards
    // every word must read back as the march left it.
    task automatic run_user_case(input string name, input int expect_code, input int expect_marches);
        bit finished;
        fork
            calibrate(finished);
            // CAL_DONE rises on a falling edge, so the traffic looks just
            // after each one and stops on the edge where it rose.
            begin
                @(posedge rst_n);
                for (int i = 0; ; i++) begin
                    @(negedge clk);
                    #0.1;
                    if (cal_done === 1'b1)
                        break;
                    user_en   <= 1'b1;
                    user_we   <= (i % 3 != 0);
                    user_addr <= 4'd7;
                    user_din  <= USER_PATTERN;
                end
                user_en <= 1'b0;
                user_we <= 1'b0;
            end
        join
        if (leaks != 0)
            error($sformatf("%0d user writes reached the core before CAL_DONE", leaks));
        if (finished) begin
            read_failures = 0;
            for (int word = 0; word < 16; word++)
                access(1'b0, word, 16'hffff);
            idle(3);
            if (read_failures != 0)
                error($sformatf("%0d words changed by user traffic", read_failures));
        end
        check_result(finished, expect_code, 1'b1, expect_marches);
        finish_case(name);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    function automatic real between(input int low, input int high);
        return 0.5 * (dv[low] + dv[high]);
    endfunction

    initial begin
        real half, factor;

        #0.1 rst_n = 1'b0;
        wait (core.params.loaded);

        // The offsets follow the model's own ladder, so the cases hold when
        // the block figures move.
        for (int select = 0; select < 4; select++)
            dv[select] = core.differential_mv(select);
        $display("ladder %.2f %.2f %.2f %.2f mV", dv[0], dv[1], dv[2], dv[3]);
        if (!(dv[0] > 0.0 && dv[1] > dv[0] && dv[2] > dv[1] && dv[3] > dv[2]))
            $fatal(1, "controller_bench: the model's ladder is not increasing from above 0 mV");
        half = 0.5 * dv[0];

        // name                                     code pass marches
        start_case();
        run_case("first pass at code 0",              1,   1,   1);

        start_case();
        for (int column = 0; column < COLUMNS; column++)
            core.set_offset(column, 0.6 * dv[0] * ((column % 3) - 1));
        core.set_offset(5, between(0, 1));
        run_case("spread offsets, code 2",            2,   1,   2);

        start_case();
        core.set_offset(12, -between(0, 1));
        run_case("negative offset, code 2",           2,   1,   2);

        start_case();
        core.set_offset(7, between(2, 3));
        run_case("one column forces code 3",          3,   1,   4);

        start_case();
        core.set_offset(0, between(1, 2));
        run_case("first pass at 2, guard capped",     3,   1,   3);

        start_case();
        core.set_offset(15, dv[3] + (dv[3] - dv[2]));
        run_case("no passing code",                   3,   0,   4);

        // A weak cell in word 0 whose column leans to 1 fails only its read
        // of 0, the first read of the march, here at codes 0 and 1.
        start_case();
        factor = half / between(1, 2);
        core.set_offset(3, -half);
        core.set_cell(3, 0, factor - 1.0, core.params.flip_mean_ps);
        run_case("cell fails first read",             3,   1,   3);

        // Leaning to 0, the same cell fails only its read of 1, the last
        // read of the march, here at code 0.
        start_case();
        factor = half / between(0, 1);
        core.set_offset(10, half);
        core.set_cell(10, 0, factor - 1.0, core.params.flip_mean_ps);
        run_case("cell fails last read",              2,   1,   2);

        start_case();
        core.set_cell(6, 9, 0.0, core.params.write_window_ps + 100.0);
        run_case("cell cannot be written",            3,   0,   4);

        start_case();
        core.set_offset(5, between(0, 1));
        run_user_case("user access before CAL_DONE",  2,        2);

        $display("summary cases %0d failures %0d", cases, failures);
        $finish(0);
    end

endmodule
