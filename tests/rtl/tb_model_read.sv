// ----------------------------------------------------------------------------
// tb_model_read.sv    read, write and DOUT timing of the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_model_read;

    logic        clk = 1'b0;
    logic        en = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic [1:0]  code = 2'd0;
    logic [15:0] dout;

    int      failures = 0;
    int      dout_events = 0;
    realtime edge_time, change_time;

    always begin
        #2.5 clk = 1'b1;
        #2.5 clk = 1'b0;
    end

    sram16x16_model core (
        .clk  (clk),
        .rst  (1'b0),
        .en   (en),
        .we   (we),
        .addr (addr),
        .din  (din),
        .code (code),
        .dout (dout)
    );

    always @(dout) begin
        dout_events++;
        change_time = $realtime;
    end

    always @(posedge clk)
        if (en)
            edge_time = $realtime;

    task automatic check(input bit condition, input string text);
        if (!condition) begin
            failures++;
            $display("FAIL %s", text);
        end
    endtask

    task automatic access(input logic write, input int word, input logic [15:0] data);
        @(negedge clk);
        en   <= 1'b1;
        we   <= write;
        addr <= word[3:0];
        din  <= data;
        @(negedge clk);
        en   <= 1'b0;
        @(negedge clk);
    endtask

    initial begin
        real beyond;
        int  events;

        wait (core.params.loaded);
        core.draw_zero();
        for (int column = 0; column < 16; column++)
            core.set_offset(column, 0.0);
        beyond = core.differential_mv(3) + 10.0;

        // positive offset reads 0, negative reads 1
        core.set_offset(0, beyond);
        core.set_offset(1, -beyond);
        code = 2'd3;
        access(1'b1, 3, 16'hffff);
        access(1'b0, 3, 16'h0000);
        check(dout === 16'hfffe, $sformatf("stored 1s with column 0 at +%.1f mV read %h", beyond, dout));
        access(1'b1, 4, 16'h0000);
        access(1'b0, 4, 16'h0000);
        check(dout === 16'h0002, $sformatf("stored 0s with column 1 at -%.1f mV read %h", beyond, dout));

        // DOUT at t_sae after the edge
        core.set_offset(0, 0.0);
        core.set_offset(1, 0.0);
        code = 2'd2;
        access(1'b0, 3, 16'h0000);
        check(dout === 16'hffff, $sformatf("word 3 read %h", dout));
        check((change_time - edge_time) * 1000.0 > core.params.t_sae_ref_ps_2 - 0.5
              && (change_time - edge_time) * 1000.0 < core.params.t_sae_ref_ps_2 + 0.5,
              $sformatf("DOUT %.1f ps after the edge", (change_time - edge_time) * 1000.0));

        // DOUT holds through writes and idle cycles
        events = dout_events;
        access(1'b1, 5, 16'h0000);
        access(1'b1, 6, 16'h1234);
        repeat (3) @(negedge clk);
        check(dout_events == events, "DOUT moved on a write or an idle cycle");

        // a cell slower than the write window keeps its value
        core.set_cell(9, 5, 0.0, core.params.write_window_ps + 1.0);
        access(1'b1, 5, 16'hffff);
        access(1'b0, 5, 16'h0000);
        check(dout === 16'hfdff, $sformatf("word 5 with an unwritable bit 9 read %h", dout));

        // a margin of 3 mV, six noise sigmas, either way
        code = 2'd0;
        core.set_offset(12, core.differential_mv(0) - 3.0);
        access(1'b0, 5, 16'h0000);
        check(dout[12] === 1'b1, "code 0, offset 3 mV under the differential");
        core.set_cell(12, 5, -6.0 / core.differential_mv(0), core.params.flip_mean_ps);
        access(1'b0, 5, 16'h0000);
        check(dout[12] === 1'b0, "code 0, cell 6 mV weaker");

        $display("failures %0d", failures);
        $finish(0);
    end

endmodule
