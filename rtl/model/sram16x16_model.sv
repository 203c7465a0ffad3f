// ----------------------------------------------------------------------------
// sram16x16_model.sv    real-number model of the sram16x16 core
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module sram16x16_model (
    input  logic        clk,
    input  logic        rst,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [1:0]  code,
    output logic [15:0] dout
);

    import model_random::*;

    localparam int COLUMNS = 16;
    localparam int REPLICA = COLUMNS;

    // ------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------

    model_params params ();

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: +params=PATH not given");
        params.load(path);
    end

    // ------------------------------------------------------------------------
    // Input check
    // ------------------------------------------------------------------------

    // The model has no meaning for unknown controls, so it stops rather than
    // guess. Reduction XOR stands in for $isunknown, which Icarus gets wrong
    // on a concatenation.
    always @(posedge clk) begin
        if (rst !== 1'b1) begin
            if (rst !== 1'b0 || en === 1'bx || en === 1'bz)
                $fatal(1, "model: unknown RST or EN at %0t ps", $time);
            if (en === 1'b1 && (^{we, addr, code}) === 1'bx)
                $fatal(1, "model: unknown WE, ADDR or CODE on an access at %0t ps", $time);
        end
    end

    // ------------------------------------------------------------------------
    // Timing path
    // ------------------------------------------------------------------------

    real  replica_ps = 0.0;
    real  window_ps;
    logic dwl, rdet, tap, sae;

    model_timing timing (
        .clk             (clk),
        .rst             (rst),
        .en              (en),
        .we              (we),
        .code            (code),
        .t_clk_dwl_ps    (params.t_clk_dwl_ps),
        .t_dwl_rdet_ps   (params.t_dwl_rdet_ps),
        .t_rdet_tap_ps_0 (params.t_rdet_tap_ps_0),
        .t_rdet_tap_ps_1 (params.t_rdet_tap_ps_1),
        .t_rdet_tap_ps_2 (params.t_rdet_tap_ps_2),
        .t_rdet_tap_ps_3 (params.t_rdet_tap_ps_3),
        .t_tap_sae_ps    (params.t_tap_sae_ps),
        .t_clk_wl_ps     (params.t_clk_wl_ps),
        .t_dead_ps       (params.t_dead_ps),
        .replica_ps      (replica_ps),
        .dwl             (dwl),
        .rdet            (rdet),
        .tap             (tap),
        .sae             (sae),
        .window_ps       (window_ps)
    );

    // ------------------------------------------------------------------------
    // Bit columns
    // ------------------------------------------------------------------------

    int unsigned draw_seed    = 0;
    bit          draw_nominal = 1'b1;
    event        redraw;

    int          override_column;
    int          override_row;
    real         override_offset_mv;
    real         override_current_rel;
    real         override_flip_ps;
    event        offset_request;
    event        cell_request;

    for (genvar j = 0; j < COLUMNS; j++) begin : column
        model_column bit_column (
            .clk             (clk),
            .rst             (rst),
            .en              (en),
            .we              (we),
            .addr            (addr),
            .din             (din[j]),
            .sae             (sae),
            .window_ps       (window_ps),
            .slew_mv_ps      (params.slew_mv_ps),
            .offset_mean_mv  (params.offset_mean_mv),
            .offset_sigma_mv (params.offset_sigma_mv),
            .cell_sigma_rel  (params.cell_sigma_rel),
            .flip_mean_ps    (params.flip_mean_ps),
            .flip_sigma_ps   (params.flip_sigma_ps),
            .write_window_ps (params.write_window_ps),
            .noise_mv        (params.noise_mv),
            .q               (dout[j])
        );

        always @(redraw)
            bit_column.draw(draw_seed, j, draw_nominal);

        always @(offset_request)
            if (override_column == j)
                bit_column.set_offset(override_offset_mv);

        always @(cell_request)
            if (override_column == j)
                bit_column.set_cell(override_row, override_current_rel, override_flip_ps);
    end

    // ------------------------------------------------------------------------
    // Draws
    // ------------------------------------------------------------------------

    // The #0 lets every column act on the request before the task returns, so
    // an override made right after a draw is kept. The override tasks below
    // hand over the same way.
    task automatic draw_macro(input int unsigned seed, input bit nominal);
        integer      state;
        real         z;
        wait (params.loaded);
        state = stream(seed, REPLICA, 0);
        gauss(state, z);
        replica_ps   = nominal ? 0.0 : params.replica_sigma_ps * z;
        draw_seed    = seed;
        draw_nominal = nominal;
        -> redraw;
        #0;
    endtask

    task automatic draw(input int unsigned seed);
        draw_macro(seed, 1'b0);
    endtask

    task automatic draw_zero();
        draw_macro(0, 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // Overrides of one column or cell
    // ------------------------------------------------------------------------

    task automatic set_offset(input int column, input real offset_mv);
        if (column < 0 || column >= COLUMNS)
            $fatal(1, "model: no column %0d", column);
        override_column    = column;
        override_offset_mv = offset_mv;
        -> offset_request;
        #0;
    endtask

    task automatic set_cell(input int column, input int row, input real current_rel, input real flip_ps);
        if (column < 0 || column >= COLUMNS || row < 0 || row > 15)
            $fatal(1, "model: no cell at column %0d row %0d", column, row);
        override_column      = column;
        override_row         = row;
        override_current_rel = current_rel;
        override_flip_ps     = flip_ps;
        -> cell_request;
        #0;
    endtask

    // nominal far-cell differential at a code, with no replica draw
    function automatic real differential_mv(input logic [1:0] select);
        real window;
        window = timing.sense_window_ps(select, 0.0);
        return params.slew_mv_ps * ((window > 0.0) ? window : 0.0);
    endfunction

endmodule
