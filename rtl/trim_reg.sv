// ----------------------------------------------------------------
// rtl/trim_reg.sv  trim code register for the multipliers
// ----------------------------------------------------------------
module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [3:0] code,
    output logic [3:0] trim
);

    localparam logic [3:0] TypicalCode = 4'd5;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim <= TypicalCode;
        else if (write)
            trim <= code;

endmodule
