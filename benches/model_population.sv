// ----------------------------------------------------------------------------
// model_population.sv    seeded model macros through batt_controller
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_population;

    import model_random::*;

    localparam int CYCLE_LIMIT = 400;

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
    // Bitline history
    // ------------------------------------------------------------------------

    real  history_same     [4];
    real  history_opposite [4];
    event drawn;

    function automatic int history_index(input string name);
        for (int select = 0; select < 4; select++) begin
            if (name == $sformatf("history_same_mv_%0d", select))
                return select;
            if (name == $sformatf("history_opposite_mv_%0d", select))
                return 4 + select;
        end
        return -1;
    endfunction

    task automatic load_history(input string path);
        int    file, count, index, line_number;
        string line, name, extra;
        real   value;
        bit    seen [8];

        for (index = 0; index < 8; index++)
            seen[index] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_population: cannot open the history file '%s'", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "model_population: garbled line %0d of '%s': %s", line_number, path, line);
            index = history_index(name);
            if (index < 0)
                $fatal(1, "model_population: unknown name '%s' on line %0d of '%s'", name, line_number, path);
            if (seen[index])
                $fatal(1, "model_population: '%s' given twice in '%s'", name, path);
            if (value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "model_population: '%s' is not a finite number in '%s'", name, path);
            if (index < 4)
                history_same[index] = value;
            else
                history_opposite[index - 4] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < 8; index++)
            if (!seen[index])
                $fatal(1, "model_population: the history file '%s' lacks figure %0d", path, index);
    endtask

    // A read that follows a read starts from the pair that precharge left, so
    // the term of the last read's code is set as an offset before SAE. An idle
    // cycle or a write clears it, because the history deck measured reads only.
    for (genvar j = 0; j < 16; j++) begin : history
        real        base_mv   = 0.0;
        logic       last_read = 1'b0;
        logic       last_bit  = 1'b0;
        logic [1:0] last_code = 2'd0;

        always @(drawn)
            base_mv = core.column[j].bit_column.offset_mv;

        always @(posedge clk) begin : track
            logic now_bit;
            real  term;
            if (core_rst === 1'b0 && core_en === 1'b1 && core_we === 1'b0) begin
                now_bit = core.column[j].bit_column.stored[core_addr];
                term    = 0.0;
                if (last_read && (^{now_bit, last_bit}) !== 1'bx)
                    term = (now_bit == last_bit) ? history_same[last_code] : history_opposite[last_code];
                // the offset is taken from a margin whose sign follows the stored bit
                core.column[j].bit_column.set_offset((now_bit === 1'b1) ? base_mv - term : base_mv + term);
                last_read = (now_bit !== 1'bx);
                last_bit  = now_bit;
                last_code = core_code;
            end else begin
                last_read = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Nominal macro, driven directly
    // ------------------------------------------------------------------------

    logic        nominal_en   = 1'b0;
    logic [1:0]  nominal_code = 2'd0;
    logic [15:0] nominal_dout;

    sram16x16_model nominal (
        .clk  (clk),
        .rst  (1'b0),
        .en   (nominal_en),
        .we   (1'b0),
        .addr (4'd15),
        .din  (16'd0),
        .code (nominal_code),
        .dout (nominal_dout)
    );

    real sae_ps [4];

    task automatic measure_nominal;
        realtime edge_time;
        nominal.draw_zero();
        for (int select = 0; select < 4; select++) begin
            @(negedge clk);
            nominal_en   <= 1'b1;
            nominal_code <= select[1:0];
            @(posedge clk);
            edge_time = $realtime;
            fork
                begin
                    @(negedge clk);
                    nominal_en <= 1'b0;
                end
                begin
                    @(posedge nominal.sae);
                    sae_ps[select] = ($realtime - edge_time) * 1000.0;
                end
            join
        end
    endtask

    // ------------------------------------------------------------------------
    // Read check of the user march
    // ------------------------------------------------------------------------

    // A read launched on a falling edge is taken by the core on the next
    // rising edge and checked on the rising edge after that.
    logic launch_check = 1'b0, launch_one = 1'b0;
    logic due_check    = 1'b0, due_one    = 1'b0;
    int   read_failures = 0;
    int   reads = 0;

    always @(posedge clk) begin
        if (due_check) begin
            reads++;
            if (core_dout !== {16{due_one}})
                read_failures++;
        end
        due_check <= launch_check;
        due_one   <= launch_one;
    end

    task automatic access(input logic write, input int word, input logic data);
        @(negedge clk);
        user_en      <= 1'b1;
        user_we      <= write;
        user_addr    <= word[3:0];
        user_din     <= {16{data}};
        launch_check <= !write;
        launch_one   <= data;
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
            access(1'b1, word, 1'b0);
        for (int word = 0; word < 16; word++) begin
            access(1'b0, word, 1'b0);
            access(1'b1, word, 1'b1);
        end
        for (int word = 15; word >= 0; word--)
            access(1'b0, word, 1'b1);
        idle(3);
    endtask

    // ------------------------------------------------------------------------
    // Population
    // ------------------------------------------------------------------------

    int macros, seed;
    int uncalibrated = 0;
    int code_count [4];
    int nominal_cal_code;

    // -1 where the nominal macro does not calibrate
    task automatic calibrate_nominal;
        int cycles;
        core.draw_zero();
        -> drawn;
        #0;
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
        if (cal_done !== 1'b1 || (^{cal_pass, cal_code}) === 1'bx)
            $fatal(1, "model_population: the nominal macro did not finish calibration in %0d cycles", CYCLE_LIMIT);
        nominal_cal_code = cal_pass ? int'(cal_code) : -1;
    endtask

    initial begin
        int    cycles;
        string history_path;

        if (!$value$plusargs("history=%s", history_path))
            $fatal(1, "model_population: +history=PATH not given");
        load_history(history_path);
        if (!$value$plusargs("macros=%d", macros) || macros < 1)
            $fatal(1, "model_population: +macros=N (N at least 1) not given");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "model_population: +seed=N not given");
        for (int select = 0; select < 4; select++)
            code_count[select] = 0;

        // A falling RST_N, because a level set at time zero gives no edge
        #0.1 rst_n = 1'b0;

        measure_nominal();
        calibrate_nominal();

        for (int macro = 0; macro < macros; macro++) begin
            core.draw(stream(seed, macro, 3));
            -> drawn;
            #0;

            // reset, released mid high phase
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
            if (cal_done !== 1'b1)
                $fatal(1, "model_population: macro %0d did not finish calibration in %0d cycles",
                       macro, CYCLE_LIMIT);
            if ((^{cal_pass, cal_code}) === 1'bx)
                $fatal(1, "model_population: macro %0d reports an unknown result", macro);

            if (!cal_pass)
                uncalibrated++;
            code_count[cal_code]++;

            user_march();
        end

        if (reads != macros * 32)
            $fatal(1, "model_population: %0d reads checked, %0d due", reads, macros * 32);

        $display("macros = %0d", macros);
        $display("uncalibrated = %0d", uncalibrated);
        $display("read_failures = %0d", read_failures);
        for (int select = 0; select < 4; select++)
            $display("code_count_%0d = %0d", select, code_count[select]);
        for (int select = 0; select < 4; select++)
            $display("model_sae_ps_%0d = %.3f", select, sae_ps[select]);
        for (int select = 0; select < 4; select++)
            $display("model_dv_mv_%0d = %.3f", select, nominal.differential_mv(select[1:0]));
        $display("nominal_code = %0d", nominal_cal_code);
        $finish(0);
    end

endmodule
