// ----------------------------------------------------------------------------
// model_column.sv    one bit column of the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_column (
    input  logic       clk,
    input  logic       rst,
    input  logic       en,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic       din,
    input  logic       sae,

    input  real        window_ps,
    input  real        slew_mv_ps,
    input  real        offset_mean_mv,
    input  real        offset_sigma_mv,
    input  real        cell_sigma_rel,
    input  real        flip_mean_ps,
    input  real        flip_sigma_ps,
    input  real        write_window_ps,
    input  real        noise_mv,

    output logic       q
);

    import model_random::*;

    localparam int ROWS = 16;

    // ------------------------------------------------------------------------
    // Cells and draws
    // ------------------------------------------------------------------------

    logic        stored      [ROWS];
    real         current_rel [ROWS];
    real         flip_ps     [ROWS];
    real         offset_mv;
    integer      noise_state;

    logic [3:0]  read_row;

    initial begin
        q         = 1'bx;
        offset_mv = 0.0;
        for (int row = 0; row < ROWS; row++) begin
            stored[row]      = 1'bx;
            current_rel[row] = 0.0;
            flip_ps[row]     = 0.0;
        end
        noise_state = stream(0, 0, 0);
    end

    // With nominal set every draw is zero. Power-up contents and read noise
    // still come from the seed.
    task automatic draw(input int unsigned seed, input int unsigned index, input bit nominal);
        integer      state;
        real         z;

        state = stream(seed, index, 0);
        gauss(state, z);
        offset_mv = offset_mean_mv + (nominal ? 0.0 : offset_sigma_mv * z);
        for (int row = 0; row < ROWS; row++) begin
            gauss(state, z);
            current_rel[row] = nominal ? 0.0 : cell_sigma_rel * z;
            gauss(state, z);
            flip_ps[row] = flip_mean_ps + (nominal ? 0.0 : flip_sigma_ps * z);
        end

        state = stream(seed, index, 1);
        for (int row = 0; row < ROWS; row++) begin
            stored[row] = $random(state) & 1;
        end

        noise_state = stream(seed, index, 2);
    endtask

    task automatic set_offset(input real value_mv);
        offset_mv = value_mv;
    endtask

    task automatic set_cell(input int row, input real current, input real flip);
        current_rel[row] = current;
        flip_ps[row]     = flip;
    endtask

    // ------------------------------------------------------------------------
    // Write
    // ------------------------------------------------------------------------

    // A cell whose flip time is longer than the write window keeps its value.
    always @(posedge clk) begin
        if (rst === 1'b0 && en === 1'b1) begin
            if (we === 1'b1) begin
                if (flip_ps[addr] <= write_window_ps)
                    stored[addr] = din;
            end else begin
                read_row = addr;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read at SAE
    // ------------------------------------------------------------------------

    // Noise is drawn only where it can move the decision. Past 8 sigma the
    // draw is skipped, which saves most of the run time and changes no result
    // but one in about 1e15.
    always @(posedge sae) begin
        real sign, margin, noise;
        case (stored[read_row])
            1'b1:    sign = 1.0;
            1'b0:    sign = -1.0;
            default: sign = 0.0;
        endcase
        margin = sign * slew_mv_ps * (1.0 + current_rel[read_row])
                 * ((window_ps > 0.0) ? window_ps : 0.0) - offset_mv;
        noise = 0.0;
        if (margin < 8.0 * noise_mv && margin > -8.0 * noise_mv)
            gauss(noise_state, noise);
        if (sign == 0.0)
            q <= 1'bx;
        else
            q <= (margin + noise_mv * noise > 0.0);
    end

endmodule
