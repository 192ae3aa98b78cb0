// =============================================================================
// ashmap_load.sv  The pins' load through the array's output admittance
// =============================================================================

`timescale 1ns / 1fs

// The benches' balun is a parallel tank (R_LOAD, and L and C resonant at the
// LO with a loaded Q of 20) across the pins. The array drives it as a current
// source with a differential output admittance G_OUT + j w C_OUT, so part of
// its current stays in the array's own output and never reaches the pins.
// With the loop current i = i_array/2 and the tank voltage v:
//
//     (C + C_OUT) dv/dt = i - (G_OUT + 1/R_LOAD) v - i_L,     L di_L/dt = v
//     i_pin = i_array - 2 (C_OUT dv/dt + G_OUT v)
//
// At the LO the pins lose a share of about G_OUT R + (w C_OUT R)^2/2; off the
// LO the tank's phase turns the array's capacitance into a gain or a loss.
// R_LOAD = 0 leaves the pins at the array's current. The state starts at the
// first update as the static one (v = 0, the inductor carrying i), and each
// update integrates from the one before in steps of at most 2 ps.
module ashmap_load #(
    parameter real R_LOAD = 0.0,
    parameter real G_OUT  = 0.0,
    parameter real C_OUT  = 0.0,
    parameter real TLO    = 2.304562
) (
    input  real  i_array,
    input  logic update,
    output real  i_pin
);

    localparam real Q  = 20.0;
    localparam real PI = 3.14159265358979;

    real omega, l_tank, c_tank;
    real v = 0.0, i_l = 0.0, last = 0.0;
    logic started = 1'b0;

    initial begin
        omega  = 2.0 * PI / (TLO * 1.0e-9);
        l_tank = R_LOAD / (Q * omega);
        c_tank = R_LOAD > 0.0 ? 1.0 / (omega * omega * l_tank) : 0.0;
    end

    always @(update) begin
        real i_loop, dt, v_old, step;
        integer count, k;
        i_loop = i_array / 2.0;
        if (R_LOAD <= 0.0) begin
            i_pin = i_array;
        end else if (!started) begin
            started = 1'b1;
            last    = $realtime;
            v       = 0.0;
            i_l     = i_loop;
            i_pin   = i_array;
        end else begin
            dt    = ($realtime - last) * 1.0e-9;
            last  = $realtime;
            v_old = v;
            count = dt > 2.0e-12 ? $rtoi(dt / 2.0e-12) + 1 : 1;
            step  = dt / count;
            for (k = 0; k < count; k++) begin
                v   = v + step * (i_loop - (G_OUT + 1.0 / R_LOAD) * v - i_l) / (c_tank + C_OUT);
                i_l = i_l + step * v / l_tank;
            end
            i_pin = dt > 0.0 ? i_array - 2.0 * (C_OUT * (v - v_old) / dt + G_OUT * v) : i_pin;
        end
    end

endmodule
