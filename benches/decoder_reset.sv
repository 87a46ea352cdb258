// Reset test of the gain-code register in Icarus alone, through the co-simulation top, so
// that the register is unknown until the reset. An output that is X, Z or other than code
// 0's pattern after the release and before any LD edge counts as wrong.
`timescale 1ns/1ps

module decoder_reset;

    localparam int unsigned N_UNITS = 72;

    // code map, code 0: the bench's own copy, apart from the RTL's table
    localparam int unsigned CODE0_UNITS = 3;

    logic [3:0]  g;
    logic        ld, por_n, dvdd_ok;
    logic [7:0]  therm_hi;
    logic [31:0] therm_mid, therm_lo;
    wire  [N_UNITS-1:0] therm = {therm_hi, therm_mid, therm_lo};

    vga_decoder_cosim dut (
        .g(g), .ld(ld), .por_n(por_n), .dvdd_ok(dvdd_ok),
        .therm_hi(therm_hi), .therm_mid(therm_mid), .therm_lo(therm_lo)
    );

    int total = 0;

    function automatic int count_wrong(input logic [N_UNITS-1:0] value);
        int n = 0;
        for (int i = 0; i < N_UNITS; i++)
            if (value[i] !== logic'(i < CODE0_UNITS))
                n++;
        return n;
    endfunction

    // DVDD down: the register must read X, or the test below would pass on a stale value.
    task automatic power_down();
        dvdd_ok = 1'b0;
        por_n   = 1'b0;
        #100;
        if (dut.u_dec.therm !== {N_UNITS{1'bx}})
            $fatal(1, "decoder_reset: the register is not held at X while DVDD is down (%h)", dut.u_dec.therm);
    endtask

    // DVDD up with por_n low, then the release, then the check; no LD edge in between.
    task automatic power_up(input string name, input logic [3:0] code);
        int n;
        g = code;
        #50  dvdd_ok = 1'b1;
        #300 por_n   = 1'b1;
        #100;
        n = count_wrong(therm);
        $display("reset %s: %0d of %0d outputs wrong", name, n, N_UNITS);
        total += n;
    endtask

    initial begin
        g = 4'd0;
        ld = 1'b0;
        por_n = 1'b0;
        dvdd_ok = 1'b0;

        // pins floating: the pull-downs give code 0 and no LD edge
        power_down();
        power_up("with G and LD floating", 4'd0);

        // pins driven to code 15 through the reset
        power_down();
        power_up("with G driven to code 15", 4'd15);

        // a second power-up after code 15 was loaded and DVDD dropped
        g = 4'd15;
        #10 ld = 1'b1;
        #10 ld = 1'b0;
        power_down();
        power_up("after code 15 was loaded and DVDD dropped", 4'd0);

        $display("reset_wrong_outputs = %0d", total);
        $finish;
    end

endmodule
