// ----------------------------------------------------------------------------
// macro_cosim_top.sv    controller and tester side by side for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// The Icarus shim of d_cosim passes at most 32 bits a port, so each vector is
// split into ports of 32 bits or fewer. The shim stacks ports in declaration
// order with the most significant bit first, which keeps the node lists in the
// d_cosim instance in the bit order of the whole vectors.
module macro_cosim_top (
    input  logic [18:0]  digital_in,
    output logic [54:23] digital_out_upper,
    output logic [22:0]  digital_out_lower
);

    logic [54:0] digital_out;

    assign {digital_out_upper, digital_out_lower} = digital_out;

    logic        clk, rst_n;
    logic [15:0] core_dout;
    logic        pin_cal_done;

    assign {clk, rst_n, core_dout, pin_cal_done} = digital_in;

    // ------------------------------------------------------------------------
    // Tester (bench)
    // ------------------------------------------------------------------------

    // The user pins stay in logic, since the controller is their only load.
    logic        user_en, user_we;
    logic [3:0]  user_addr;
    logic [15:0] user_din;
    logic        phase, finished;
    logic [7:0]  march_errors, hold_errors, reads_checked;

    macro_tester tester (
        .clk           (clk),
        .rst_n         (rst_n),
        .cal_done      (pin_cal_done),
        .dout          (core_dout),
        .en            (user_en),
        .we            (user_we),
        .addr          (user_addr),
        .din           (user_din),
        .phase         (phase),
        .finished      (finished),
        .march_errors  (march_errors),
        .hold_errors   (hold_errors),
        .reads_checked (reads_checked)
    );

    // ------------------------------------------------------------------------
    // Controller (product)
    // ------------------------------------------------------------------------

    logic        core_rst, core_en, core_we;
    logic [3:0]  core_addr;
    logic [15:0] core_din;
    logic [1:0]  core_code;
    logic        cal_done, cal_pass;
    logic [1:0]  cal_code;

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

    assign digital_out = {core_rst, core_en, core_we, core_addr, core_din, core_code,
                          cal_done, cal_pass, cal_code,
                          phase, finished, march_errors, hold_errors, reads_checked};

endmodule
