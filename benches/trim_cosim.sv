// ----------------------------------------------------------------
// benches/trim_cosim.sv  trim register with vector ports for d_cosim
// ----------------------------------------------------------------
// ngspice's Icarus shim steps in units of the top module's timescale,
// which defaults to 1 s, so the register would never run without it.
`timescale 1ns / 1ps

// The shim maps the instance's nodes onto one input and one output
// vector, first node to the highest bit.
module trim_cosim (
    input  logic [6:0] pins,
    output logic [3:0] trim
);

    trim_reg register (
        .clk   (pins[6]),
        .rst_n (pins[5]),
        .write (pins[4]),
        .code  (pins[3:0]),
        .trim  (trim)
    );

endmodule
