// ----------------------------------------------------------------
// benches/logic_tb.sv  self-checking testbench of the trim register
// ----------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    localparam real        Period      = 20.0;
    localparam logic [3:0] TypicalCode = 4'd5;
    localparam int         Watchdog    = 100_000;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       write = 1'b0;
    logic [3:0] code  = 4'd0;
    logic [3:0] trim;

    int      failures        = 0;
    int      unknown_outputs = 0;
    bit      armed           = 1'b0;
    realtime last_rise       = -1.0;

    trim_reg dut (
        .clk   (clk),
        .rst_n (rst_n),
        .write (write),
        .code  (code),
        .trim  (trim)
    );

    always #(Period / 2) clk = ~clk;

    // ---- reset test ------------------------------------------------
    // Every change of the pins and every clock edge after the first
    // assertion of reset is inspected, so a glitch to x between edges
    // is counted too.
    always @(trim or posedge clk or negedge clk)
        if (armed && $isunknown(trim)) begin
            unknown_outputs++;
            $display("unknown output %b at %0t ps", trim, $time);
        end

    // ---- clock edge of every change --------------------------------
    // Out of reset the pins may move only in the time step of a rising
    // edge. The edge's time is taken in the active region, ahead of the
    // register's nonblocking update.
    always @(posedge clk)
        last_rise = $realtime;

    always @(trim)
        if (armed && rst_n === 1'b1 && $realtime != last_rise) begin
            failures++;
            $display("trim changed to %b away from a rising edge at %0t ps", trim, $time);
        end

    // ---- checks ----------------------------------------------------
    task automatic expect_code(input logic [3:0] wanted, input string where);
        if (trim !== wanted) begin
            failures++;
            $display("%s: trim = %b, expected %b at %0t ps", where, trim, wanted, $time);
        end
    endtask

    // inputs change on the falling edge, away from the sampling edge
    task automatic write_code(input logic [3:0] value);
        @(negedge clk);
        code  = value;
        write = 1'b1;
        @(negedge clk);
        write = 1'b0;
        code  = ~value;
    endtask

    // a 4 ns strobe centred on the edge of clk half a period on
    task automatic strobe_across(input bit rising, input logic [3:0] value);
        if (rising) @(negedge clk);
        else        @(posedge clk);
        #(Period / 2 - 2);
        code  = value;
        write = 1'b1;
        #4;
        write = 1'b0;
        code  = ~value;
    endtask

    // ---- stimulus --------------------------------------------------
    initial begin
        // reset with the clock running, before any write
        repeat (2) @(negedge clk);
        #(Period / 4);
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        expect_code(TypicalCode, "asynchronous reset");
        repeat (3) @(posedge clk);
        #1;
        expect_code(TypicalCode, "reset held");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        expect_code(TypicalCode, "after reset");

        // every code written and read back at the pins
        for (int value = 0; value < 16; value++) begin
            write_code(4'(value));
            #1;
            expect_code(4'(value), $sformatf("write of code %0d", value));

            // bus changes without the strobe must not reach the pins
            repeat (3) @(posedge clk);
            #1;
            expect_code(4'(value), $sformatf("hold of code %0d", value));
        end

        // a write around a falling edge alone must not be taken
        strobe_across(1'b0, 4'd6);
        @(posedge clk);
        #1;
        expect_code(4'd15, "write strobed across a falling edge");

        // a write around a rising edge alone must be taken
        strobe_across(1'b1, 4'd3);
        @(negedge clk);
        #1;
        expect_code(4'd3, "write strobed across a rising edge");
        @(posedge clk);
        #1;
        expect_code(4'd3, "hold after a write across a rising edge");

        // reset asserted between the edges of a write
        @(negedge clk);
        code  = 4'd12;
        write = 1'b1;
        #(Period / 4);
        rst_n = 1'b0;
        #1;
        expect_code(TypicalCode, "reset during a write");
        @(posedge clk);
        #1;
        expect_code(TypicalCode, "edge during reset and write");
        @(negedge clk);
        rst_n = 1'b1;
        write = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        expect_code(TypicalCode, "after reset during a write");

        // a write after that reset still lands
        write_code(4'd9);
        #1;
        expect_code(4'd9, "write after reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of logic_tb");
        $finish;
    end

    // a bench that hangs must not reach its figures
    initial begin
        repeat (Watchdog) @(posedge clk);
        $fatal(1, "logic_tb: no end after %0d cycles", Watchdog);
    end

endmodule
