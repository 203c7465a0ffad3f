// ----------------------------------------------------------------------------
// model_timing.sv    replica path and delay line of the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_timing (
    input  logic       clk,
    input  logic       rst,
    input  logic       en,
    input  logic       we,
    input  logic [1:0] code,

    input  real        t_clk_dwl_ps,
    input  real        t_dwl_rdet_ps,
    input  real        t_rdet_tap_ps_0,
    input  real        t_rdet_tap_ps_1,
    input  real        t_rdet_tap_ps_2,
    input  real        t_rdet_tap_ps_3,
    input  real        t_tap_sae_ps,
    input  real        t_clk_wl_ps,
    input  real        t_dead_ps,
    input  real        replica_ps,

    output logic       dwl,
    output logic       rdet,
    output logic       tap,
    output logic       sae,
    output real        window_ps
);

    // Only the rising edge of SAE is used. Its fall is placed well after it so
    // that waveforms show one pulse a read.
    localparam real SAE_WIDTH_PS = 300.0;

    logic [1:0] read_code;
    bit         busy = 1'b0;

    initial begin
        dwl       = 1'b0;
        rdet      = 1'b0;
        tap       = 1'b0;
        sae       = 1'b0;
        window_ps = 0.0;
    end

    function automatic real tap_delay_ps(input logic [1:0] select);
        case (select)
            2'd0:    return t_rdet_tap_ps_0;
            2'd1:    return t_rdet_tap_ps_1;
            2'd2:    return t_rdet_tap_ps_2;
            default: return t_rdet_tap_ps_3;
        endcase
    endfunction

    // t_sae(code), with the replica draw given
    function automatic real sae_delay_ps(input logic [1:0] select, input real replica);
        return t_clk_dwl_ps + t_dwl_rdet_ps + replica + tap_delay_ps(select) + t_tap_sae_ps;
    endfunction

    // far wordline 50% to SAE, less the bitline dead time
    function automatic real sense_window_ps(input logic [1:0] select, input real replica);
        return sae_delay_ps(select, replica) - t_clk_wl_ps - t_dead_ps;
    endfunction

    // ------------------------------------------------------------------------
    // Access launch
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        if (rst === 1'b0 && en === 1'b1) begin
            if (busy)
                $fatal(1, "model: access at %0t ps while a read is still in flight", $time);
            if (we === 1'b0) begin
                busy      = 1'b1;
                read_code = code;
                window_ps = sense_window_ps(code, replica_ps);
                dwl <= #(t_clk_dwl_ps) 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Replica bitline, delay line, SAE driver
    // ------------------------------------------------------------------------

    always @(posedge dwl)
        rdet <= #(t_dwl_rdet_ps + replica_ps) 1'b1;

    always @(posedge rdet)
        tap <= #(tap_delay_ps(read_code)) 1'b1;

    always @(posedge tap)
        sae <= #(t_tap_sae_ps) 1'b1;

    // SAE ends the access
    always @(posedge sae) begin
        dwl  <= 1'b0;
        rdet <= 1'b0;
        tap  <= 1'b0;
        busy = 1'b0;
        sae  <= #(SAE_WIDTH_PS) 1'b0;
    end

endmodule
