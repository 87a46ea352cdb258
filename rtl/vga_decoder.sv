// vga_decoder: gain code G[3:0] -> count of steered units k -> thermometer, taken into a
// register on the rising edge of the load strobe LD. por_n, low from power-up until DVDD
// has been above its minimum for a while (the detector vga_por), presets the register to
// code 0's pattern asynchronously. There are no initial values: synthesis drops them.
// Runs inside ngspice through XSPICE d_cosim and Icarus (spice/vga_decoder.spice) by way
// of vga_decoder_cosim below.
`timescale 1ns/1ps

module vga_decoder #(
    localparam int unsigned N_UNITS = 72    // steered main units: the width of therm
) (
    input  logic [3:0]         g,      // gain code, 0 = lowest gain
    input  logic               ld,     // load strobe: g is taken on its rising edge
    input  logic               por_n,  // power-on reset, active low, asynchronous
    output logic [N_UNITS-1:0] therm   // therm[i] = 1: main unit i is steered to IE
);

    localparam int unsigned K_BITS = 8;     // width of one table entry: counts up to 255

    // Code map: K_TABLE entry c = number of steered main units on IE at gain code c, codes
    // 0..15 written left to right (IB = 86 - k units of 50 uA, IE = 42 + k). Chosen from
    // gain against k simulated at the five corners of the limits file (design notes, "Code
    // map"): code 15 for at least 16.3 dB at the corner where it is lowest, code 0 for at
    // most 1.6 dB where it is highest, and the codes between for equal steps at typ, then
    // moved one unit at a time to lower the largest step over the corners.
    // Entries must rise with the code and stay <= N_UNITS.
    // benches/decoder.sp holds the same numbers as its expected counts: change both together.
    // (One flat vector with an ascending range, because Icarus 13 has no array parameters:
    // entry c is K_TABLE[c*K_BITS +: K_BITS].)
    localparam logic [0:16*K_BITS-1] K_TABLE = {
        8'd3,  8'd8,  8'd12, 8'd17, 8'd22, 8'd27, 8'd32, 8'd37,   // codes 0..7
        8'd42, 8'd47, 8'd52, 8'd56, 8'd60, 8'd64, 8'd67, 8'd70    // codes 8..15
    };

    // Elaboration check of the table: a wrong table stops the build.
    if (K_TABLE[15*K_BITS +: K_BITS] > N_UNITS)
        $error("vga_decoder: K_TABLE entry for code 15 is above N_UNITS");
    for (genvar c = 1; c < 16; c++) begin : g_table_check
        if (K_TABLE[c*K_BITS +: K_BITS] < K_TABLE[(c-1)*K_BITS +: K_BITS])
            $error("vga_decoder: K_TABLE entries must not fall as the code rises");
    end

    function automatic logic [N_UNITS-1:0] pattern(input logic [3:0] code);
        logic [K_BITS-1:0] k;
        k = K_TABLE[code*K_BITS +: K_BITS];
        for (int i = 0; i < N_UNITS; i++)
            pattern[i] = (i < k);   // thermometer: the lowest k units on IE
    endfunction

    always_ff @(posedge ld or negedge por_n) begin
        if (!por_n)
            therm <= pattern(4'd0);
        else
            therm <= pattern(g);
    end

endmodule

// vga_decoder_cosim: simulation top for ngspice's d_cosim (Icarus, "ivlng"), compiled only
// by Icarus (__ICARUS__), so synthesis sees vga_decoder alone. ivlng moves at most 32 bits
// per port, so therm leaves in three ports, concatenated MSB first into the one d_cosim
// output vector (therm[71] .. therm[0]); the input vector is g[3] .. g[0], ld, por_n,
// dvdd_ok.
`ifdef __ICARUS__
module vga_decoder_cosim (
    input  logic [3:0]  g,
    input  logic        ld,
    input  logic        por_n,
    input  logic        dvdd_ok,    // DVDD above the flops' working level
    output wire  [7:0]  therm_hi,   // therm[71:64]
    output wire  [31:0] therm_mid,  // therm[63:32]
    output wire  [31:0] therm_lo    // therm[31:0]
);
    // The outputs are nets, not variables: a net starts at z, so an X at time 0 is a
    // change, which ivlng passes to ngspice. A variable starts at X, and ngspice would read
    // 0 until the first change.
    wire [71:0] therm;
    logic       por_n_powered;

    vga_decoder u_dec (.g(g), .ld(ld), .por_n(por_n_powered), .therm(therm));

    // Unpowered output drivers leave their lines at 0 V, whatever the register holds.
    assign {therm_hi, therm_mid, therm_lo} = (dvdd_ok === 1'b1) ? therm : '0;

    // Unpowered flops hold no state: X while DVDD is down, and whatever they read after.
    // The reset reaches the register only while it is powered, so a reset already
    // asserted when DVDD comes up still presets it (x to 0 is a negedge). ivlng sets the
    // inputs before any process starts, so this runs once at time 0 as well, and updates
    // por_n_powered without blocking so that the register sees a por_n low from time 0.
    always begin
        if (dvdd_ok !== 1'b1) begin
            force u_dec.therm = 'x;
            por_n_powered <= 1'bx;
        end else begin
            release u_dec.therm;
            por_n_powered <= por_n;
        end
        @(dvdd_ok or por_n);
    end
endmodule
`endif
