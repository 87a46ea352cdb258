// vga_decoder: gain code G[3:0] -> count of steered units k -> thermometer.
// Combinational for now; the thermometer is not yet registered on the load strobe LD.
// Runs inside ngspice through XSPICE d_cosim and Icarus (spice/vga_decoder.spice), which
// maps g to one input vector and therm to one output vector (through vga_decoder_cosim
// below, which only splits therm into 32-bit ports for ivlng).
`timescale 1ns/1ps

module vga_decoder #(
    localparam int unsigned N_UNITS = 72    // steered main units: the width of therm
) (
    input  logic [3:0]         g,      // gain code, 0 = lowest gain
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

    logic [K_BITS-1:0] k;   // steered-unit count of the present code

    always_comb begin
        k = K_TABLE[g*K_BITS +: K_BITS];
        for (int i = 0; i < N_UNITS; i++)
            therm[i] = (i < k);   // thermometer: the lowest k units on IE
    end

endmodule

// vga_decoder_cosim: simulation top for ngspice's d_cosim (Icarus, "ivlng"), compiled
// only by Icarus (__ICARUS__), so synthesis sees vga_decoder alone. ivlng moves at most
// 32 bits per Verilog port (one VPI vector word), so the 72-bit therm leaves in three ports
// of at most 32 bits. ivlng concatenates the ports in order, MSB first, into the one d_cosim output
// vector: therm[71] .. therm[0].
`ifdef __ICARUS__
module vga_decoder_cosim (
    input  logic [3:0]  g,
    output logic [7:0]  therm_hi,   // therm[71:64]
    output logic [31:0] therm_mid,  // therm[63:32]
    output logic [31:0] therm_lo    // therm[31:0]
);
    vga_decoder u_dec (.g(g), .therm({therm_hi, therm_mid, therm_lo}));
endmodule
`endif
