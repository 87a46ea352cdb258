// Gate-level check of the routed decoder against the RTL, run by flow/logic.sh in Icarus.
// vga_decoder_gates is the flow's final netlist (6_final.v) with its module renamed.
`timescale 1ns/1ps

module decoder_gates_tb;

    logic [3:0] g = 4'd0;
    logic       ld = 1'b0;
    logic       por_n;     // unknown until the detector drives it, so its fall is an edge
    wire [71:0] therm_rtl, therm_gates;

    int mismatches = 0;
    int checks = 0;

    vga_decoder       rtl   (.g(g), .ld(ld), .por_n(por_n), .therm(therm_rtl));
    vga_decoder_gates gates (.g(g), .ld(ld), .por_n(por_n), .therm(therm_gates));

    // a bit counts when the two differ, or when either is X or Z
    task automatic compare();
        for (int i = 0; i < 72; i++)
            if (!(therm_gates[i] === therm_rtl[i] && (therm_rtl[i] === 1'b0 || therm_rtl[i] === 1'b1)))
                mismatches++;
        checks++;
    endtask

    task automatic load(input logic [3:0] code);
        g = code;
        #2 compare();       // G alone must not reach the outputs
        ld = 1'b1;
        #2 compare();
        ld = 1'b0;
        #2 compare();
    endtask

    initial begin
        // power-on reset
        #1 por_n = 1'b0;
        #4 compare();
        por_n = 1'b1;
        #5 compare();

        // every code after every code
        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++) begin
                load(from[3:0]);
                load(to[3:0]);
            end

        // reset from code 15, and an LD edge while it is held
        load(4'd15);
        por_n = 1'b0;
        #2 compare();
        ld = 1'b1;
        #2 compare();
        ld = 1'b0;
        por_n = 1'b1;
        #2 compare();

        $display("gate-level: %0d comparisons of 72 outputs", checks);
        $display("gate_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
