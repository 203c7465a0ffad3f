// ----------------------------------------------------------------------------
// model_random.sv    seeded Gaussian draws of the macro model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

package model_random;

    localparam real TWO_PI = 6.283185307179586;

    // splitmix64 finalizer
    function automatic logic [63:0] mix(input logic [63:0] value);
        logic [63:0] x;
        x = value + 64'h9e3779b97f4a7c15;
        x = (x ^ (x >> 30)) * 64'hbf58476d1ce4e5b9;
        x = (x ^ (x >> 27)) * 64'h94d049bb133111eb;
        return x ^ (x >> 31);
    endfunction

    // One stream a block and purpose, so that the draws of one column never
    // depend on how many draws another column has taken.
    function automatic integer stream(input int unsigned seed, input int unsigned block,
                                      input int unsigned purpose);
        logic [63:0] state;
        state = mix(mix(mix({32'd0, seed}) ^ {32'd0, block}) ^ {32'd0, purpose});
        return state[31:0];
    endfunction

    // uniform on (0, 1) from the standard's $random sequence
    task uniform(inout integer state, output real u);
        u = (real'($unsigned($random(state))) + 0.5) / 4294967296.0;
    endtask

    // Box-Muller, second value dropped
    task gauss(inout integer state, output real z);
        real u1, u2;
        uniform(state, u1);
        uniform(state, u2);
        z = $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
    endtask

endpackage
